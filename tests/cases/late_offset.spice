* test input, not a cell: the comparator behind an input offset of 10 mV during the fourth conversion alone
* That conversion's 5 mV input then reaches the comparator as -5 mV, so exactly one decision is wrong.
* The test renames the comparator's own subcircuit to comparator_core.
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
Vos INP inp_core PWL(0 0 {3 * t_period + t_pre - t_edge/2} 0 {3 * t_period + t_pre + t_edge/2} 10m
+ {4 * t_period + t_pre - t_edge/2} 10m {4 * t_period + t_pre + t_edge/2} 0)
X1 inp_core INN VB SHARE SHARE_N STROBE OUT VDD GND comparator_core
.ends
