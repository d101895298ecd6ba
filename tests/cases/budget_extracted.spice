* comparator, extracted by hand in the form Magic writes, against budget_schematic.spice
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
X0 da1 ga1 t1 GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X1 t1 ga1 da1 GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 da1 ga1 t1 GND sg13_hv_nmos ad=0.38p pd=2.76u as=0.68p ps=5.36u w=2u l=0.5u pre_layout=0
X3 t1 VB GND GND sg13_hv_nmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=1u pre_layout=0
X4 da1 da1 VDD VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X5 VDD db1 da1 VDD sg13_hv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.5u pre_layout=0
X6 da1 db1 VDD VDD sg13_hv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.5u pre_layout=0
X7 q1 STROBE VDD VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X8 VDD STROBE q1 VDD sg13_hv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X9 ta ga1 cap_cmim l=2.2u w=2.2u
X10 GND GND GND GND sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
Cw0 GND ga1 4.99156e-15
Cw1 da1 ga1 9.5083e-16
.ends comparator
