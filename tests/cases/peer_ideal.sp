peer of the front end: lumped pixel with ideal switches and follower, ridge and valley side by side
* cf_ridge, cf_valley, cp, cs, cps, csh and cns are given by the runner, in farads

.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15

.subckt pixel plate ns shield pre eval supply cf=1f
Cf plate 0 {cf}
Cp plate 0 {cp}
Cs ns 0 {cs}
Cps plate shield {cps}
Csh shield 0 {csh}
Cns ns shield {cns}

* precharge
Splate plate supply pre 0 ideal
Sshield shield supply pre 0 ideal
Sns ns 0 pre 0 ideal

* evaluation
Sshare plate ns eval 0 ideal
Efollow follow 0 plate 0 1
Sfollow shield follow eval 0 ideal
.ends

Vsupply supply 0 {vdd}
Vpre pre 0 PULSE(0 1 0.5n 10p 10p 2.48n 12.5n)
Veval eval 0 PULSE(0 1 3.25n 10p 10p 9.2n 12.5n)

Xridge plate_ridge ns_ridge shield_ridge pre eval supply pixel cf={cf_ridge}
Xvalley plate_valley ns_valley shield_valley pre eval supply pixel cf={cf_valley}

.control
tran 1p 12.5n
meas tran ridge_plate find v(plate_ridge) at=12n
meas tran valley_plate find v(plate_valley) at=12n
meas tran ridge_ns find v(ns_ridge) at=12n
meas tran ridge_shield find v(shield_ridge) at=12n
let rv_diff = ridge_plate - valley_plate
print rv_diff
.endc
.end
