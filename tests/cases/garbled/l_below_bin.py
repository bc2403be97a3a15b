# Garbled: L = 0.345 um on pfet_01v8_lvt, just below its lowest model bin (0.35 um). Refused on l.
Pair("bad_l", device="pfet_01v8_lvt", w=8.0, l=0.345, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
