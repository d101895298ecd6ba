comparator supply current at 40 MHz with an input that changes sign every conversion

* the bias branch has its own source, so that only the comparator's current is measured
Vbias vbias 0 {vdd}
Ibias vbias vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=4u l=2u ng=2
Vdd vdd 0 {vdd}

* STROBE as in the pixel: rises at 12.0 ns and falls 0.5 ns into the next period
Vstrobe strobe 0 PULSE(0 {vdd} 11.95n 100p 100p 0.9n 12.5n)

* +vdiff in even conversions and -vdiff in odd ones; the input turns 1 ns into each period, after the reset
Vcm cm 0 {vcm}
Vhalfp inp cm PULSE({-vdiff/2} {vdiff/2} 1n 100p 100p 12.4n 25n)
Vhalfn cm inn PULSE({-vdiff/2} {vdiff/2} 1n 100p 100p 12.4n 25n)

X1 inp inn vb strobe out vdd 0 comparator

* the operating point may leave the NOR latch at its balance point; it starts low, the opposite of the first decision
.ic v(out)=0

.control
tran 10p 105n

* OUT 5 ns after each strobe: high after an even conversion, low after an odd one
let half = v(vdd)[0] / 2
let wrong = 0
let expect = 1
let k = 0
while k < 8
  let at = k * 12.5n + 17n
  meas tran level find v(out) at=$&at
  let high = level gt half
  if high ne expect
    let wrong = wrong + 1
  end
  let expect = 1 - expect
  let k = k + 1
end

* the last four periods hold two decisions of each sign
if wrong = 0
  meas tran iavg avg i(vdd) from=50n to=100n
  let icomp_ua = -1e6 * iavg
  print icomp_ua
else
  echo "supply: $&wrong wrong decisions, no current is given"
end
.endc

.end
