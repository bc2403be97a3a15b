# Pair test case: pair_n_abab at L = 0.5 um, the length of the OTA's folding sinks, where Magic puts the gate
# contacts in rows above and below the diffusion instead of interleaving them. ABAB in two rows, ptap ring.
Pair("pair_n_l0p5", device="nfet_01v8_lvt", w=12.0, l=0.5, fingers=8, pattern="ABAB", rows=2, dummies=1,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"})
