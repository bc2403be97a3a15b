# Mirror test case: the OTA's sink reference of the hand analysis, nfet_01v8_lvt 2 x 4.99 um / 0.5 um at 4.99 uA,
# feeding two outputs 1:2:2. ABRBA in one row, ptap ring.
Mirror("mirror_n_sink", device="nfet_01v8_lvt", w=9.98, l=0.5, fingers=2, ratios=(2, 2), pattern="ABRBA", dummies=1,
       ring="ptap", nets={"in": "IN", "da": "OUTA", "db": "OUTB", "s": "S", "body": "VSS"},
       current={"IN": 4.99e-6, "OUTA": 9.98e-6, "OUTB": 9.98e-6, "S": 24.95e-6})
