phonoramp power-down current from both supplies, controller as synthesised kit cells
* ENABLE is held low with CLK running, and the bench reference current is off, as the
* ASIC's reference generator is in power-down
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.param t_first=2us spacing=500n
.include ../build/synth/phonoramp_ctrl.spice
.include channel_core.inc

venable enable_source 0 0
renable enable_source enable 1k
rref iref 0 10meg
vcode code0 0 0
rcode5 code5 code0 1k
rcode4 code4 code0 1k
rcode3 code3 code0 1k
rcode2 code2 code0 1k
rcode1 code1 code0 1k

.save i(vdd) i(vhv) v(out)
.tran 1n 1.5us
.meas tran idd_sleep avg i(vdd) from=1us to=1.5us
.meas tran ihv_sleep avg i(vhv) from=1us to=1.5us
.meas tran ipd_ua param='-(idd_sleep + ihv_sleep)*1e6'
.meas tran out_sleep_v max v(out) from=1us to=1.5us
.end
