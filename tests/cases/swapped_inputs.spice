* test input, not a cell: the comparator with INP and INN swapped, so that every decision is wrong
* The test renames the comparator's own subcircuit to comparator_core.
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
X1 INN INP VB SHARE SHARE_N STROBE OUT VDD GND comparator_core
.ends
