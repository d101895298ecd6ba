front end on lumped pixel loads: buffer5t with its switches, Cs and comparator, ridge and valley pixels

* design point of the plate stack, before the pixel is extracted
.param cf_ridge=43f cf_valley=0.1f cp_plate=5f cps=22f csh=80f cs=12f
* the comparator's reference sits between the ridge and valley levels
.param vref_ratio=0.665
* the column's VB line, with the tail gates of the pixels that are not converting
.param cvb=1p

.subckt lumped_pixel PLATE SHIELD VB VREF PRE_N RST SHARE SHARE_N STROBE OUT VDD VDDC GND cf=43f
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
XG TAIL_SOURCE SHARE GND GND sg13_hv_nmos w=4u l=0.45u
XB PLATE SHIELD VB TAIL_SOURCE VDD GND buffer5t
XC SHIELD VREF VB SHARE SHARE_N STROBE OUT VDDC GND comparator
.ends

* supplies: the front ends, the comparators and the bias each have their own source
Vdd vdd 0 PWL(0 0 1n {vdd})
Vddc vddc 0 PWL(0 0 1n {vdd})
Vbias vbias 0 PWL(0 0 1n {vdd})
Iref vbias vb 10u
Cvb vb 0 {cvb}
XM vb mirror_out 0 current_mirror
Rmirror vbias mirror_out 10k
Vref vref 0 PWL(0 0 1n {vref_ratio*vdd})

.include "$ROOT/benches/phases.sp"
.csparam t_period={t_period}
.csparam t_sample={t_sample}
.csparam t_pre_end={t_pre_end}
.csparam t_edge={t_edge}
.csparam t_eval={t_eval}
.csparam t_pre={t_pre}
.csparam conversions=4

Xridge plate_r shield_r vb vref pre_n rst share share_n strobe out_r vdd vddc 0 lumped_pixel cf={cf_ridge}
Xvalley plate_v shield_v vb vref pre_n rst share share_n strobe out_v vdd vddc 0 lumped_pixel cf={cf_valley}

.control
let t_stop = conversions * t_period + t_pre
tran 10p $&t_stop

* every conversion from power-up counts; the shields are taken at the sampling instant, and OUT as the
* period ends, once its own strobe has decided. The shield's level in PRE is read as PRE_N starts to rise,
* before the switch's gate edge couples into it.
let supply = v(vdd)[length(v(vdd)) - 1]
let rv_min = 10
let track_max = 0
let pre_max = -10
let valley_min = 10
let errors = 0
let k = 0
while k lt conversions
  let at = k * t_period + t_sample
  let pre_end = k * t_period + t_pre_end - t_edge / 2
  let read = (k + 1) * t_period
  meas tran ridge find v(shield_r) at=$&at
  meas tran valley find v(shield_v) at=$&at
  meas tran plate_ridge find v(plate_r) at=$&at
  meas tran plate_valley find v(plate_v) at=$&at
  meas tran pre_ridge find v(shield_r) at=$&pre_end
  meas tran pre_valley find v(shield_v) at=$&pre_end
  meas tran out_ridge find v(out_r) at=$&read
  meas tran out_valley find v(out_v) at=$&read
  if ridge - valley lt rv_min
    let rv_min = ridge - valley
  end
  if abs(ridge - plate_ridge) gt track_max
    let track_max = abs(ridge - plate_ridge)
  end
  if abs(valley - plate_valley) gt track_max
    let track_max = abs(valley - plate_valley)
  end
  if supply - pre_ridge gt pre_max
    let pre_max = supply - pre_ridge
  end
  if supply - pre_valley gt pre_max
    let pre_max = supply - pre_valley
  end
  if valley lt valley_min
    let valley_min = valley
  end
  if out_ridge lt supply / 2
    let errors = errors + 1
  end
  if out_valley gt supply / 2
    let errors = errors + 1
  end
  let k = k + 1
end

* VB during the last conversion's evaluation; the window stops short of SHARE's edges, where the tail switch
* kicks VB
let eval_start = (conversions - 1) * t_period + t_eval - t_edge / 2
let eval_end = (conversions - 1) * t_period + t_sample - t_edge / 2
meas tran vb_high max v(vb) from=$&eval_start to=$&eval_end
meas tran vb_low min v(vb) from=$&eval_start to=$&eval_end
* currents over the last two conversions, per pixel
let window_start = (conversions - 2) * t_period
let window_end = conversions * t_period
meas tran ifront avg i(vdd) from=$&window_start to=$&window_end
meas tran icomp avg i(vddc) from=$&window_start to=$&window_end

let rv_diff_mv = 1000 * rv_min
let track_mv = 1000 * track_max
let shield_pre_mv = 1000 * pre_max
let valley_v = valley_min
let vb_dip_mv = 1000 * (vb_high - vb_low)
let ifront_ua = -1e6 * ifront / 2
let icomp_ua = -1e6 * icomp / 2
let ipix_ua = ifront_ua + icomp_ua
print rv_diff_mv track_mv shield_pre_mv valley_v vb_dip_mv ifront_ua icomp_ua ipix_ua errors
.endc

.end
