phonoramp at K = 10 woken with vddhv absent: the search must end at a limit, raise TRIM_LIMIT and keep READY low
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

.param t_iref=120n t_enable=145n

* TRIM_LIMIT rises on the clock edge 271 cycles after the one before ENABLE, and READY would
* rise at edge 303; stop one cycle after that, so that a READY in place of TRIM_LIMIT is seen
.param t_end={t_enable - 5n + 3040n}

vdd vdd_source 0 pwl(0 0 10n 0 110n {vdd})
rdd vdd_source vdd 1
vhv vddhv_source 0 0
rhv vddhv_source vddhv 1

iref 0 iref pwl(0 0 {t_iref} 0 {t_iref + 10n} 10u)
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE and LAUNCH held low
vcode code_source 0 0
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
vlaunch launch_source 0 0
rlaunch launch_source launch 50

.save v(out) v(ready) v(trim_limit) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c) v(xchan.trim4_c)
+ v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end} 0 {t_max_step}

.meas tran t_limit when v(trim_limit)={vdd/2} rise=1
.meas tran limit_time_us param='(t_limit - t_enable)*1e6'
.meas tran trim_limit_high param='t_limit > t_enable'
.meas tran ready_max max v(ready) from={t_enable} to={t_end}
.meas tran ready_high param='ready_max > vdd/2'
.meas tran out_max max v(out) from=0 to={t_end}
.meas tran out_max_pct param='out_max/vddhv*100'
* with vddhv absent the shifter's return holds fire high, so every trial fires and the
* search ends at 0 rather than 255
.include trim_code.inc
* channel_k10 with the drawn trim DAC's extraction stopped on 'timestep too small' at fast
* at the default reltol, so this deck takes the same 5e-4.
.option reltol=5e-4
.end
