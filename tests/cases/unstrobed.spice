* test input, not a cell: the comparator with STROBE held low, so that the latch never decides
* The test renames the comparator's own subcircuit to comparator_core.
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
X1 INP INN VB SHARE SHARE_N GND OUT VDD GND comparator_core
.ends
