# Mirror test case: nfet_01v8_lvt at L = 0.15 um, 2 um fingers, 1:2:2 at 5 uA/um. Magic alternates the gate contacts
# above and below at this L, so the pads below rise to a met2 strap.
Mirror("mirror_n_short", device="nfet_01v8_lvt", w=4.0, l=0.15, fingers=2, ratios=(2, 2), pattern="ABRBA", dummies=1,
       ring="ptap", nets={"in": "IN", "da": "OUTA", "db": "OUTB", "s": "S", "body": "VSS"},
       current={"IN": 20e-6, "OUTA": 40e-6, "OUTB": 40e-6, "S": 100e-6})
