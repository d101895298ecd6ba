comparator input offset by bisection on the differential input

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=4u l=2u ng=2

* inputs and strobe
Vcm cm 0 {vcm}
Vhalfp inp cm 0
Vhalfn cm inn 0
Vstrobe strobe 0 PULSE(0 {vdd} 50p 100p 100p 6n 20n)

X1 inp inn vb strobe out vdd 0 comparator

* OUT starts low, so that the search finds the input that turns it high.
* The SR latch loads the latch outputs unequally, so the trip point depends on the previous decision.
.ic v(out)=0
* a guess near the supply spares the operating point a gmin stepping at every step
.nodeset all={vdd}

.control
* alter rather than alterparam and reset: a reset parses the kit's models again, about 45 ms a step
set low = -0.04
set high = 0.04
set raised = 0
set lowered = 0

* eleven steps leave a 0.04 mV interval; time steps of 2, 10 and 20 ps gave the same interval
* near the trip point the weak latch tail needs more than 3 ns at ss_hot; a 3 ns window read 0.07 mV high
repeat 11
  let trial = ($low + $high) / 2
  let half = trial / 2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  tran 10p 6n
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
  echo "offset: OUT does not change between -40 and +40 mV"
end
.endc

.end
