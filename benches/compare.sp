buffer comparison: buffer5t and the reference design's buffer6t on equal lumped pixel loads

* design point of the plate stack, before the pixel is extracted
.param cf_ridge=43f cf_valley=0.1f cp_plate=5f cps=22f csh=80f cs=12f
* the column's bias lines, with the tail gates of the pixels that are not converting
.param cbias=1p

* plate, shield and sampling node with their switches; the buffers differ only in their tail switch
.subckt compare_load PLATE SHIELD PRE_N RST SHARE SHARE_N VDD GND cf=43f
Cf PLATE GND {cf}
Cp PLATE GND {cp_plate}
Cps PLATE SHIELD {cps}
Csh SHIELD GND {csh}
Cs NS GND {cs}
XPP PLATE PRE_N VDD VDD sg13_hv_pmos w=1u l=0.45u
XPS SHIELD PRE_N VDD VDD sg13_hv_pmos w=4u l=0.45u
XNR NS RST GND GND sg13_hv_nmos w=0.5u l=0.45u
XTN PLATE SHARE NS GND sg13_hv_nmos w=0.5u l=0.45u
XTP PLATE SHARE_N NS VDD sg13_hv_pmos w=0.5u l=0.45u
.ends

.subckt new_pixel PLATE SHIELD VB PRE_N RST SHARE SHARE_N VDD GND cf=43f
XL PLATE SHIELD PRE_N RST SHARE SHARE_N VDD GND compare_load cf={cf}
XG TAIL_SOURCE SHARE GND GND sg13_hv_nmos w=4u l=0.45u
XB PLATE SHIELD VB TAIL_SOURCE VDD GND buffer5t
.ends

.subckt old_pixel PLATE SHIELD VBP PRE_N RST SHARE SHARE_N VDD GND cf=43f
XL PLATE SHIELD PRE_N RST SHARE SHARE_N VDD GND compare_load cf={cf}
XG TAIL_SOURCE SHARE_N VDD VDD sg13_hv_pmos w=4u l=0.45u
XB PLATE SHIELD VBP TAIL_SOURCE VDD GND buffer6t
.ends

* bias: 10 uA into the mirror's diode gives VB; its output, 10 uA, sets VBP in a PMOS diode of two tail units
Vdd vdd 0 PWL(0 0 1n {vdd})
Iref vdd vb 10u
Cvb vb 0 {cbias}
XM vb mirror_out 0 current_mirror
XPD vbp vbp vdd vdd sg13_hv_pmos w=4u l=1u ng=2
Vmirror vbp mirror_out 0
Cvbp vbp vdd {cbias}

.include "$ROOT/benches/phases.sp"
.csparam t_period={t_period}
.csparam t_sample={t_sample}
.csparam t_eval={t_eval}
.csparam t_edge={t_edge}

Xnew_ridge plate_nr shield_nr vb pre_n rst share share_n vdd 0 new_pixel cf={cf_ridge}
Xnew_valley plate_nv shield_nv vb pre_n rst share share_n vdd 0 new_pixel cf={cf_valley}
Xold_ridge plate_or shield_or vbp pre_n rst share share_n vdd 0 old_pixel cf={cf_ridge}
Xold_valley plate_ov shield_ov vbp pre_n rst share share_n vdd 0 old_pixel cf={cf_valley}

.control
let at = 3 * t_period + t_sample
let t_stop = 3 * t_period + t_sample + t_edge
tran 10p $&t_stop

* the fourth sampling instant, once the bias has settled from power-up
meas tran new_ridge find v(shield_nr) at=$&at
meas tran new_valley find v(shield_nv) at=$&at
meas tran old_ridge find v(shield_or) at=$&at
meas tran old_valley find v(shield_ov) at=$&at
let rv_diff_new_mv = 1000 * (new_ridge - new_valley)
let rv_diff_old_mv = 1000 * (old_ridge - old_valley)
print rv_diff_new_mv rv_diff_old_mv
.endc

.end
