# Pair test case from the second review's random draw (rd_11): nfet_01v8_lvt at L 1.14 um, BAAB in three rows,
# two dummy fingers at each row end. W/nf 5.01 um and L 1.14 um, the sizes Magic drew for the draw's 5.005 um
# and 1.135 um.
Pair("pair_n_rows3", device="nfet_01v8_lvt", w=60.12, l=1.14, fingers=12, pattern="BAAB", rows=3, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"},
     current={"S": 210e-6, "DA": 105e-6, "DB": 105e-6})
