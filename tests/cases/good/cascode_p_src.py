# Cascode test case: the OTA's PMOS sources and cascodes, a pair of stacks. The source's finger, pfet_01v8_lvt
# 4.96 um / 0.5 um, 156 of them a stack, under 120 cascode fingers of the same width at 0.35 um, where the hand
# analysis has 118 of 4.92 um. AB in two rows, ntap ring, 116 uA a stack. Each row lies along the ring, as LU.3
# keeps every p+ diffusion within 15 um of an n tap.
Cascode("cascode_p_src", lower="pfet_01v8_lvt", upper="pfet_01v8_lvt", w_lower=773.76, l_lower=0.5,
        fingers_lower=156, w_upper=595.2, l_upper=0.35, fingers_upper=120, stacks=2, pattern="AB", rows=2,
        dummies=1, ring="ntap",
        nets={"s": "S", "gl": "CMC", "ga": "GA", "gb": "GB", "ma": "PA", "mb": "PB", "da": "OA", "db": "OB",
              "body": "VDD"},
        current={"S": 232e-6, "PA": 116e-6, "PB": 116e-6, "OA": 116e-6, "OB": 116e-6})
