phonoramp core current, analog part: the channel with the controller co-simulated and loaded as the routed one
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0 code=0
.param t_enable=105n t_first=3142n t_end=3342n
.include controller.spice
.include $ROOT/benches/channel_core.inc

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE held, launched once one clock after READY
vcode5 code5_source 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 code4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vlaunch launch_source 0 pulse(0 {vdd} {t_first} 200p 200p 20n 1)
rlaunch launch_source launch 50

.tran 1n {t_end} 0 {t_max_step}
.option reltol=5e-4
.end
