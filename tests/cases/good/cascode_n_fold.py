# Cascode test case: a quarter of the OTA's folding branches, a pair of stacks. The sink's finger, nfet_01v8_lvt
# 4.99 um / 0.5 um, 24 of them a stack, under 12 cascode fingers of the same width at 0.35 um. The hand analysis
# has 94 sink fingers and 48 cascode fingers of 4.84 um, which do not tile a shared stack. AB in two rows, ptap
# ring. The sink carries a quarter of 234.48 uA into the folding node FA or FB, and the cascode a quarter of
# 116 uA on to the output.
Cascode("cascode_n_fold", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=119.76, l_lower=0.5,
        fingers_lower=24, w_upper=59.88, l_upper=0.35, fingers_upper=12, stacks=2, pattern="AB", rows=2,
        dummies=1, ring="ptap",
        nets={"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "FA", "mb": "FB", "da": "OA", "db": "OB",
              "body": "VSS"},
        current={"S": 117.24e-6, "FA": 58.62e-6, "FB": 58.62e-6, "OA": 29e-6, "OB": 29e-6})
