# Cascode test case: cascode_n_stack drawn split, its lower and upper devices on two diffusions joined by the M
# strap, as a stack with nfet_03v3_nvt must be.
Cascode("cascode_n_split", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=39.92, l_lower=0.5,
        fingers_lower=8, w_upper=19.96, l_upper=0.35, fingers_upper=4, stacks=1, pattern="A", rows=1, shared=False,
        dummies=1, ring="ptap", nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"},
        current={"S": 19.96e-6, "M": 19.96e-6, "D": 19.96e-6})
