shifter_tran: level shifter delay, enable, return and vdd-absent clamp

xdut vdd 0 vddhv in out_en out fire level_shifter
xpulser out vddhv 0 pulser_input

* sampler and gate on fire
xsampler sample sample_bar 0 fire vdd vdd 0 sg13g2_dfrbp_1
xgate gated fire vdd vdd 0 sg13g2_and2_1

* supplies, vdd removed at 1 us with vddhv kept
vhv vddhv 0 {vddhv}
vdd vdd 0 pwl(0 {vdd} 1000n {vdd} 1200n 0)

* in from the launch gate, out_en from a core cell
xlaunch in launch vdd vdd 0 sg13g2_and2_1
xenable out_en enable vdd 0 sg13g2_buf_1
vlaunch launch_source 0 pwl(0 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0 600n 0 600.1n {vdd} 640n {vdd} 640.1n 0
+ 850n 0 850.1n {vdd} 1000n {vdd} 1200n 0)
venable enable_source 0 pwl(0 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1200n 0)
rlaunch launch_source launch 1k
renable enable_source enable 1k

.tran 0.2n 2u

.control
set num_threads=1
save v(in) v(out) v(fire) v(vdd) v(vddhv) vhv#branch
run
let ihv = -vhv#branch
meas tran vcore find v(vdd) at=10n
meas tran vhv_level find v(vddhv) at=10n
let vcore_half = vcore / 2
let vhv_half = vhv_level / 2
meas tran ihv_static avg ihv from=100n to=190n
meas tran delay trig v(in) val=$&vcore_half rise=1 targ v(out) val=$&vhv_half rise=1
meas tran fall trig v(in) val=$&vcore_half fall=1 targ v(out) val=$&vhv_half fall=1
meas tran fire_delay trig v(in) val=$&vcore_half rise=1 targ v(fire) val=$&vcore_half rise=1
meas tran out_high find v(out) at=335n
meas tran out_disabled_v max v(out) from=520n to=780n
meas tran fire_disabled max v(fire) from=600n to=700n
meas tran clamp_out_v max v(out) from=1800n to=2000n
meas tran ihv_clamp avg ihv from=1800n to=2000n
let delay_ns = delay * 1e9
let fall_ns = fall * 1e9
let fire_delay_ns = fire_delay * 1e9
let out_swing_pct = 100 * out_high / vhv_level
let ihv_static_ua = ihv_static * 1e6
let ihv_clamp_ua = ihv_clamp * 1e6
print delay_ns fall_ns fire_delay_ns out_swing_pct out_disabled_v clamp_out_v ihv_clamp_ua ihv_static_ua
.endc

.end
