# Garbled: L = 0.995 um, drawn 1.0 um in the next model bin, so the layout would simulate another model than its
# netlist names. Refused on l. This is rd_06 of the second review's random draw, which passed LVS.
Pair("l_drawn_across_bin", device="nfet_01v8_lvt", w=47.2, l=0.995, fingers=8, pattern="ABAB", rows=2, dummies=3,
     ring="ptap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VSS"})
