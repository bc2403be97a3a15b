# Pair test case from the second review's random draw (rd_08): nfet_01v8_lvt with straps across 4.94 um
# fingers at L 0.72 um, BABA in two rows. Its poly contacts stand near the ptap ring (licon.9 with psdm.5a).
# W/nf 4.94 um, the size Magic drew for the draw's 4.935 um.
Pair("pair_n_across", device="nfet_01v8_lvt", w=39.52, l=0.72, fingers=8, pattern="BABA", rows=2, dummies=3,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"})
