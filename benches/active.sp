phonoramp core current while calibrating and launching, controller as synthesised kit cells
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.param t_enable=105n t_first=3142n t_end={t_first + 200n}
.include ../build/synth/phonoramp_ctrl.spice
.include channel_core.inc

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* code 0, launched once one clock after READY
vcode code_source 0 0
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
vlaunch launch_source 0 pulse(0 {vdd} {t_first} 200p 200p 20n 1)
rlaunch launch_source launch 50

* The synthesised controller stops on 'timestep too small' within the first
* microsecond at the default reltol.
.option reltol=1e-4

.save v(launch) v(out) v(ready) v(trim_limit) i(vdd) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c)
+ v(xchan.trim4_c) v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end}

.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran launched when v(launch)={vdd/2} rise=1
.meas tran fired when v(out)={vddhv/2} rise=1
.meas tran delay0_ns param='(fired - launched)*1e9'
.meas tran idd_average avg i(vdd) from={t_enable} to={t_end}
.meas tran idd_ma param='-idd_average*1e3'
.include trim_code.inc
.end
