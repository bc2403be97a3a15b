# Pair test case from the second review's random draw (rd_01): pfet_01v8_lvt in three rows of ABBA, one dummy
# finger at each row end, at L 0.43 um, the size Magic drew for the draw's 0.425 um.
Pair("pair_p_rows3", device="pfet_01v8_lvt", w=71.64, l=0.43, fingers=12, pattern="ABBA", rows=3, dummies=1,
     ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
