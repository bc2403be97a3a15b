# Garbled: a 1:1 mirror whose pattern names an output B that it does not have. Refused on pattern.
Mirror("bad_mirror_letters", device="nfet_01v8_lvt", w=4.0, l=0.5, fingers=2, ratios=(1,), pattern="BRB", ring="ptap",
       nets={"in": "IN", "da": "OUT", "s": "S", "body": "VSS"})
