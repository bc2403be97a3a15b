# Pair test case: the lean pair, pfet_01v8_lvt 20 um / 0.35 um a side in 4 fingers of 5 um, ABBA in one row,
# one dummy finger at each end, ntap ring. Its area is held against the kit generator's own device.
Pair("pair_p_lean", device="pfet_01v8_lvt", w=20.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap",
     nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
