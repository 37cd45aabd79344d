* wake-up, calibration and five launches, with their measures; included after
* channel_core.inc by a deck that sets t_first and spacing

.param t_enable=105n
.param t2={t_first + spacing} t3={t_first + 2*spacing} t4={t_first + 3*spacing} t5={t_first + 4*spacing}
.param t_end={t5 + 0.62*spacing}

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE 0, 1, 32, 50, 63, each changed 300 ns before its launch
vcode5 code5_source 0 pwl(0 0 {t3 - 300n} 0 {t3 - 299.8n} {vdd})
vcode4 code4_source 0 pwl(0 0 {t4 - 300n} 0 {t4 - 299.8n} {vdd})
vcode3 code3_source 0 pwl(0 0 {t5 - 300n} 0 {t5 - 299.8n} {vdd})
vcode2 code2_source 0 pwl(0 0 {t5 - 300n} 0 {t5 - 299.8n} {vdd})
vcode1 code1_source 0 pwl(0 0 {t4 - 300n} 0 {t4 - 299.8n} {vdd})
vcode0 code0_source 0 pwl(0 0 {t2 - 300n} 0 {t2 - 299.8n} {vdd} {t3 - 300n} {vdd} {t3 - 299.8n} 0 {t5 - 300n} 0 {t5 - 299.8n} {vdd})
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vlaunch launch_source 0 pulse(0 {vdd} {t_first} 200p 200p 20n {spacing})
rlaunch launch_source launch 50

.save v(launch) v(out) v(fire) v(ready) v(trim_limit) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c) v(xchan.trim4_c)
+ v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c) i(vdd)
.tran 1n {t_end} 0 {t_max_step}

* calibration
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_time_us param='(t_ready - t_enable)*1e6'
.meas tran out_before_ready max v(out) from={t_enable} to={t_first - 2n}
.meas tran fire_before_ready max v(fire) from={t_enable} to={t_first - 2n}
.meas tran edges_before_ready param='(out_before_ready > vddhv/2) + (fire_before_ready > vdd/2)'
.meas tran limit_high max v(trim_limit)
.include trim_code.inc

* launches
.meas tran launch1 when v(launch)={vdd/2} rise=1
.meas tran launch2 when v(launch)={vdd/2} rise=2
.meas tran launch3 when v(launch)={vdd/2} rise=3
.meas tran launch4 when v(launch)={vdd/2} rise=4
.meas tran launch5 when v(launch)={vdd/2} rise=5
.meas tran out1 when v(out)={vddhv/2} rise=1
.meas tran out2 when v(out)={vddhv/2} rise=2
.meas tran out3 when v(out)={vddhv/2} rise=3
.meas tran out4 when v(out)={vddhv/2} rise=4
.meas tran out5 when v(out)={vddhv/2} rise=5
.meas tran first_launch_after_ready_ns param='(launch1 - t_ready)*1e9'
.meas tran delay0_ns param='(out1 - launch1)*1e9'
.meas tran delay1_ns param='(out2 - launch2)*1e9'
.meas tran delay32_ns param='(out3 - launch3)*1e9'
.meas tran delay50_ns param='(out4 - launch4)*1e9'
.meas tran delay63_ns param='(out5 - launch5)*1e9'
.meas tran code50_error_pct param='(delay50_ns - k*10)/(k*10)*100'
.meas tran lsb_ns param='(delay63_ns - delay0_ns)/63'
.meas tran inl1_lsb param='(delay1_ns - delay0_ns - lsb_ns)/lsb_ns'
.meas tran inl32_lsb param='(delay32_ns - delay0_ns - 32*lsb_ns)/lsb_ns'
.meas tran high1 max v(out) from={t_first} to={t_first + 0.55*spacing}
.meas tran high2 max v(out) from={t2} to={t2 + 0.55*spacing}
.meas tran high3 max v(out) from={t3} to={t3 + 0.55*spacing}
.meas tran high4 max v(out) from={t4} to={t4 + 0.55*spacing}
.meas tran high5 max v(out) from={t5} to={t5 + 0.55*spacing}
.meas tran out_swing_pct param='min(min(min(high1, high2), min(high3, high4)), high5)/vddhv*100'
.meas tran width1 trig v(out) val={vddhv/2} rise=1 targ v(out) val={vddhv/2} fall=1
.meas tran width2 trig v(out) val={vddhv/2} rise=2 targ v(out) val={vddhv/2} fall=2
.meas tran width3 trig v(out) val={vddhv/2} rise=3 targ v(out) val={vddhv/2} fall=3
.meas tran width4 trig v(out) val={vddhv/2} rise=4 targ v(out) val={vddhv/2} fall=4
.meas tran width5 trig v(out) val={vddhv/2} rise=5 targ v(out) val={vddhv/2} fall=5
.meas tran pulse_width_min_ns param='min(min(min(width1, width2), min(width3, width4)), width5)*1e9'
.meas tran pulse_width_max_ns param='max(max(max(width1, width2), max(width3, width4)), width5)*1e9'
