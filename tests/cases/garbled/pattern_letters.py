# Garbled: pattern letters that do not match the group (A, B and C). Refused on pattern.
Pair("bad_pattern", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABCA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
