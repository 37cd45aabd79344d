* analog path from LAUNCH to OUT, the controller's outputs set from parameters; the deck
* that includes this sets k, trim, code and out_on

.include ../netlist/phonoramp.spice

xpath vdd 0 vddhv iref launch 0 bias_en pre arm out_en
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap5 tap4 tap3 tap2 tap1 tap0
+ out fire fire_raw phonoramp_path

* supplies and the bench reference current
vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
iref 0 iref dc 10u
rref iref 0 10meg

* controller outputs after wake-up, through their drive resistance
vbias bias_source 0 {vdd}
vpre pre_source 0 0
varm arm_source 0 pwl(0 0 5n 0 5.1n {vdd})
vout_en out_en_source 0 {out_on*vdd}
rbias bias_source bias_en 1k
rpre pre_source pre 1k
rarm arm_source arm 1k
rout_en out_en_source out_en 1k

* trim and tap codes, bit by bit
vtrim7 trim7_source 0 {vdd*(floor(trim/128) - 2*floor(trim/256))}
vtrim6 trim6_source 0 {vdd*(floor(trim/64) - 2*floor(trim/128))}
vtrim5 trim5_source 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
vtrim4 trim4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0_source 0 {vdd*(trim - 2*floor(trim/2))}
rtrim7 trim7_source trim7 1k
rtrim6 trim6_source trim6 1k
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vtap5 tap5_source 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtap4 tap4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtap3 tap3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtap2 tap2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtap1 tap1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtap0 tap0_source 0 {vdd*(code - 2*floor(code/2))}
rtap5 tap5_source tap5 1k
rtap4 tap4_source tap4 1k
rtap3 tap3_source tap3 1k
rtap2 tap2_source tap2 1k
rtap1 tap1_source tap1 1k
rtap0 tap0_source tap0 1k

* K for the search script
vk k_level 0 {k}

* LAUNCH at t_launch
.param t_launch=20n
vlaunch launch_source 0 pulse(0 {vdd} {t_launch} 200p 200p 20n 1u)
rlaunch launch_source launch 50

* loads: the pulser's input stage, the neighbour's LAUNCH and both samplers' D inputs
xload out vddhv 0 pulser_input
xneighbour neighbour fire vdd 0 sg13g2_buf_1
xsampler sampled sampled_bar 0 fire_raw vdd vdd 0 sg13g2_dfrbp_1
xsampler_fall sampled_fall sampled_fall_bar 0 fire_raw vdd vdd 0 sg13g2_dfrbp_1

* Crossings came out 0.4 ns early at the default trtol of 7 with 1 ns steps. The
* whole channel runs at trtol 1, which XSPICE sets, so the path does the same. At
* the default reltol one mismatch sample stopped on 'timestep too small' in a bus
* buffer, and at 5e-4 mismatch sample 10 still does. At 2e-4 mismatch sample 14
* ends one trim code lower, on a trial that fires 0.01 ns past its window at 1e-4.
.option trtol=1 reltol=1e-4

* A trial stops 1 ns past its window, because a later fire keeps the bit just as no
* fire does. A launch stops 15 ns and 10 % past the nominal delay of its code, which is
* more than 10 ns after its OUT edge.
.param t_stop={t_launch + (out_on ? 15n + 0.22n*k*(code + 2) : 1n + 10n*k)}
.tran 1n {t_stop}
