preamplifier differential gain at DC, latch in reset

* supply and bias; the bias branch stands in for the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=4u l=2u ng=2

* INN at the common mode, INP a differential step away from it
Vcm inn 0 {vcm}
Vd inp inn 0
Vstrobe strobe 0 0

X1 inp inn vb strobe out vdd 0 comparator

.control
dc vd -1m 1m 2m
* a higher INP draws more current through the OP side, so ON - OP rises
let vo = v(x1.on) - v(x1.op)
let preamp_gain = (vo[1] - vo[0]) / 2m
let out_level = (v(x1.op)[0] + v(x1.on)[0]) / 2
let tail_level = v(x1.tail)[0]
print preamp_gain out_level tail_level
.endc

.end
