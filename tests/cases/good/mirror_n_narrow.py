# Mirror test case: nfet_01v8_lvt at the narrowest finger of its model bins, 0.42 um / 0.5 um, 1:4 at 2 uA/um. The
# finger is too narrow for straps across it, so both drains run beside the row.
Mirror("mirror_n_narrow", device="nfet_01v8_lvt", w=0.84, l=0.5, fingers=2, ratios=(4,), pattern="AARAA", dummies=1,
       ring="ptap", nets={"in": "IN", "da": "OUT", "s": "S", "body": "VSS"},
       current={"IN": 1.68e-6, "OUT": 6.72e-6, "S": 8.4e-6})
