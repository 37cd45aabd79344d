phonoramp power-down current from both supplies, controller as synthesised kit cells
* ENABLE is held low with CLK running, and the bench reference current is off, as the
* ASIC's reference generator is in power-down
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.include ../build/synth/phonoramp_ctrl.spice
.include channel_core.inc

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
rref iref 0 10meg

* controls low through their source impedance
vlow low 0 0
renable low enable 1k
rlaunch low launch 50
rcode5 low code5 1k
rcode4 low code4 1k
rcode3 low code3 1k
rcode2 low code2 1k
rcode1 low code1 1k
rcode0 low code0 1k

.save i(vdd) i(vhv) v(out)
.tran 1n 1.5us
.meas tran idd_sleep avg i(vdd) from=1us to=1.5us
.meas tran ihv_sleep avg i(vhv) from=1us to=1.5us
.meas tran ipd_ua param='-(idd_sleep + ihv_sleep)*1e6'
.meas tran out_sleep_v max v(out) from=1us to=1.5us
.end
