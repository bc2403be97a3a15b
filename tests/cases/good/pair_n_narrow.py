# Pair test case: nfet_01v8_lvt with 1.01 um fingers at L = 0.15 um, ABBA in one row, ptap ring. Magic
# interleaves the gate contacts at this L, and the finger is too narrow for three straps across it.
Pair("pair_n_narrow", device="nfet_01v8_lvt", w=4.04, l=0.15, fingers=4, pattern="ABBA", dummies=1, ring="ptap",
     nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"})
