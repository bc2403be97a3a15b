# Garbled: a ptap ring around a pfet group, whose body is its n-well. Refused on ring.
Pair("bad_ring", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
