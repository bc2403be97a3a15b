# Garbled: W/nf = 1.095 um, inside a model bin but just below the 1.1 um finger that holds the three straps. Refused on w.
Pair("bad_straps", device="pfet_01v8_lvt", w=4.38, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
