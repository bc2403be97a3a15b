# Pair test case from the second review's random draw (rd_10): nfet_03v3_nvt at its shortest L, BAAB in three
# rows, two dummy fingers at each row end. W/nf 0.69 um: the draw's 0.695 um is drawn 0.70 um, in the next
# model bin.
Pair("pair_nvt_rows3", device="nfet_03v3_nvt", w=16.56, l=0.5, fingers=24, pattern="BAAB", rows=3, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"},
     current={"S": 210e-6, "DA": 105e-6, "DB": 105e-6})
