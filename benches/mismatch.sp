phonoramp mismatch of delay(32) - delay(0) at K = 10, calibration in the loop
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.param t_first=3142n spacing=500n
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

iref 0 iref dc 10u
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* code 0 at the first launch, 32 from 300 ns before the second
vcode5 code5_source 0 pwl(0 0 {t2 - 300n} 0 {t2 - 299.8n} {vdd})
vcode_low code_low 0 0
rcode5 code5_source code5 1k
rcode4 code_low code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_low code1 1k
rcode0 code_low code0 1k

.save v(launch) v(out)
.tran 1n {t2 + 0.6*spacing}
.meas tran launch1 when v(launch)={vdd/2} rise=1
.meas tran launch2 when v(launch)={vdd/2} rise=2
.meas tran out1 when v(out)={vddhv/2} rise=1
.meas tran out2 when v(out)={vddhv/2} rise=2
.meas tran delay0_ns param='(out1 - launch1)*1e9'
.meas tran span32_ns param='(out2 - launch2)*1e9 - delay0_ns'
.end
