# Pair test case from the second review's random draw (rd_06): nfet_01v8_lvt just below the model bins' edge
# at L 1.0 um, ABAB in two rows, three dummy fingers at each row end. L 0.99 um: the draw's 0.995 um is drawn
# 1.0 um, in the next bin.
Pair("pair_n_bin_edge", device="nfet_01v8_lvt", w=47.2, l=0.99, fingers=8, pattern="ABAB", rows=2, dummies=3,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"},
     current={"S": 210e-6, "DA": 105e-6, "DB": 105e-6})
