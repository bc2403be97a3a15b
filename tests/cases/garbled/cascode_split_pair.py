# Garbled: a pair of stacks in the split form, which is drawn as one stack only. Refused on stacks.
Cascode("bad_split_pair", lower="nfet_01v8_lvt", upper="nfet_03v3_nvt", w_lower=16.0, l_lower=0.5, fingers_lower=4,
        w_upper=16.0, l_upper=0.5, fingers_upper=4, stacks=2, pattern="ABBA", shared=False, ring="ptap", nets={"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "MA", "mb": "MB", "da": "DA", "db": "DB", "body": "VSS"})
