# Garbled: a field that Pair does not take. Refused on Pair.
Pair("bad_field", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, width=3, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
