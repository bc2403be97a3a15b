# Garbled: a shared stack whose upper fingers are 3.9 um and lower 4 um wide. Refused on w_upper.
Cascode("bad_width", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=8.0, l_lower=0.5, fingers_lower=2,
        w_upper=7.8, l_upper=0.35, fingers_upper=2, dummies=1, ring="ptap", nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"})
