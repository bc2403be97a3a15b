# Garbled: dummies = 0 in a matched group. Refused on dummies.
Pair("bad_dummies", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=0, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
