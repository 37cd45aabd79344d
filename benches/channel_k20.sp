phonoramp channel at K = 20: wake, calibrate, then launch code 50 one clock after READY
.param k=20 kbit4=1 kbit3=0 kbit2=1 kbit1=0 kbit0=0
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

.param t_enable=105n t_launch=3942n

* the run stops once code 50 has had K periods and a quarter more to fire
.param t_end={t_launch + 12.5n*k}

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE held at 50, the search's own tap, so the tap does not move at READY
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rcode5 code_high code5 1k
rcode4 code_high code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_high code1 1k
rcode0 code_low code0 1k
vlaunch launch_source 0 pwl(0 0 {t_launch} 0 {t_launch + 200p} {vdd} {t_launch + 20n} {vdd} {t_launch + 20.2n} 0)
rlaunch launch_source launch 50

.save v(launch) v(out) v(fire) v(ready) v(trim_limit) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c) v(xchan.trim4_c)
+ v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end} 0 {t_max_step}

* calibration
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_time_us param='(t_ready - t_enable)*1e6'
.meas tran out_before_ready max v(out) from={t_enable} to={t_launch - 2n}
.meas tran fire_before_ready max v(fire) from={t_enable} to={t_launch - 2n}
.meas tran edges_before_ready param='(out_before_ready > vddhv/2) + (fire_before_ready > vdd/2)'
.meas tran limit_high max v(trim_limit)
.include trim_code.inc

* code 50
.meas tran launched when v(launch)={vdd/2} rise=1
.meas tran fired when v(out)={vddhv/2} rise=1
.meas tran first_launch_after_ready_ns param='(launched - t_ready)*1e9'
.meas tran delay50_ns param='(fired - launched)*1e9'
.meas tran code50_error_pct param='(delay50_ns - k*10)/(k*10)*100'
.end
