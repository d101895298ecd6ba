* phases of the pixel at 40 MHz, included by every bench
* times are the 50% points of each edge within the 25 ns period; the sampling instant is SHARE falling, and
* STROBE runs from 6 ns after it into the next period, ending just before the next EVAL
.param t_period=25n t_edge=50p
.param t_pre=0.5n t_pre_end=3.0n
.param t_eval=3.25n t_sample=12.5n
.param t_strobe=18.5n t_strobe_end=28.15n

Vpre_n pre_n 0 PULSE({vdd} 0 {t_pre - t_edge/2} {t_edge} {t_edge} {t_pre_end - t_pre - t_edge} {t_period})
Vrst rst 0 PULSE(0 {vdd} {t_pre - t_edge/2} {t_edge} {t_edge} {t_pre_end - t_pre - t_edge} {t_period})
Vshare share 0 PULSE(0 {vdd} {t_eval - t_edge/2} {t_edge} {t_edge} {t_sample - t_eval - t_edge} {t_period})
Vshare_n share_n 0 PULSE({vdd} 0 {t_eval - t_edge/2} {t_edge} {t_edge} {t_sample - t_eval - t_edge} {t_period})
Vstrobe strobe 0 PULSE(0 {vdd} {t_strobe - t_edge/2} {t_edge} {t_edge} {t_strobe_end - t_strobe - t_edge} {t_period})
