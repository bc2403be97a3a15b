# Pair test case: the OTA's input pair, pfet_01v8_lvt 20 um / 0.35 um a side, ABBA in one row, ntap ring.
# Scheduled currents: the tail at the size the flat-fold architecture's current allocation starts from.
Pair("pair_p_ota", device="pfet_01v8_lvt", w=20.0, l=0.35, fingers=8, pattern="ABBA", dummies=1, ring="ntap",
     nets={"da": "DN", "db": "DP", "ga": "INP", "gb": "INN", "s": "TAIL", "body": "VDD"},
     current={"TAIL": 200e-6, "DN": 100e-6, "DP": 100e-6})
