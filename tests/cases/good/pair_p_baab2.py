# Pair test case: pfet_01v8_lvt at L = 0.35 um, BAAB in two rows (the second ABBA), two dummy fingers at each row end.
Pair("pair_p_baab2", device="pfet_01v8_lvt", w=12.0, l=0.35, fingers=8, pattern="BAAB", rows=2, dummies=2,
     ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
