# Cascode test case: one stack of nfet_01v8_lvt 8 x 4.99 um / 0.5 um under nfet_03v3_nvt 4 x 4.99 um / 0.7 um. The
# native device is thick oxide on HV diffusion, so the stack is split: two diffusions joined by the M strap. At
# 0.5 um its gm/gds is 6 to 10, short of a tenfold output resistance, and its gate falls below VSS at 125 C.
Cascode("cascode_nvt_split", lower="nfet_01v8_lvt", upper="nfet_03v3_nvt", w_lower=39.92, l_lower=0.5,
        fingers_lower=8, w_upper=19.96, l_upper=0.7, fingers_upper=4, stacks=1, pattern="A", rows=1, shared=False,
        dummies=1, ring="ptap", nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"},
        current={"S": 19.96e-6, "M": 19.96e-6, "D": 19.96e-6})
