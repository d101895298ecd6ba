comparator decision time for a small held input after the opposite decision

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* INP moves as a shield does and INN stays at the common mode, -vdiff apart in the first conversion and
* +vdiff in the second; the sign turns as the first PRE starts, after CA's plate has left INP
.include "$ROOT/benches/shield.sp"
.param t_turn={t_period + t_pre}
Vhalfp inp shield PWL(0 {-vdiff/2} {t_turn - t_edge/2} {-vdiff/2} {t_turn + t_edge/2} {vdiff/2})
Vcm cm 0 {vcm}
Vhalfn cm inn PWL(0 {-vdiff/2} {t_turn - t_edge/2} {-vdiff/2} {t_turn + t_edge/2} {vdiff/2})

X1 inp inn vb share share_n strobe out vdd 0 comparator

* each conversion is decided in its own period, 6 ns after its sampling instant; the run ends with the second
* period, before the next PRE
.csparam sign={vdiff}
.csparam t_second={t_period + t_sample}
.csparam t_stop={2 * t_period}

.control
tran 20p $&t_stop
let half = v(vdd)[0] / 2
let last = length(v(out)) - 1
meas tran before find v(out) at=$&t_second
let after = v(out)[last]

* OUT must hold the first decision at the second sampling instant and the second one at the end; the last
* crossing is timed, so that a decision that turns back and forth counts until it stays
if sign gt 0
  let right = before lt half and after gt half
else
  let right = before gt half and after lt half
end
if right
  if sign gt 0
    meas tran resolve_t trig v(share) val=$&half fall=2 targ v(out) val=$&half rise=last
  else
    meas tran resolve_t trig v(share) val=$&half fall=2 targ v(out) val=$&half fall=last
  end
  let resolve_ns = 1e9 * resolve_t
  print resolve_ns
else
  echo "resolve: OUT does not turn from the first decision to the second, no time is given"
end
.endc

.end
