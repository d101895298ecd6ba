* test input, not a cell: the comparator's ports with nothing on INP, INN or VB, for the front end without its load
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
Rout OUT GND 1meg
.ends
