# Garbled: L = 0.425 um on the 0.005 um grid, which Magic's generator draws 0.43 um. Refused on l. This is rd_01
# of the second review's random draw, whose LVS failed on it.
Pair("l_off_drawn_step", device="pfet_01v8_lvt", w=71.64, l=0.425, fingers=12, pattern="ABBA", rows=3, dummies=1,
     ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
