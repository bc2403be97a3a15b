# Pair test case from the second review's random draw (rd_04): nfet_03v3_nvt with straps across 4.18 um
# fingers, ABBABAAB in one row, three dummy fingers at each end. Its poly contacts stand near the ptap ring
# (licon.9 with psdm.5a).
Pair("pair_nvt_across", device="nfet_03v3_nvt", w=66.88, l=0.66, fingers=16, pattern="ABBABAAB", rows=1, dummies=3,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"})
