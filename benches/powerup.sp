phonoramp power-up at K = 10: each supply ramps with the other absent, then wake, calibrate and launch code 50
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

* supply order: vddhv alone up and down, vdd alone, vddhv with vdd present, then vdd
* removed and restored under vddhv
.param t_ramp=100n t_hold=50n
.param hv_up=20n hv_down={hv_up + t_ramp + t_hold} vdd_up={hv_down + t_ramp + t_hold}
.param hv_up2={vdd_up + t_ramp + t_hold} vdd_down={hv_up2 + t_ramp + t_hold} vdd_up2={vdd_down + t_ramp + t_hold}
.param t_iref={vdd_up2 + t_ramp + 20n} t_enable={t_iref + 35n}

* LAUNCH 0.5 ns after the second clock edge after READY, with CODE moved 300 ns before
.param t_launch={t_enable - 5n + 3050.5n}
.param t_end={t_launch + 130n}

vdd vdd_source 0 pwl(0 0 {vdd_up} 0 {vdd_up + t_ramp} {vdd} {vdd_down} {vdd} {vdd_down + t_ramp} 0
+ {vdd_up2} 0 {vdd_up2 + t_ramp} {vdd})
rdd vdd_source vdd 1
vhv vddhv_source 0 pwl(0 0 {hv_up} 0 {hv_up + t_ramp} {vddhv} {hv_down} {vddhv} {hv_down + t_ramp} 0
+ {hv_up2} 0 {hv_up2 + t_ramp} {vddhv})
rhv vddhv_source vddhv 1

iref 0 iref pwl(0 0 {t_iref} 0 {t_iref + 10n} 10u)
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE 0 until 300 ns before the launch, then 50
vcode_high code_high 0 pwl(0 0 {t_launch - 300n} 0 {t_launch - 299.8n} {vdd})
vcode_low code_low 0 0
rcode5 code_high code5 1k
rcode4 code_high code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_high code1 1k
rcode0 code_low code0 1k
vlaunch launch_source 0 pwl(0 0 {t_launch} 0 {t_launch + 200p} {vdd} {t_launch + 20.2n} {vdd} {t_launch + 20.4n} 0)
rlaunch launch_source launch 50

.save v(launch) v(out) v(fire) v(ready) v(trim_limit) v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c)
+ v(xchan.trim4_c) v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end}

* OUT through the supply order and the search
* OUT sits near 45 % of vddhv until vddhv passes about 1.1 V, because no device conducts
* yet, so the vddhv-first ramp has a figure of its own
.meas tran out_hv_first max v(out) from=0 to={vdd_up}
.meas tran out_hv_first_pct param='out_hv_first/vddhv*100'
.meas tran out_max max v(out) from={vdd_up} to={t_launch - 2n}
.meas tran out_max_pct param='out_max/vddhv*100'
.meas tran out_before_ready max v(out) from={t_enable} to={t_launch - 2n}
.meas tran fire_before_ready max v(fire) from={t_enable} to={t_launch - 2n}
.meas tran edges_before_ready param='(out_before_ready > vddhv/2) + (fire_before_ready > vdd/2)'

* calibration
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_time_us param='(t_ready - t_enable)*1e6'
.meas tran ready_max max v(ready) from={t_enable} to={t_end}
.meas tran ready_high param='ready_max > vdd/2'
.meas tran limit_max max v(trim_limit) from={t_enable} to={t_end}
.meas tran trim_limit_high param='limit_max > vdd/2'
.meas tran bit7 find v(xchan.trim7_c) at={t_end - 2n}
.meas tran bit6 find v(xchan.trim6_c) at={t_end - 2n}
.meas tran bit5 find v(xchan.trim5_c) at={t_end - 2n}
.meas tran bit4 find v(xchan.trim4_c) at={t_end - 2n}
.meas tran bit3 find v(xchan.trim3_c) at={t_end - 2n}
.meas tran bit2 find v(xchan.trim2_c) at={t_end - 2n}
.meas tran bit1 find v(xchan.trim1_c) at={t_end - 2n}
.meas tran bit0 find v(xchan.trim0_c) at={t_end - 2n}
.meas tran trim_code param='128*(bit7 > vdd/2) + 64*(bit6 > vdd/2) + 32*(bit5 > vdd/2) + 16*(bit4 > vdd/2) + 8*(bit3 > vdd/2) + 4*(bit2 > vdd/2) + 2*(bit1 > vdd/2) + (bit0 > vdd/2)'

* code 50 launch
.meas tran launch50 when v(launch)={vdd/2} rise=1
.meas tran out50 when v(out)={vddhv/2} rise=1 td={t_launch}
.meas tran launch_after_ready_ns param='(launch50 - t_ready)*1e9'
.meas tran delay50_ns param='(out50 - launch50)*1e9'
.meas tran code50_error_pct param='(delay50_ns - k*10)/(k*10)*100'
.end
