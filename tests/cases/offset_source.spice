* test input, not a cell: the comparator behind a known input offset source
* INP reaches the comparator as INP - vos, so the comparator trips at INP - INN = vos plus its own offset.
* The test renames the comparator's own subcircuit to comparator_core.
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
Vos INP inp_core {vos}
X1 inp_core INN VB SHARE SHARE_N STROBE OUT VDD GND comparator_core
.ends
