phonoramp code 0 at rest with a forced -8 mV comparator offset, trim searched on the analog path
.param k=10 trim=128 code=50 out_on=0
.include path.inc

.control
save v(launch) v(fire_raw) v(out) v(k_level) v(vdd) v(vddhv) v(xpath.comp)

* offset forced on the ramp side of the input pair: +8 mV on its threshold moves
* the trip point to ramp = tap - 8 mV, in force for the search too
set forced_delvto = 0.008
.include search.ctl

* code 0 with OUT enabled, LAUNCH held off for 200 ns
alterparam trim = $&result
alterparam code = 0
alterparam out_on = 1
alterparam t_launch = 200n
reset
alter @n.xpath.xcomp.xm9.nsg13_lv_pmos[delvto] = $forced_delvto
run

let half = v(vdd)[0]/2
let half_hv = v(vddhv)[0]/2
meas tran comp_rest min v(xpath.comp) from=100n to=195n
meas tran out_rest max v(out) from=10n to=199n
meas tran launched when v(launch)=$&half rise=1
meas tran fired when v(out)=$&half_hv rise=1
let offset_comp_rest_pct = 100*comp_rest/v(vdd)[0]
let offset_out_rest_pct = 100*out_rest/v(vddhv)[0]
let offset_delay0_ns = (fired - launched)*1e9
echo "offset_comp_rest_pct = $&offset_comp_rest_pct"
echo "offset_out_rest_pct = $&offset_out_rest_pct"
echo "offset_delay0_ns = $&offset_delay0_ns"
.endc
.end
