# Garbled: a 1:4 mirror whose pattern holds two units of its output for one of the reference. Refused on pattern.
Mirror("bad_mirror_ratio", device="nfet_01v8_lvt", w=4.0, l=0.5, fingers=2, ratios=(4,), pattern="ARA", ring="ptap",
       nets={"in": "IN", "da": "OUT", "s": "S", "body": "VSS"})
