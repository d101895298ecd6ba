comparator input offset by bisection over conversions, each with its own auto-zero

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* INP moves as a shield does: at VDD through PRE, down to its level during EVAL, and back to VDD in the
* next PRE while the comparator holds its sample; INN stays at its level
.include "$ROOT/benches/shield.sp"
Vhalfp inp shield 0
Vcm cm 0 {vcm}
Vhalfn cm inn 0

X1 inp inn vb share share_n strobe out vdd 0 comparator

* one conversion from the operating point; its strobe comes 6 ns after the sampling instant and the decision
* is read at the end of the period, before the next PRE
.csparam t_stop={t_period}

.control
set low = -0.02
set high = 0.02
set raised = 0
set lowered = 0

* ten steps leave a 0.04 mV interval
repeat 10
  let trial = ($low + $high) / 2
  let half = trial / 2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  tran 50p $&t_stop
  let last = length(v(out)) - 1
  if v(out)[last] > v(vdd)[last] / 2
    set high = "$&trial"
    set lowered = 1
  else
    set low = "$&trial"
    set raised = 1
  end
end

* an end of the range that never moved means the trip lies outside it
if $raised and $lowered
  let offset_mv = 1000 * ($low + $high) / 2
  print offset_mv
else
  echo "offset: OUT does not change between -20 and +20 mV"
end
.endc

.end
