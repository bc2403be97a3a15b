# Mirror test case: the OTA's tail, pfet_01v8_lvt 16 x 4.59 um / 0.5 um at 220 uA, fed 1:8 from a reference of two
# of its fingers. The reference stands in the middle of one row, ntap ring.
Mirror("mirror_p_tail", device="pfet_01v8_lvt", w=9.18, l=0.5, fingers=2, ratios=(8,), pattern="AAAARAAAA",
       dummies=1, ring="ntap", nets={"in": "IN", "da": "OUT", "s": "S", "body": "VDD"},
       current={"IN": 27.5e-6, "OUT": 220e-6, "S": 247.5e-6})
