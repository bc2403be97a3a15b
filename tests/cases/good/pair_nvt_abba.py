# Pair test case from the second review's random draw (rd_03): nfet_03v3_nvt, thick oxide, four fingers in one
# row with two dummy fingers at each end. W/nf 0.69 um and L 0.65 um, where the draw's 0.695 um is drawn 0.70
# um in the next model bin and its 0.645 um is drawn 0.65 um.
Pair("pair_nvt_abba", device="nfet_03v3_nvt", w=2.76, l=0.65, fingers=4, pattern="ABBA", rows=1, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"},
     current={"S": 210e-6, "DA": 105e-6, "DB": 105e-6})
