# Garbled: W/nf = 0.425 um on the 0.005 um grid, which Magic's generator draws 0.43 um. Refused on w. This is
# rd_05 of the second review's random draw, whose LVS failed on it.
Pair("wf_off_drawn_step", device="nfet_03v3_nvt", w=3.4, l=0.56, fingers=8, pattern="ABAB", rows=2, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"})
