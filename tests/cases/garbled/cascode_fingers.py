# Garbled: six lower fingers over two units of each stack, three a unit. Refused on fingers_lower.
Cascode("bad_stack_fingers", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=24.0, l_lower=0.5,
        fingers_lower=6, w_upper=16.0, l_upper=0.35, fingers_upper=4, stacks=2, pattern="ABBA", ring="ptap", nets={"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "MA", "mb": "MB", "da": "DA", "db": "DB", "body": "VSS"})
