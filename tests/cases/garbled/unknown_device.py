# Garbled: a device this library does not draw. Refused on device.
Pair("bad_device", device="pfet_01v8_xyz", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
