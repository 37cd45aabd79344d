trim_dac_dc: bias, trim dac and ramp at wake-up, trim limits and ramp release

* supplies: the cells on vdd alone, bench loads on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* reference current, off until bias_en rises
iref vddb iref dc 0 pwl(0 0 100n 0 100.1n 10u)
rref vddb iref 10meg

* control lines through 1 k with 100 ps edges
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_s bias_en 1k
vpre pre_s 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rpre pre_s pre 1k
vrel rel_s 0 pwl(0 0 1.5u 0 1.5001u {vdd})
rrel rel_s release 1k

* trim: 128 from wake-up, 0 at 3.0 us, 255 at 3.3 us
vmsb msb_s 0 pwl(0 {vdd} 3.0u {vdd} 3.0001u 0 3.3u 0 3.3001u {vdd})
vlsb lsb_s 0 pwl(0 0 3.3u 0 3.3001u {vdd})
rt7 msb_s trim7 1k
rt6 lsb_s trim6 1k
rt5 lsb_s trim5 1k
rt4 lsb_s trim4 1k
rt3 lsb_s trim3 1k
rt2 lsb_s trim2 1k
rt1 lsb_s trim1 1k
rt0 lsb_s trim0 1k

xbias vdd vss iref bias_en pre istr icomp pdac pcas bias
xdac vdd vss pdac pcas trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout trim_dac
xramp vdd vss release ramp ramp

* string stand-in and comparator bias load
rstr istr vss 30k
rcomp vddb icomp 60k

* first run holds iout at 0.15 V, second run hands it to the ramp
vhold hold 0 0.15
rhold hold iout 1m
rlink iout ramp 1e12

.control
set num_threads=1
save i(vdd) i(vhold) v(istr) v(icomp) v(vddb) v(ramp) v(release)

* Keep the step cap well under 10 ns, because avg finds nothing in a window
* that holds no time point.
tran 1n 3.6u 0 2n
let vcomp = v(vddb) - v(icomp)
meas tran ioff_a avg i(vdd) from=60n to=95n
meas tran idd_a avg i(vdd) from=2.9u to=2.99u
meas tran i_1us avg i(vhold) from=1.49u to=1.5u
meas tran i_3us avg i(vhold) from=2.98u to=2.99u
meas tran i_min avg i(vhold) from=3.25u to=3.29u
meas tran i_max avg i(vhold) from=3.55u to=3.59u
meas tran v_str avg v(istr) from=2.9u to=2.99u
meas tran v_comp avg vcomp from=2.9u to=2.99u
let idac_min_ua = 1e6 * i_min
let idac_max_ua = 1e6 * i_max
let idac_settle_pct = 100 * (i_1us / i_3us - 1)
let istr_ua = 1e6 * v_str / 30k
let icomp_ua = 1e6 * v_comp / 60k
let idd_ua = -1e6 * idd_a
let ioff_na = -1e9 * ioff_a
echo "idac_min_ua = $&idac_min_ua"
echo "idac_max_ua = $&idac_max_ua"
echo "istr_ua = $&istr_ua"
echo "icomp_ua = $&icomp_ua"
echo "idac_settle_pct = $&idac_settle_pct"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"

alter rhold = 1e12
alter rlink = 1m
tran 0.1n 1.62u 0 0.5n
meas tran t_rel when v(release)=0.6 rise=1
meas tran v_rst avg v(ramp) from=1.45u to=1.499u
meas tran v_20 find v(ramp) at=1.52u
meas tran v_40 find v(ramp) at=1.54u
meas tran v_80 find v(ramp) at=1.58u
let ramp_slope_mv_ns = 1e3 * (v_80 - v_20) / 60
let ramp_step_mv = 1e3 * (v_20 - v_rst) - ramp_slope_mv_ns * (1.52e-6 - t_rel) * 1e9

echo "ramp_step_mv = $&ramp_step_mv"
echo "ramp_slope_mv_ns = $&ramp_slope_mv_ns"
.endc
.end
