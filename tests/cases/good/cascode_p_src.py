# Cascode test case: a quarter of the OTA's PMOS sources and cascodes, a pair of stacks. The source's finger,
# pfet_01v8_lvt 4.96 um / 0.5 um, 40 of them a stack, under 32 cascode fingers of the same width at 0.35 um,
# where the hand analysis has 156 and 118 of 4.92 um. AB in two rows, ntap ring, a quarter of 116 uA a stack.
# Each row lies along the ring, as LU.3 keeps every p+ diffusion within 15 um of an n tap.
Cascode("cascode_p_src", lower="pfet_01v8_lvt", upper="pfet_01v8_lvt", w_lower=198.4, l_lower=0.5,
        fingers_lower=40, w_upper=158.72, l_upper=0.35, fingers_upper=32, stacks=2, pattern="AB", rows=2,
        dummies=1, ring="ntap",
        nets={"s": "S", "gl": "CMC", "ga": "GA", "gb": "GB", "ma": "PA", "mb": "PB", "da": "OA", "db": "OB",
              "body": "VDD"},
        current={"S": 58e-6, "PA": 29e-6, "PB": 29e-6, "OA": 29e-6, "OB": 29e-6})
