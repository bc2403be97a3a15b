# Garbled: 6 fingers a side over 2 appearances of each letter in ABBA gives 3, an odd count. Refused on fingers.
Pair("bad_fingers", device="pfet_01v8_lvt", w=12.0, l=0.35, fingers=6, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
