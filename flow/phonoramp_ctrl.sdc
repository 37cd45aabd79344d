current_design phonoramp_ctrl

# clock
# clk is the ungated root clock (the root AND and its sg13g2_buf_8), the same net that clocks the
# samplers, the reset synchroniser and the search launch flip-flop outside, so their edges are
# taken at the port with no source latency
create_clock -name clk -period 10 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_load 0.022 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every clock gate is an sg13g2_lgcp_1, which Liberty marks as an integrated clock gate. The
# clock passes its CLK to GCLK arc and its GATE pin carries setup and hold checks, so no
# generated clock is declared on it. The gate of the falling-edge flops sits behind an inverter,
# so its GATE is checked against the falling edge of clk, half a period after the rising-edge
# registers that drive it.

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# samplers and reset synchroniser
# Each is an sg13g2_dfrbp_1 outside the block. The input delays are its unloaded clock-to-Q,
# 0.28 ns at slow as the latest and 0.11 ns at fast as the earliest, and the driving cell adds
# what the load costs at the corner being timed.
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports {fire_q fire_fall_q rst_n}]
set_input_delay 0.28 -max -clock clk [get_ports {fire_q rst_n}]
set_input_delay 0.11 -min -clock clk [get_ports {fire_q rst_n}]
set_input_delay 0.28 -max -clock clk -clock_fall [get_ports fire_fall_q]
set_input_delay 0.11 -min -clock clk -clock_fall [get_ports fire_fall_q]

# rst_n also feeds the 21 output clamps outside the block
set_load 0.085 [get_ports rst_n]

# static inputs
# K is held from before ENABLE and read only in the wake, and CODE settles 300 ns before
# LAUNCH, so neither is timed to a clock edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {k* code*}]
set_input_delay 0 -clock clk [get_ports {k* code*}]
set_false_path -from [get_ports {k* code*}]

# outputs
# Every output drives one input of its sg13g2_and2_1 boundary clamp (2.4 to 2.7 fF) on about
# 3 fF of wire.
set_load 0.006 [all_outputs]

# cal_arm is captured by the search launch flip-flop on clk behind its clamp (clamp 0.16 ns and
# setup 0.21 ns at slow, hold -0.03 ns less the clamp's 0.07 ns at fast)
set_output_delay 0.4 -max -clock clk [get_ports cal_arm]
set_output_delay -0.1 -min -clock clk [get_ports cal_arm]

# LAUNCH is asynchronous to clk, so arm is held to reach the launch flip-flop's reset through
# its clamp and buffer, recovery included, by the next clock edge (0.29 and 0.23 ns at slow)
set_output_delay 0.55 -max -clock clk [get_ports arm]
set_output_delay 0 -min -clock clk [get_ports arm]

# The remaining outputs feed the bias block, the trim and tap buffers, the tap hold latches and
# the READY and TRIM_LIMIT port buffers, none of them clocked. They must settle behind clamp
# and buffer (0.27 ns at slow) within the cycle.
set outputs [get_ports {bias_en pre out_en ready trim* tap*}]
set_output_delay 0.3 -max -clock clk $outputs
set_output_delay 0 -min -clock clk $outputs
