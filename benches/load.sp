comparator input capacitance during evaluation, from the charge that a small step at each input draws

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* both inputs sit at the common mode, each behind a step that the control block sets to nothing or to v_step;
* the step comes in the second EVAL, once the auto-zero loop has settled, and its charge is taken up to the
* sampling instant
.param v_step=10m t_step={t_period + t_eval + 4n}
Vstep step 0 PWL(0 0 {t_step - t_edge/2} 0 {t_step + t_edge/2} {v_step})
Vcm cm 0 {vcm}
Einp inp cm step 0 0
Einn inn cm step 0 0

X1 inp inn vb share share_n strobe out vdd 0 comparator

* the charge that still arrives in the window's last t_settle must stay under the fraction settled of the whole
.param t_settle=1n settled=0.02
.csparam v_step={v_step}
.csparam settled={settled}
.csparam t_from={t_step - t_edge}
.csparam t_to={t_period + t_sample - t_edge}
.csparam t_last={t_period + t_sample - t_edge - t_settle}
.csparam t_stop={t_period + t_sample}

.control
* the same window without a step holds the loop's own drift and the switches' leakage
tran 20p $&t_stop
meas tran inp_still integ i(einp) from=$&t_from to=$&t_to
meas tran inp_still_last integ i(einp) from=$&t_last to=$&t_to
meas tran inn_still integ i(einn) from=$&t_from to=$&t_to
meas tran inn_still_last integ i(einn) from=$&t_last to=$&t_to
set inp_still = "$&inp_still"
set inp_still_last = "$&inp_still_last"
set inn_still = "$&inn_still"
set inn_still_last = "$&inn_still_last"

alter einp gain=1
tran 20p $&t_stop
meas tran inp_step integ i(einp) from=$&t_from to=$&t_to
meas tran inp_step_last integ i(einp) from=$&t_last to=$&t_to
set inp_step = "$&inp_step"
set inp_step_last = "$&inp_step_last"

alter einp gain=0
alter einn gain=1
tran 20p $&t_stop
meas tran inn_step integ i(einn) from=$&t_from to=$&t_to
meas tran inn_step_last integ i(einn) from=$&t_last to=$&t_to

* a source's current flows from its positive node through it, so the charge into the comparator is negative
let shield_charge = $inp_still - $inp_step
let vref_charge = $inn_still - inn_step
let shield_late = ($inp_still_last - $inp_step_last) / shield_charge
let vref_late = ($inn_still_last - inn_step_last) / vref_charge
print shield_late vref_late
if abs(shield_late) lt settled and abs(vref_late) lt settled
  let cin_shield_ff = 1e15 * shield_charge / v_step
  let cin_vref_ff = 1e15 * vref_charge / v_step
  print cin_shield_ff cin_vref_ff
else
  echo "load: the step's charge has not settled by the sampling instant, no capacitance is given"
end
.endc

.end
