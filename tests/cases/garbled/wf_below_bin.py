# Garbled: W/nf = 0.415 um on pfet_01v8_lvt, just below its narrowest model bin (0.42 um). Refused on w.
Pair("bad_wf", device="pfet_01v8_lvt", w=1.66, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
