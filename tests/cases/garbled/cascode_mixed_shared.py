# Garbled: nfet_03v3_nvt over nfet_01v8_lvt in one shared diffusion, which hvdifftap.21 to .23 forbid. Refused on shared.
Cascode("bad_mixed", lower="nfet_01v8_lvt", upper="nfet_03v3_nvt", w_lower=8.0, l_lower=0.5, fingers_lower=2,
        w_upper=8.0, l_upper=0.5, fingers_upper=2, shared=True, dummies=1, ring="ptap", nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"})
