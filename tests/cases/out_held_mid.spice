* test input, not a cell: the comparator with OUT held at half VDD by a source, so that no decision can be read
* The test renames the comparator's own subcircuit to comparator_core.
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
X1 INP INN VB SHARE SHARE_N STROBE out_core VDD GND comparator_core
Vmid OUT GND {vdd / 2}
.ends
