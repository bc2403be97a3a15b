# Garbled: W = 8.002 um, off the 0.005 um grid. Refused on w.
Pair("bad_grid", device="pfet_01v8_lvt", w=8.002, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
