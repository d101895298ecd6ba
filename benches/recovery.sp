comparator decisions of 5 mV after large inputs of either sign

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* INP moves as a shield does, offset from it by the conversion's input; INN stays at the common mode.
* Each 5 mV input follows 150 mV once of the same sign and once of the other; the input changes as each
* PRE starts, after CA's plate has left INP
.include "$ROOT/benches/shield.sp"
.param d0=-150m d1=5m d2=150m d3=5m d4=-150m d5=-5m d6=150m d7=-5m
.param t1={t_period + t_pre} t2={t1 + t_period} t3={t2 + t_period} t4={t3 + t_period}
.param t5={t4 + t_period} t6={t5 + t_period} t7={t6 + t_period} e={t_edge / 2}
Vin inp shield PWL(0 {d0} {t1 - e} {d0} {t1 + e} {d1} {t2 - e} {d1} {t2 + e} {d2} {t3 - e} {d2} {t3 + e} {d3}
+ {t4 - e} {d3} {t4 + e} {d4} {t5 - e} {d4} {t5 + e} {d5} {t6 - e} {d5} {t6 + e} {d6} {t7 - e} {d6}
+ {t7 + e} {d7})
Vcm inn 0 {vcm}

X1 inp inn vb share share_n strobe out vdd 0 comparator

* conversion k is sampled and decided in period k, and OUT is read as that period ends
.csparam t_period={t_period}
.csparam conversions=8

.control
let t_stop = conversions * t_period
tran 20p $&t_stop

* 1 where d0 to d7 are positive; a decision must be within 10% of a rail, or the run gives no count
compose positive values 0 1 1 1 0 0 1 0
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let errors = 0
let undecided = 0
let k = 0
while k lt conversions
  let at = (k + 1) * t_period
  meas tran level find v(out) at=$&at
  if level gt high
    if positive[k] eq 0
      let errors = errors + 1
    end
  else
    if level lt low
      if positive[k] eq 1
        let errors = errors + 1
      end
    else
      let undecided = undecided + 1
    end
  end
  let k = k + 1
end

if undecided eq 0
  print errors
else
  echo "recovery: OUT lies between 10% and 90% of VDD at $&undecided of the reads, no count is given"
end
.endc

.end
