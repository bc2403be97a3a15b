# Pair test case from the second review's random draw (rd_09): nfet_01v8_lvt at L 3.99 um, just below the
# bins' edge at 4.0 um, with 0.75 um fingers, ABBABAAB in two rows. The draw's 3.995 um is drawn 4.0 um in the
# next bin, and its W/nf 0.745 um is drawn 0.75 um.
Pair("pair_n_long", device="nfet_01v8_lvt", w=12.0, l=3.99, fingers=16, pattern="ABBABAAB", rows=2, dummies=2,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VNB"})
