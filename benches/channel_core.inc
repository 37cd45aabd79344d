* channel, clock, K and loads shared by the whole-channel decks; the deck that includes
* this sets k and kbit4..kbit0, includes the controller, and drives the supplies, IREF,
* ENABLE, CODE and LAUNCH

.include ../netlist/phonoramp.spice

* largest time step of the channel decks' .tran: with the whole run at XSPICE's own trtol
* (set xtrtol=7 in signoff/phonoramp.toml), a 0.53 ns step across the comparator's edge let
* Newton settle a sampler flip-flop's master latch in its other state with D steady
* (design notes)
.param t_max_step=0.2n

xchan vdd 0 vddhv iref clk enable k4 k3 k2 k1 k0 code5 code4 code3 code2 code1 code0
+ launch out fire ready trim_limit phonoramp

* clock and K through their source impedance
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 50

vk4 k4_source 0 {kbit4*vdd}
vk3 k3_source 0 {kbit3*vdd}
vk2 k2_source 0 {kbit2*vdd}
vk1 k1_source 0 {kbit1*vdd}
vk0 k0_source 0 {kbit0*vdd}
rk4 k4_source k4 1k
rk3 k3_source k3 1k
rk2 k2_source k2 1k
rk1 k1_source k1 1k
rk0 k0_source k0 1k

* loads: the pulser's input stage, and the neighbour's LAUNCH and a READY receiver
xload out vddhv 0 pulser_input
xneighbour neighbour fire vdd 0 sg13g2_buf_1
xready ready_seen ready vdd 0 sg13g2_buf_1
xlimit limit_seen trim_limit vdd 0 sg13g2_buf_1

