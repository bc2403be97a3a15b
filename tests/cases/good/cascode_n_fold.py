# Cascode test case: the OTA's folding branches, a pair of stacks. The sink's finger, nfet_01v8_lvt 4.99 um / 0.5 um,
# 96 of them a stack, under 48 cascode fingers of the same width at 0.35 um. The hand analysis has 94 sink fingers
# and 48 cascode fingers of 4.84 um, which do not tile a shared stack. AB in four rows, ptap ring. The sink
# carries 234.48 uA into the folding node FA or FB and the cascode 116 uA on to the output.
Cascode("cascode_n_fold", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=479.04, l_lower=0.5,
        fingers_lower=96, w_upper=239.52, l_upper=0.35, fingers_upper=48, stacks=2, pattern="AB", rows=4,
        dummies=1, ring="ptap",
        nets={"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "FA", "mb": "FB", "da": "OA", "db": "OB",
              "body": "VSS"},
        current={"S": 468.96e-6, "FA": 234.48e-6, "FB": 234.48e-6, "OA": 116e-6, "OB": 116e-6})
