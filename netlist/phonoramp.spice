* phonoramp channel: analog path with its interface cells, and the controlled top

* analog path, LAUNCH to OUT
.subckt phonoramp_path vdd vss vddhv iref launch cal_q bias_en_c pre_c arm_c out_en_c
+ trim7_c trim6_c trim5_c trim4_c trim3_c trim2_c trim1_c trim0_c
+ tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c out fire fire_raw

* control buffers
xbuf_launch launch_b launch vdd vss sg13g2_buf_1
xbuf_bias bias_en bias_en_c vdd vss sg13g2_buf_1
xbuf_pre pre pre_c vdd vss sg13g2_buf_1
xbuf_out_en out_en out_en_c vdd vss sg13g2_buf_1
xbuf_arm arm arm_c vdd vss sg13g2_buf_1
xbuf_trim7 trim7 trim7_c vdd vss sg13g2_buf_1
xbuf_trim6 trim6 trim6_c vdd vss sg13g2_buf_1
xbuf_trim5 trim5 trim5_c vdd vss sg13g2_buf_1
xbuf_trim4 trim4 trim4_c vdd vss sg13g2_buf_1
xbuf_trim3 trim3 trim3_c vdd vss sg13g2_buf_1
xbuf_trim2 trim2 trim2_c vdd vss sg13g2_buf_1
xbuf_trim1 trim1 trim1_c vdd vss sg13g2_buf_1
xbuf_trim0 trim0 trim0_c vdd vss sg13g2_buf_1

* launch latch: LAUNCH after READY, or the search's launch
xlaunch launch_q launch_qn launch_b vdd arm vdd vss sg13g2_dfrbp_1
xrelease release launch_q cal_q vdd vss sg13g2_or2_1
xrelease_n release_n release vdd vss sg13g2_inv_1

* tap held while the ramp runs, so a CODE change after LAUNCH cannot move the threshold
xhold5 tap5 tap5_c release_n vdd vss sg13g2_dlhq_1
xhold4 tap4 tap4_c release_n vdd vss sg13g2_dlhq_1
xhold3 tap3 tap3_c release_n vdd vss sg13g2_dlhq_1
xhold2 tap2 tap2_c release_n vdd vss sg13g2_dlhq_1
xhold1 tap1 tap1_c release_n vdd vss sg13g2_dlhq_1
xhold0 tap0 tap0_c release_n vdd vss sg13g2_dlhq_1

* analog core
xbias vdd vss iref bias_en pre istr icomp pdac pcas bias
xdac vdd vss pdac pcas trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp trim_dac
xramp vdd vss release ramp ramp
xstring vdd vss istr tap5 tap4 tap3 tap2 tap1 tap0 vtap string_dac
xcomp vdd vss ramp vtap icomp bias_en comp comparator

* comparator gated by the launch latch, so OUT and fire cannot rise at rest
xgate comp_gated comp release vdd vss sg13g2_and2_1
xshift vdd vss vddhv comp_gated out_en out fire_raw level_shifter

* FIRE only after READY, so a recalibrating channel cannot launch its neighbour
xfire fire fire_raw out_en vdd vss sg13g2_and2_1
.ends phonoramp_path

* whole channel with its controller
.subckt phonoramp vdd vss vddhv iref clk enable k4 k3 k2 k1 k0 code5 code4 code3 code2 code1 code0
+ launch out fire ready trim_limit

* port buffers
xbuf_enable enable_b enable vdd vss sg13g2_buf_1
xbuf_ready ready ready_c vdd vss sg13g2_buf_1
xbuf_limit trim_limit trim_limit_c vdd vss sg13g2_buf_1

* clock stopped at the root in power-down; a plain AND keeps CLK's edges off every
* internal node while ENABLE is low, where the kit's latch-based gate still toggles its clock inverters
xroot gclk_root clk enable_b vdd vss sg13g2_and2_1
xclock gclk gclk_root vdd vss sg13g2_buf_8

* reset synchroniser on vdd
xsync_first sync_first sync_first_n gclk vdd enable_b vdd vss sg13g2_dfrbp_1
xsync_second rst_n rst_n_n gclk sync_first enable_b vdd vss sg13g2_dfrbp_1

* controller on its own rail, switched off with ENABLE
* header at l = 0.2u: 39 ohm at slow, so the controller's 1.3 mA peak dips its rail by 35 mV and
* delays its outputs by under 50 ps, and about 80 nA off at fast
xheader_gate header_off enable_b vdd vss sg13g2_inv_1
xheader vdd_ctrl header_off vdd vdd sg13_lv_pmos w=100u l=0.2u ng=20
xctrl gclk rst_n fire_q fire_fall_q k4 k3 k2 k1 k0 code5 code4 code3 code2 code1 code0
+ ctrl_bias_en ctrl_pre ctrl_cal_arm ctrl_arm ctrl_out_en ctrl_ready ctrl_trim_limit
+ ctrl_trim7 ctrl_trim6 ctrl_trim5 ctrl_trim4 ctrl_trim3 ctrl_trim2 ctrl_trim1 ctrl_trim0
+ ctrl_tap5 ctrl_tap4 ctrl_tap3 ctrl_tap2 ctrl_tap1 ctrl_tap0 vdd_ctrl vss phonoramp_ctrl

* clamps on vdd, held low until the reset is released
xclamp_bias_en bias_en_c ctrl_bias_en rst_n vdd vss sg13g2_and2_1
xclamp_pre pre_c ctrl_pre rst_n vdd vss sg13g2_and2_1
xclamp_cal_arm cal_arm_c ctrl_cal_arm rst_n vdd vss sg13g2_and2_1
xclamp_arm arm_c ctrl_arm rst_n vdd vss sg13g2_and2_1
xclamp_out_en out_en_c ctrl_out_en rst_n vdd vss sg13g2_and2_1
xclamp_ready ready_c ctrl_ready rst_n vdd vss sg13g2_and2_1
xclamp_trim_limit trim_limit_c ctrl_trim_limit rst_n vdd vss sg13g2_and2_1
xclamp_trim7 trim7_c ctrl_trim7 rst_n vdd vss sg13g2_and2_1
xclamp_trim6 trim6_c ctrl_trim6 rst_n vdd vss sg13g2_and2_1
xclamp_trim5 trim5_c ctrl_trim5 rst_n vdd vss sg13g2_and2_1
xclamp_trim4 trim4_c ctrl_trim4 rst_n vdd vss sg13g2_and2_1
xclamp_trim3 trim3_c ctrl_trim3 rst_n vdd vss sg13g2_and2_1
xclamp_trim2 trim2_c ctrl_trim2 rst_n vdd vss sg13g2_and2_1
xclamp_trim1 trim1_c ctrl_trim1 rst_n vdd vss sg13g2_and2_1
xclamp_trim0 trim0_c ctrl_trim0 rst_n vdd vss sg13g2_and2_1
xclamp_tap5 tap5_c ctrl_tap5 rst_n vdd vss sg13g2_and2_1
xclamp_tap4 tap4_c ctrl_tap4 rst_n vdd vss sg13g2_and2_1
xclamp_tap3 tap3_c ctrl_tap3 rst_n vdd vss sg13g2_and2_1
xclamp_tap2 tap2_c ctrl_tap2 rst_n vdd vss sg13g2_and2_1
xclamp_tap1 tap1_c ctrl_tap1 rst_n vdd vss sg13g2_and2_1
xclamp_tap0 tap0_c ctrl_tap0 rst_n vdd vss sg13g2_and2_1

* search launch on a clock edge
xcal cal_q cal_qn gclk cal_arm_c enable_b vdd vss sg13g2_dfrbp_1

xpath vdd vss vddhv iref launch cal_q bias_en_c pre_c arm_c out_en_c
+ trim7_c trim6_c trim5_c trim4_c trim3_c trim2_c trim1_c trim0_c
+ tap5_c tap4_c tap3_c tap2_c tap1_c tap0_c out fire fire_raw phonoramp_path

* samplers on both clock edges, for the search and the pulse counter
xsample fire_q fire_qn gclk fire_raw enable_b vdd vss sg13g2_dfrbp_1
xclock_fall gclk_n gclk vdd vss sg13g2_inv_1
xsample_fall fire_fall_q fire_fall_qn gclk_n fire_raw enable_b vdd vss sg13g2_dfrbp_1
.ends phonoramp
