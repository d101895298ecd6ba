* a shield's swing for the comparator benches, every period: back to VDD early in PRE, a fall during EVAL
* that ends t_fall later at {vcm}, at most 0.3 V/ns, and flat to the sampling instant
.param t_return=1n t_fall=7n
Vshield shield 0 PWL(0 {vcm} {t_pre} {vcm} {t_pre + t_return} {vdd} {t_eval} {vdd} {t_eval + t_fall} {vcm}
+ {t_period} {vcm}) r=0
