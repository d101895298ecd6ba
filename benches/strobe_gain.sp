preamplifier gain at the strobe: the difference that a small held input leaves on DB2 - DA2 as the latch starts

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* INP moves as a shield does and INN stays at the common mode; the control block holds them v_in apart,
* one sign in each run
.include "$ROOT/benches/shield.sp"
.param v_in=2m
Vhalfp inp shield 0
Vcm cm 0 {vcm}
Vhalfn cm inn 0

X1 inp inn vb share share_n strobe out vdd 0 comparator

* the first conversion is sampled at t_sample and its strobe rises 6 ns later
.csparam v_in={v_in}
.csparam t_strobe_edge={t_strobe}
.csparam t_stop={t_strobe + t_edge}

.control
let half = v_in / 2
alter vhalfp dc = $&half
alter vhalfn dc = $&half
tran 20p $&t_stop
meas tran above_b find v(x1.db2) at=$&t_strobe_edge
meas tran above_a find v(x1.da2) at=$&t_strobe_edge
let above = above_b - above_a
let level = above_b + above_a
set above = "$&above"
set level = "$&level"

let half = -v_in / 2
alter vhalfp dc = $&half
alter vhalfn dc = $&half
tran 20p $&t_stop
meas tran below_b find v(x1.db2) at=$&t_strobe_edge
meas tran below_a find v(x1.da2) at=$&t_strobe_edge

let strobe_gain = ($above - (below_b - below_a)) / (2 * v_in)
let out_level = ($level + below_b + below_a) / 4
print strobe_gain out_level
.endc

.end
