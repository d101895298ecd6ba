comparator decision time for a small differential input after the opposite decision

* supply and bias; the bias branch stands in for the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=4u l=2u ng=2

* STROBE at the pixel's 40 MHz: high, evaluating, for 12.4 ns from 1 ns and from 26 ns
Vstrobe strobe 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)

* the input is -vdiff for the first strobe and +vdiff for the second; it turns as the first strobe falls,
* which leaves the preamplifier the 12.4 ns of reset to follow it
Vcm cm 0 {vcm}
Vhalfp inp cm PWL(0 {-vdiff/2} 13.6n {-vdiff/2} 13.7n {vdiff/2})
Vhalfn cm inn PWL(0 {-vdiff/2} 13.6n {-vdiff/2} 13.7n {vdiff/2})
* the sign of the input, read by the control script
Vsign sign 0 {vdiff}

X1 inp inn vb strobe out vdd 0 comparator

* the NOR latch starts in the state the second strobe will set, so that the first strobe has to turn it;
* from the operating point alone OUT sits near half VDD, and its settling during the first strobe
* couples into the latch through the wiring and can outweigh a 5 mV input
.ic v(out)={vdiff > 0 ? vdd : 0}

.control
tran 10p 39n
let half = v(vdd)[0] / 2
* a positive input turns OUT high and a negative one low; only the right edge after the second strobe is timed,
* so a wrong or missing decision leaves resolve_t undefined and the run gives no value
if v(sign)[0] > 0
  meas tran resolve_t trig v(strobe) val=$&half rise=2 targ v(out) val=$&half rise=1 td=25n
else
  meas tran resolve_t trig v(strobe) val=$&half rise=2 targ v(out) val=$&half fall=1 td=25n
end
let resolve_ns = resolve_t * 1e9
print resolve_ns
.endc

.end
