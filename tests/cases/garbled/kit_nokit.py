# Garbled: the made-up kit name nokit. Refused on kit.
Pair("bad_kit", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", kit="nokit", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
