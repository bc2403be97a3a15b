# Garbled: a 1:3 mirror as ARAA, so the reference and its output do not share one centroid. Refused on pattern.
Mirror("bad_mirror_centroid", device="nfet_01v8_lvt", w=4.0, l=0.5, fingers=2, ratios=(3,), pattern="ARAA", ring="ptap",
       nets={"in": "IN", "da": "OUT", "s": "S", "body": "VSS"})
