phonoramp channel at K = 10: LAUNCH ignored before READY and while held across it, 4-cycle OUT pulse, re-arm and CODE hold
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

* schedule, with READY at 3130 ns, arm 10 ns after it and the clock rising every 10 ns
.param t_enable=105n
.param t_calibration=1700.5n
.param t_held=2930.5n t_held_end=3145.5n
.param t_short=3150.5n

* arm drops at 3200 ns and returns at 3220 ns, and OUT falls about 2 ns after arm. The two
* launches come 1 ns after those clock edges, so the second lands just after the latch leaves reset.
.param t_early=3211n t_relaunch=3221n
.param t_code32=3240n
.param t_reference=3580.5n
.param t_moved=4000.5n t_code63={t_moved + 2n}
.param t_end={t_moved + 80n}

* supplies and reference
vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg

venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE 0, then 32 during the relaunch pulse, then 63 two ns after the last launch
vcode5 code5_source 0 pwl(0 0 {t_code32} 0 {t_code32 + 200p} {vdd})
vcode4 code4_source 0 pwl(0 0 {t_code63} 0 {t_code63 + 200p} {vdd})
vcode3 code3_source 0 pwl(0 0 {t_code63} 0 {t_code63 + 200p} {vdd})
vcode2 code2_source 0 pwl(0 0 {t_code63} 0 {t_code63 + 200p} {vdd})
vcode1 code1_source 0 pwl(0 0 {t_code63} 0 {t_code63 + 200p} {vdd})
vcode0 code0_source 0 pwl(0 0 {t_code63} 0 {t_code63 + 200p} {vdd})
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* LAUNCH: one pulse in the search, one held across READY, then 5 ns pulses
vlaunch launch_source 0 pwl(0 0
+ {t_calibration} 0 {t_calibration + 200p} {vdd} {t_calibration + 20n} {vdd} {t_calibration + 20.2n} 0
+ {t_held} 0 {t_held + 200p} {vdd} {t_held_end} {vdd} {t_held_end + 200p} 0
+ {t_short} 0 {t_short + 200p} {vdd} {t_short + 5n} {vdd} {t_short + 5.2n} 0
+ {t_early} 0 {t_early + 200p} {vdd} {t_early + 5n} {vdd} {t_early + 5.2n} 0
+ {t_relaunch} 0 {t_relaunch + 200p} {vdd} {t_relaunch + 5n} {vdd} {t_relaunch + 5.2n} 0
+ {t_reference} 0 {t_reference + 200p} {vdd} {t_reference + 5n} {vdd} {t_reference + 5.2n} 0
+ {t_moved} 0 {t_moved + 200p} {vdd} {t_moved + 5n} {vdd} {t_moved + 5.2n} 0)
rlaunch launch_source launch 50

.save v(launch) v(out) v(fire) v(ready) v(xchan.xpath.launch_q) v(xchan.xpath.arm) v(xchan.tap0_c)
+ v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c) v(xchan.trim4_c)
+ v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end}

* calibration
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran bit7 find v(xchan.trim7_c) at={t_end - 2n}
.meas tran bit6 find v(xchan.trim6_c) at={t_end - 2n}
.meas tran bit5 find v(xchan.trim5_c) at={t_end - 2n}
.meas tran bit4 find v(xchan.trim4_c) at={t_end - 2n}
.meas tran bit3 find v(xchan.trim3_c) at={t_end - 2n}
.meas tran bit2 find v(xchan.trim2_c) at={t_end - 2n}
.meas tran bit1 find v(xchan.trim1_c) at={t_end - 2n}
.meas tran bit0 find v(xchan.trim0_c) at={t_end - 2n}
.meas tran trim_code param='128*(bit7 > vdd/2) + 64*(bit6 > vdd/2) + 32*(bit5 > vdd/2) + 16*(bit4 > vdd/2) + 8*(bit3 > vdd/2) + 4*(bit2 > vdd/2) + 2*(bit1 > vdd/2) + (bit0 > vdd/2)'

* LAUNCH in the search and held across READY
.meas tran out_before_ready max v(out) from={t_enable} to={t_held_end}
.meas tran fire_before_ready max v(fire) from={t_enable} to={t_held_end}
.meas tran edges_before_ready param='(out_before_ready > vddhv/2) + (fire_before_ready > vdd/2)'
.meas tran latch_before_launch max v(xchan.xpath.launch_q) from={t_enable} to={t_short}
.meas tran latch_sets_before_launch param='latch_before_launch > vdd/2'
.meas tran held_rise when v(launch)={vdd/2} rise=1 td={t_held - 1n}
.meas tran held_fall when v(launch)={vdd/2} fall=1 td={t_held}
.meas tran arm_rise when v(xchan.xpath.arm)={vdd/2} rise=1
.meas tran held_before_ready_ns param='(t_ready - held_rise)*1e9'
.meas tran held_after_arm_ns param='(held_fall - arm_rise)*1e9'
.meas tran out_held max v(out) from={t_held} to={t_short + 2n}
.meas tran fire_held max v(fire) from={t_held} to={t_short + 2n}
.meas tran held_launch_edges param='(out_held > vddhv/2) + (fire_held > vdd/2)'

* first launch, 5 ns at code 0
.meas tran launch_short when v(launch)={vdd/2} rise=1 td={t_short - 1n}
.meas tran out_short when v(out)={vddhv/2} rise=1 td={t_short}
.meas tran short_after_ready_ns param='(launch_short - t_ready)*1e9'
.meas tran short_launch_delay_ns param='(out_short - launch_short)*1e9'
.meas tran width_short trig v(out) val={vddhv/2} td={t_short} rise=1 targ v(out) val={vddhv/2} td={t_short} fall=1
.meas tran short_launch_width_ns param='width_short*1e9'

* one and two periods after OUT falls
.meas tran out_fall when v(out)={vddhv/2} fall=1 td={t_short}
.meas tran launch_early when v(launch)={vdd/2} rise=1 td={t_early - 1n}
.meas tran early_after_fall_ns param='(launch_early - out_fall)*1e9'
.meas tran out_early max v(out) from={t_early} to={t_relaunch + 2n}
.meas tran fire_early max v(fire) from={t_early} to={t_relaunch + 2n}
.meas tran early_relaunch_edges param='(out_early > vddhv/2) + (fire_early > vdd/2)'
.meas tran arm_rearm when v(xchan.xpath.arm)={vdd/2} rise=1 td={t_short}
.meas tran launch_relaunch when v(launch)={vdd/2} rise=1 td={t_relaunch - 1n}
.meas tran out_relaunch when v(out)={vddhv/2} rise=1 td={t_relaunch}
.meas tran relaunch_after_fall_ns param='(launch_relaunch - out_fall)*1e9'
.meas tran rearm_margin_ns param='(launch_relaunch - arm_rearm)*1e9'
.meas tran relaunch_delay_ns param='(out_relaunch - launch_relaunch)*1e9'
.meas tran width_relaunch trig v(out) val={vddhv/2} td={t_relaunch} rise=1 targ v(out) val={vddhv/2} td={t_relaunch} fall=1
.meas tran relaunch_width_ns param='width_relaunch*1e9'

* code 32 with CODE held, then with CODE moved to 63 after LAUNCH
.meas tran launch_reference when v(launch)={vdd/2} rise=1 td={t_reference - 1n}
.meas tran out_reference when v(out)={vddhv/2} rise=1 td={t_reference}
.meas tran reference_delay_ns param='(out_reference - launch_reference)*1e9'
.meas tran launch_moved when v(launch)={vdd/2} rise=1 td={t_moved - 1n}
.meas tran tap_moved when v(xchan.tap0_c)={vdd/2} rise=1 td={t_moved}
.meas tran out_moved when v(out)={vddhv/2} rise=1 td={t_moved}
.meas tran tap_after_launch_ns param='(tap_moved - launch_moved)*1e9'
.meas tran moved_delay_ns param='(out_moved - launch_moved)*1e9'
.meas tran code_change_shift_ns param='moved_delay_ns - reference_delay_ns'
.meas tran lsb_ns param='(reference_delay_ns - short_launch_delay_ns)/32'
.meas tran code_change_shift_lsb param='code_change_shift_ns/lsb_ns'
.end
