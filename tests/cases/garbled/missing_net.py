# Garbled: the nets lack the role body. Refused on nets.
Pair("bad_nets", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S"})
