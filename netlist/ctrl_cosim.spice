* phonoramp_ctrl as the verilated RTL, through XSPICE bridges
.subckt phonoramp_ctrl clk rst_n fire_q fire_fall_q k4 k3 k2 k1 k0 code5 code4 code3 code2 code1 code0
+ bias_en pre cal_arm arm out_en ready trim_limit trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ tap5 tap4 tap3 tap2 tap1 tap0 vdd vss

* inputs at half supply
asense [clk rst_n fire_q fire_fall_q k4 k3 k2 k1 k0 code5 code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_fire_q d_fire_fall_q d_k4 d_k3 d_k2 d_k1 d_k0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ctrl_sense
.model ctrl_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

actrl [d_clk d_rst_n d_fire_q d_fire_fall_q d_k4 d_k3 d_k2 d_k1 d_k0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_bias_en d_pre d_cal_arm d_arm d_out_en d_ready d_trim_limit d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0] null ctrl_rtl
.model ctrl_rtl d_cosim simulation="$ROOT/build/rtl/phonoramp_cosim.so" delay=150p

* outputs stand for a register's clock-to-output delay and edge
adrive [d_bias_en d_pre d_cal_arm d_arm d_out_en d_ready d_trim_limit d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0]
+ [bias_en pre cal_arm arm out_en ready trim_limit trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap5 tap4 tap3 tap2 tap1 tap0] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p)
.ends phonoramp_ctrl
