comparator switch timing at the sampling instant

.include "$ROOT/benches/phases.sp"

* supply and bias; the diode is one unit of the pixel's current mirror
Vdd vdd 0 {vdd}
Ibias vdd vb 5u
XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u

* INP moves as a shield does, INN stays at the common mode
.include "$ROOT/benches/shield.sp"
Vhalfp inp shield 0
Vcm cm 0 {vcm}
Vhalfn cm inn 0

X1 inp inn vb share share_n strobe out vdd 0 comparator

* the second sampling instant is timed, after one whole conversion
.csparam t_second={t_period + t_sample}
.csparam t_latch={t_period + t_strobe - t_edge / 2}
.csparam t_stop={t_period + t_strobe}

.control
tran 5p $&t_stop
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* the auto-zero switches are off once SHARE_N, their gate, is within 10% of VDD; a bottom-plate switch
* starts to move as SD leaves VDD or SDN leaves ground, whichever comes first
meas tran zero_off when v(share_n)=$&high rise=2
meas tran sd_moves when v(x1.sd_a)=$&high fall=2
meas tran sdn_moves when v(x1.sdn_a)=$&low rise=2
let plate_moves = sd_moves
if sdn_moves lt sd_moves
  let plate_moves = sdn_moves
end
let margin_zero_ps = 1e12 * (plate_moves - zero_off)
print margin_zero_ps

* CA's plate has reached INN once it stays within 1 mV of it; the latch starts to decide at t_latch
let error = abs(v(x1.ta) - v(inn))
meas tran settled when error=1m fall=last from=$&t_second
let margin_strobe_ps = 1e12 * ($&t_latch - settled)
print margin_strobe_ps
.endc

.end
