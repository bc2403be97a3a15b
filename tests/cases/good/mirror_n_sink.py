# Mirror test case: the OTA's folding-sink finger, nfet_01v8_lvt 4.99 um / 0.5 um, 1:2:2, at the density of the sink
# reference in the hand analysis (4.99 uA on one 4.99 um finger there, here on two). ABRBA in one row, ptap ring.
Mirror("mirror_n_sink", device="nfet_01v8_lvt", w=9.98, l=0.5, fingers=2, ratios=(2, 2), pattern="ABRBA", dummies=1,
       ring="ptap", nets={"in": "IN", "da": "OUTA", "db": "OUTB", "s": "S", "body": "VSS"},
       current={"IN": 4.99e-6, "OUTA": 9.98e-6, "OUTB": 9.98e-6, "S": 24.95e-6})
