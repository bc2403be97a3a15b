# Garbled: a call cut off mid-way.
Pair("bad_syntax", device="pfet_01v8_lvt", w=8.0, l=0.35,
