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

.save i(vdd) i(vhv) v(out) v(xchan.vdd_ctrl) v(xchan.rst_n)
+ v(xchan.bias_en_c) v(xchan.pre_c) v(xchan.cal_arm_c) v(xchan.arm_c) v(xchan.out_en_c)
+ v(xchan.ready_c) v(xchan.trim_limit_c) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c)
+ v(xchan.trim4_c) v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
+ v(xchan.tap5_c) v(xchan.tap4_c) v(xchan.tap3_c) v(xchan.tap2_c) v(xchan.tap1_c) v(xchan.tap0_c)
.tran 1n 1.5us
.meas tran idd_sleep avg i(vdd) from=1us to=1.5us
.meas tran ihv_sleep avg i(vhv) from=1us to=1.5us
.meas tran ipd_ua param='-(idd_sleep + ihv_sleep)*1e6'
.meas tran out_sleep_v max v(out) from=1us to=1.5us

* the controller's rail, its reset and every net that leaves it, on the always-on side
.meas tran vdd_ctrl_v avg v(xchan.vdd_ctrl) from=1us to=1.5us
.meas tran rst_n_v avg v(xchan.rst_n) from=1us to=1.5us
.meas tran bias_en_c_v avg v(xchan.bias_en_c) from=1us to=1.5us
.meas tran pre_c_v avg v(xchan.pre_c) from=1us to=1.5us
.meas tran cal_arm_c_v avg v(xchan.cal_arm_c) from=1us to=1.5us
.meas tran arm_c_v avg v(xchan.arm_c) from=1us to=1.5us
.meas tran out_en_c_v avg v(xchan.out_en_c) from=1us to=1.5us
.meas tran ready_c_v avg v(xchan.ready_c) from=1us to=1.5us
.meas tran trim_limit_c_v avg v(xchan.trim_limit_c) from=1us to=1.5us
.meas tran trim7_c_v avg v(xchan.trim7_c) from=1us to=1.5us
.meas tran trim6_c_v avg v(xchan.trim6_c) from=1us to=1.5us
.meas tran trim5_c_v avg v(xchan.trim5_c) from=1us to=1.5us
.meas tran trim4_c_v avg v(xchan.trim4_c) from=1us to=1.5us
.meas tran trim3_c_v avg v(xchan.trim3_c) from=1us to=1.5us
.meas tran trim2_c_v avg v(xchan.trim2_c) from=1us to=1.5us
.meas tran trim1_c_v avg v(xchan.trim1_c) from=1us to=1.5us
.meas tran trim0_c_v avg v(xchan.trim0_c) from=1us to=1.5us
.meas tran tap5_c_v avg v(xchan.tap5_c) from=1us to=1.5us
.meas tran tap4_c_v avg v(xchan.tap4_c) from=1us to=1.5us
.meas tran tap3_c_v avg v(xchan.tap3_c) from=1us to=1.5us
.meas tran tap2_c_v avg v(xchan.tap2_c) from=1us to=1.5us
.meas tran tap1_c_v avg v(xchan.tap1_c) from=1us to=1.5us
.meas tran tap0_c_v avg v(xchan.tap0_c) from=1us to=1.5us
.end
