test deck, not a bench: comparator input capacitance in the EVAL state by AC
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u
Vshare share 0 {vdd}
Vshare_n share_n 0 0
Vstrobe strobe 0 0
Vinp inp 0 {vcm} ac 1
Vinn inn 0 {vcm}
X1 inp inn vb share share_n strobe out vdd 0 comparator
.control
ac lin 1 1meg 1meg
let cin_shield_ac = 1e15 * imag(-i(vinp)) / (2 * pi * 1e6)
print cin_shield_ac
alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 1meg 1meg
let cin_vref_ac = 1e15 * imag(-i(vinn)) / (2 * pi * 1e6)
print cin_vref_ac
.endc
.end
