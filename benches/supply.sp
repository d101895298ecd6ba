comparator supply current at 40 MHz with an input that changes sign every conversion

.include "$ROOT/benches/phases.sp"

* the bias branch has its own source, so that only the comparator's current is measured
Vbias vbias 0 {vdd}
Ibias vbias vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u
Vdd vdd 0 {vdd}

* INP moves as a shield does and INN stays at the common mode, v_in apart: INP above INN in even conversions
* and below it in odd ones; the sign turns as each PRE starts, after CA's plate has left INP
.include "$ROOT/benches/shield.sp"
.param v_in=10m
Vhalfp inp shield PULSE({-v_in/2} {v_in/2} {t_pre - t_edge/2} {t_edge} {t_edge} {t_period - t_edge} {2*t_period})
Vcm cm 0 {vcm}
Vhalfn cm inn PULSE({-v_in/2} {v_in/2} {t_pre - t_edge/2} {t_edge} {t_edge} {t_period - t_edge} {2*t_period})

X1 inp inn vb share share_n strobe out vdd 0 comparator

* conversion k is sampled and decided in period k, and OUT is read as that period ends
.csparam t_period={t_period}
.csparam t_pre={t_pre}
.csparam conversions=5

.control
let t_end = conversions * t_period
let t_stop = t_end + t_pre
tran 20p $&t_stop

* OUT before the next PRE: high after an even conversion, low after an odd one
let half = v(vdd)[0] / 2
let wrong = 0
let k = 0
while k lt conversions
  let at = (k + 1) * t_period
  meas tran level find v(out) at=$&at
  if (level gt half) ne (k % 2 eq 0)
    let wrong = wrong + 1
  end
  let k = k + 1
end

* the last four periods hold two decisions of each sign
if wrong eq 0
  let from = (conversions - 4) * t_period
  meas tran iavg avg i(vdd) from=$&from to=$&t_end
  let icomp_ua = -1e6 * iavg
  print icomp_ua
else
  echo "supply: $&wrong wrong decisions, no current is given"
end
.endc

.end
