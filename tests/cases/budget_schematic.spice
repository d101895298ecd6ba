* part of the comparator schematic for the budget's mapping tests, with LR5 beside LR1 on the same nets
.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND
XM1Aa DA1 GA1 T1 GND sg13_hv_nmos w=2u l=0.5u ng=2
XM1Ab DA1 GA1 T1 GND sg13_hv_nmos w=2u l=0.5u ng=2
XMT1a T1 VB GND GND sg13_hv_nmos w=2.4u l=1u
XPD1A DA1 DA1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPX1A DA1 DB1 VDD VDD sg13_hv_pmos w=0.8u l=0.5u
XLR1 Q1 STROBE VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XLR5 Q1 STROBE VDD VDD sg13_hv_pmos w=0.6u l=1u
XCA TA GA1 cap_cmim w=2.2u l=2.2u
.ends
