# Garbled: a pfet_01v8_lvt cascode over an nfet_01v8_lvt. Refused on upper.
Cascode("bad_polarity", lower="nfet_01v8_lvt", upper="pfet_01v8_lvt", w_lower=8.0, l_lower=0.5, fingers_lower=2,
        w_upper=8.0, l_upper=0.5, fingers_upper=2, dummies=1, ring="ptap", nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"})
