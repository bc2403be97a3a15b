# Garbled: ABAB in one row: A and B do not share one centroid. Refused on pattern.
Pair("bad_centroid", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABAB", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
