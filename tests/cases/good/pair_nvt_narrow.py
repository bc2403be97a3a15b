# Pair test case from the second review's random draw (rd_05): nfet_03v3_nvt with narrow fingers, ABAB in two
# rows, two dummy fingers at each row end. W/nf 0.43 um, the size Magic drew for the draw's 0.425 um.
Pair("pair_nvt_narrow", device="nfet_03v3_nvt", w=3.44, l=0.56, fingers=8, pattern="ABAB", rows=2, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"},
     current={"S": 210e-6, "DA": 105e-6, "DB": 105e-6})
