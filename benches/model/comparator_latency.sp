model blocks in transient: comparator latency at three ramp slopes and two tap levels
.param slope1=1.0e6 slope2=2.0e6 slope3=4.0e6 level0=0.007 level63=0.31 t0=20n t_stop=450n

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* one comparator for each slope and level, each on its own reference sink
.subckt latency_cell vdd inp_source inn_source out
iref ibias 0 dc 10u
rref ibias 0 10meg
rinp inp_source inp 100
cinp inp 0 2p
rinn inn_source inn 1k
cinn inn 0 1p
xcomp vdd 0 inp inn ibias vdd out comparator
xgate gated out vdd vdd 0 sg13g2_and2_1
.ends

vramp1 ramp1 0 pwl(0 0 {t0} 0 {t0 + 0.4/slope1} 0.4)
vramp2 ramp2 0 pwl(0 0 {t0} 0 {t0 + 0.4/slope2} 0.4)
vramp3 ramp3 0 pwl(0 0 {t0} 0 {t0 + 0.4/slope3} 0.4)
vlevel0 tap_low 0 {level0}
vlevel63 tap_high 0 {level63}
x1_0 vdd ramp1 tap_low comp1_0 latency_cell
x2_0 vdd ramp2 tap_low comp2_0 latency_cell
x3_0 vdd ramp3 tap_low comp3_0 latency_cell
x1_63 vdd ramp1 tap_high comp1_63 latency_cell
x3_63 vdd ramp3 tap_high comp3_63 latency_cell

* the middle slope at the top tap drives the output stage, as in the channel
iref ibias 0 dc 10u
rref ibias 0 10meg
rinp ramp2 inp2_63 100
cinp inp2_63 0 2p
rinn tap_high inn2_63 1k
cinn inn2_63 0 1p
xcomp vdd 0 inp2_63 inn2_63 ibias vdd comp2_63 comparator
xgate comp_gated comp2_63 vdd vdd 0 sg13g2_and2_1
xshift vdd 0 vddhv comp_gated vdd out fire_raw level_shifter
xload out vddhv 0 pulser_input
xfire fire fire_raw vdd vdd 0 sg13g2_and2_1
xneighbour neighbour fire vdd 0 sg13g2_buf_1
xsampler sampled sampled_bar 0 fire_raw vdd vdd 0 sg13g2_dfrbp_1
xsampler_fall sampled_fall sampled_fall_bar 0 fire_raw vdd vdd 0 sg13g2_dfrbp_1

.option reltol=1e-4
.tran 0.05n {t_stop} 0 0.05n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1_0.inp) v(x2_0.inp) v(x3_0.inp) v(x1_63.inp) v(inp2_63) v(x3_63.inp)
+ v(comp1_0) v(comp2_0) v(comp3_0) v(comp1_63) v(comp2_63) v(comp3_63) v(out) v(fire_raw)
run
wrdata comparator_latency.txt v(x1_0.inp) v(x2_0.inp) v(x3_0.inp) v(x1_63.inp) v(inp2_63) v(x3_63.inp)
+ v(comp1_0) v(comp2_0) v(comp3_0) v(comp1_63) v(comp2_63) v(comp3_63) v(out) v(fire_raw)
.endc
.end
