# Pair test case: nfet_01v8_lvt at L = 0.15 um, ABAB in two rows (the second BABA: one row of ABAB has no
# common centroid), one dummy finger at each row end, ptap ring. At this L Magic interleaves the gate contacts.
Pair("pair_n_abab", device="nfet_01v8_lvt", w=12.0, l=0.15, fingers=8, pattern="ABAB", rows=2, dummies=1,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"})
