# Pair test case: pfet_01v8_lvt at the narrowest finger of the model bins, 0.42 um, L = 0.35 um, ABBA in one
# row, ntap ring. Too narrow for straps across the diffusion: the drain straps run beside it.
Pair("pair_p_narrow", device="pfet_01v8_lvt", w=1.68, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap",
     nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
