# Garbled: a pair of stacks as AABB in one row, so A and B do not share one centroid. Refused on pattern.
Cascode("bad_stack_centroid", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=16.0, l_lower=0.5,
        fingers_lower=4, w_upper=16.0, l_upper=0.35, fingers_upper=4, stacks=2, pattern="AABB", ring="ptap", nets={"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "MA", "mb": "MB", "da": "DA", "db": "DB", "body": "VSS"})
