phonoramp channel at K = 10: supply order, wake and calibrate, LAUNCH handling, then codes 0 1 32 50 63
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0 iref_dc=10u
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc

* supply order: vddhv alone up and down, vdd alone, vddhv under vdd, then vdd
* removed and restored under vddhv
.param t_ramp=100n t_hold=50n
.param hv_up=20n hv_down={hv_up + t_ramp + t_hold} vdd_up={hv_down + t_ramp + t_hold}
.param hv_up2={vdd_up + t_ramp + t_hold} vdd_down={hv_up2 + t_ramp + t_hold} vdd_up2={vdd_down + t_ramp + t_hold}

* ENABLE comes 5 ns after a clock edge, and READY rises on the edge 3025 ns later
.param t_iref={vdd_up2 + t_ramp + 20n} t_enable={t_iref + 35n}
.param ready_edge={t_enable + 3025n}

* LAUNCH during the search, held across READY and the arm one period later, then a
* 5 ns launch at code 0
.param t_search={t_enable + 1595.5n}
.param t_held={ready_edge - 199.5n} t_held_end={ready_edge + 15.5n}
.param t_short={ready_edge + 20.5n}

* OUT of the short launch falls about 2 ns after the clock edge at ready_edge + 70 ns, and
* arm returns on the edge at + 90 ns. The two relaunches come 1 ns after the edges at + 80
* and + 90 ns, so the second lands just after the launch latch leaves reset.
.param t_early={ready_edge + 81n} t_relaunch={ready_edge + 91n}
.param t_moved={t_relaunch + 2n}

* Each code launches at least 300 ns after the previous OUT falls, because the tap hold
* latches only let the tap move then.
.param t_code1={ready_edge + 453n} t_code32={ready_edge + 815n}
.param t_code50={ready_edge + 1235n} t_code63={ready_edge + 1687n}
.param t_end={t_code63 + 183n}

* supplies and reference
vdd vdd_source 0 pwl(0 0 {vdd_up} 0 {vdd_up + t_ramp} {vdd} {vdd_down} {vdd} {vdd_down + t_ramp} 0
+ {vdd_up2} 0 {vdd_up2 + t_ramp} {vdd})
rdd vdd_source vdd 1
vhv vddhv_source 0 pwl(0 0 {hv_up} 0 {hv_up + t_ramp} {vddhv} {hv_down} {vddhv} {hv_down + t_ramp} 0
+ {hv_up2} 0 {hv_up2 + t_ramp} {vddhv})
rhv vddhv_source vddhv 1

iref 0 iref pwl(0 0 {t_iref} 0 {t_iref + 10n} {iref_dc})
rref iref 0 10meg
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 200p} {vdd})
renable enable_source enable 1k

* CODE 0, moved to 63 two ns after the relaunch, then 1, 32, 50 and 63, each 300 ns
* before its launch
vcode5 code5_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code1 - 300n} {vdd} {t_code1 - 299.8n} 0 {t_code32 - 300n} 0 {t_code32 - 299.8n} {vdd})
vcode4 code4_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code1 - 300n} {vdd} {t_code1 - 299.8n} 0 {t_code50 - 300n} 0 {t_code50 - 299.8n} {vdd})
vcode3 code3_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code1 - 300n} {vdd} {t_code1 - 299.8n} 0 {t_code63 - 300n} 0 {t_code63 - 299.8n} {vdd})
vcode2 code2_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code1 - 300n} {vdd} {t_code1 - 299.8n} 0 {t_code63 - 300n} 0 {t_code63 - 299.8n} {vdd})
vcode1 code1_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code1 - 300n} {vdd} {t_code1 - 299.8n} 0 {t_code50 - 300n} 0 {t_code50 - 299.8n} {vdd})
vcode0 code0_source 0 pwl(0 0 {t_moved} 0 {t_moved + 200p} {vdd}
+ {t_code32 - 300n} {vdd} {t_code32 - 299.8n} 0 {t_code63 - 300n} 0 {t_code63 - 299.8n} {vdd})
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

vlaunch launch_source 0 pwl(0 0
+ {t_search} 0 {t_search + 200p} {vdd} {t_search + 20n} {vdd} {t_search + 20.2n} 0
+ {t_held} 0 {t_held + 200p} {vdd} {t_held_end} {vdd} {t_held_end + 200p} 0
+ {t_short} 0 {t_short + 200p} {vdd} {t_short + 5n} {vdd} {t_short + 5.2n} 0
+ {t_early} 0 {t_early + 200p} {vdd} {t_early + 5n} {vdd} {t_early + 5.2n} 0
+ {t_relaunch} 0 {t_relaunch + 200p} {vdd} {t_relaunch + 5n} {vdd} {t_relaunch + 5.2n} 0
+ {t_code1} 0 {t_code1 + 200p} {vdd} {t_code1 + 20n} {vdd} {t_code1 + 20.2n} 0
+ {t_code32} 0 {t_code32 + 200p} {vdd} {t_code32 + 20n} {vdd} {t_code32 + 20.2n} 0
+ {t_code50} 0 {t_code50 + 200p} {vdd} {t_code50 + 20n} {vdd} {t_code50 + 20.2n} 0
+ {t_code63} 0 {t_code63 + 200p} {vdd} {t_code63 + 20n} {vdd} {t_code63 + 20.2n} 0)
rlaunch launch_source launch 50

.save v(launch) v(out) v(fire) v(ready) v(trim_limit) v(xchan.xpath.launch_q) v(xchan.xpath.arm) v(xchan.tap0_c)
+ v(xchan.trim7_c) v(xchan.trim6_c) v(xchan.trim5_c) v(xchan.trim4_c)
+ v(xchan.trim3_c) v(xchan.trim2_c) v(xchan.trim1_c) v(xchan.trim0_c)
.tran 1n {t_end} 0 {t_max_step}

* OUT through the supply order
* OUT sits near 45 % of vddhv until vddhv passes about 1.1 V, because no device conducts
* yet, so the vddhv-first ramp has a figure of its own
.meas tran out_hv_first max v(out) from=0 to={vdd_up}
.meas tran out_hv_first_pct param='out_hv_first/vddhv*100'
.meas tran out_max max v(out) from={vdd_up} to={t_short - 2n}
.meas tran out_max_pct param='out_max/vddhv*100'

* calibration
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_time_us param='(t_ready - t_enable)*1e6'
.meas tran ready_max max v(ready) from={t_enable} to={t_end}
.meas tran ready_high param='ready_max > vdd/2'
.meas tran limit_max max v(trim_limit) from={t_enable} to={t_end}
.meas tran trim_limit_high param='limit_max > vdd/2'
.include trim_code.inc

* LAUNCH in the search and held across READY
.meas tran out_before_ready max v(out) from={t_enable} to={t_short - 2n}
.meas tran fire_before_ready max v(fire) from={t_enable} to={t_short - 2n}
.meas tran edges_before_ready param='(out_before_ready > vddhv/2) + (fire_before_ready > vdd/2)'
.meas tran launch_search when v(launch)={vdd/2} rise=1 from={t_search - 1n} to={t_search + 2n}
.meas tran search_before_ready_ns param='(t_ready - launch_search)*1e9'
.meas tran latch_before_launch max v(xchan.xpath.launch_q) from={t_enable} to={t_short}
.meas tran latch_sets_before_launch param='latch_before_launch > vdd/2'
.meas tran held_rise when v(launch)={vdd/2} rise=1 from={t_held - 1n} to={t_held + 2n}
.meas tran held_fall when v(launch)={vdd/2} fall=1 from={t_held_end - 1n} to={t_held_end + 2n}
.meas tran arm_rise when v(xchan.xpath.arm)={vdd/2} rise=1 from={t_enable} to={t_short}
.meas tran held_before_ready_ns param='(t_ready - held_rise)*1e9'
.meas tran held_after_arm_ns param='(held_fall - arm_rise)*1e9'
.meas tran out_held max v(out) from={t_held} to={t_short + 2n}
.meas tran fire_held max v(fire) from={t_held} to={t_short + 2n}
.meas tran held_launch_edges param='(out_held > vddhv/2) + (fire_held > vdd/2)'

* 5 ns launch at code 0
.meas tran launch_short when v(launch)={vdd/2} rise=1 from={t_short - 1n} to={t_short + 2n}
.meas tran out_short when v(out)={vddhv/2} rise=1 from={t_short} to={t_early}
.meas tran fall_short when v(out)={vddhv/2} fall=1 from={t_short} to={t_early}
.meas tran high_short max v(out) from={t_short} to={t_early}
.meas tran short_after_ready_ns param='(launch_short - t_ready)*1e9'
.meas tran short_launch_delay_ns param='(out_short - launch_short)*1e9'
.meas tran short_launch_width_ns param='(fall_short - out_short)*1e9'
.meas tran delay0_ns param='short_launch_delay_ns'

* one and two periods after OUT falls, the second with CODE moved to 63 during its ramp
.meas tran launch_early when v(launch)={vdd/2} rise=1 from={t_early - 1n} to={t_early + 2n}
.meas tran early_after_fall_ns param='(launch_early - fall_short)*1e9'
.meas tran out_early max v(out) from={t_early} to={t_relaunch + 2n}
.meas tran fire_early max v(fire) from={t_early} to={t_relaunch + 2n}
.meas tran early_relaunch_edges param='(out_early > vddhv/2) + (fire_early > vdd/2)'
.meas tran arm_rearm when v(xchan.xpath.arm)={vdd/2} rise=1 from={t_short} to={t_relaunch + 2n}
.meas tran launch_relaunch when v(launch)={vdd/2} rise=1 from={t_relaunch - 1n} to={t_relaunch + 2n}
.meas tran out_relaunch when v(out)={vddhv/2} rise=1 from={t_relaunch} to={t_code1}
.meas tran fall_relaunch when v(out)={vddhv/2} fall=1 from={t_relaunch} to={t_code1}
.meas tran high_relaunch max v(out) from={t_relaunch} to={t_code1}
.meas tran relaunch_after_fall_ns param='(launch_relaunch - fall_short)*1e9'
.meas tran rearm_margin_ns param='(launch_relaunch - arm_rearm)*1e9'
.meas tran relaunch_delay_ns param='(out_relaunch - launch_relaunch)*1e9'
.meas tran relaunch_width_ns param='(fall_relaunch - out_relaunch)*1e9'
.meas tran tap_moved when v(xchan.tap0_c)={vdd/2} rise=1 from={t_relaunch} to={t_relaunch + 10n}
.meas tran tap_after_launch_ns param='(tap_moved - launch_relaunch)*1e9'

* codes 1, 32, 50 and 63
.meas tran launch1 when v(launch)={vdd/2} rise=1 from={t_code1 - 1n} to={t_code1 + 2n}
.meas tran out1 when v(out)={vddhv/2} rise=1 from={t_code1} to={t_code32}
.meas tran fall1 when v(out)={vddhv/2} fall=1 from={t_code1} to={t_code32}
.meas tran high1 max v(out) from={t_code1} to={t_code32}
.meas tran launch32 when v(launch)={vdd/2} rise=1 from={t_code32 - 1n} to={t_code32 + 2n}
.meas tran out32 when v(out)={vddhv/2} rise=1 from={t_code32} to={t_code50}
.meas tran fall32 when v(out)={vddhv/2} fall=1 from={t_code32} to={t_code50}
.meas tran high32 max v(out) from={t_code32} to={t_code50}
.meas tran launch50 when v(launch)={vdd/2} rise=1 from={t_code50 - 1n} to={t_code50 + 2n}
.meas tran out50 when v(out)={vddhv/2} rise=1 from={t_code50} to={t_code63}
.meas tran fall50 when v(out)={vddhv/2} fall=1 from={t_code50} to={t_code63}
.meas tran high50 max v(out) from={t_code50} to={t_code63}
.meas tran launch63 when v(launch)={vdd/2} rise=1 from={t_code63 - 1n} to={t_code63 + 2n}
.meas tran out63 when v(out)={vddhv/2} rise=1 from={t_code63} to={t_end}
.meas tran fall63 when v(out)={vddhv/2} fall=1 from={t_code63} to={t_end}
.meas tran high63 max v(out) from={t_code63} to={t_end}
.meas tran tap_settle_min_ns param='min(min(launch1 - fall_relaunch, launch32 - fall1), min(launch50 - fall32, launch63 - fall50))*1e9'

.meas tran delay1_ns param='(out1 - launch1)*1e9'
.meas tran delay32_ns param='(out32 - launch32)*1e9'
.meas tran delay50_ns param='(out50 - launch50)*1e9'
.meas tran delay63_ns param='(out63 - launch63)*1e9'
.meas tran code50_error_pct param='(delay50_ns - k*10)/(k*10)*100'
.meas tran lsb_ns param='(delay63_ns - delay0_ns)/63'
.meas tran inl1_lsb param='(delay1_ns - delay0_ns - lsb_ns)/lsb_ns'
.meas tran inl32_lsb param='(delay32_ns - delay0_ns - 32*lsb_ns)/lsb_ns'
.meas tran code_change_shift_ns param='relaunch_delay_ns - short_launch_delay_ns'
.meas tran code_change_shift_lsb param='code_change_shift_ns/lsb_ns'

* every launch that is taken
.meas tran out_swing_pct param='min(min(min(high_short, high_relaunch), min(high1, high32)), min(high50, high63))/vddhv*100'
.meas tran pulse_width_min_ns param='min(min(min(short_launch_width_ns, relaunch_width_ns), min(fall1 - out1, fall32 - out32)*1e9), min(fall50 - out50, fall63 - out63)*1e9)'
.meas tran pulse_width_max_ns param='max(max(max(short_launch_width_ns, relaunch_width_ns), max(fall1 - out1, fall32 - out32)*1e9), max(fall50 - out50, fall63 - out63)*1e9)'
* With the drawn trim DAC's extraction this run stopped on 'timestep too small' at fast,
* 2.5 to 3.0 us into the search, at the default reltol, with trtol 1 and with xtrtol=7
* alike (design notes); 5e-4 runs through.
.option reltol=5e-4
.end
