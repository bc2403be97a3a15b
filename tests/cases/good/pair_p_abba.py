# Pair test case: pfet_01v8_lvt at L = 0.35 um, ABBA in one row, one dummy finger at each end, ntap ring.
Pair("pair_p_abba", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1,
     ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
