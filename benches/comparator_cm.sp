comparator: first-stage gain, trip point, latency and supply current at both ends of the common-mode range

* supplies
vsup vdd 0 {vdd}
vsup_lo vdd_lo 0 {vdd}
vsup_off vdd_off 0 {vdd}
ehalf half 0 vdd 0 0.5

* dc sweep pair, inn at -10 mV and 0.42 V
ven_dc en_dc_src 0 {vdd}
ren_dc en_dc_src en_dc 1k
iref_dclo ibias_dclo 0 10u
rref_dclo ibias_dclo 0 10meg
iref_dchi ibias_dchi 0 10u
rref_dchi ibias_dchi 0 10meg
vdiff diff 0 0
vcm_lo cm_lo 0 -0.01
vcm_hi cm_hi 0 0.42
rinn_dclo cm_lo inn_dclo 1k
rinn_dchi cm_hi inn_dchi 1k
einp_dclo src_dclo cm_lo diff 0 1
einp_dchi src_dchi cm_hi diff 0 1
rinp_dclo src_dclo inp_dclo 100
rinp_dchi src_dchi inp_dchi 100
xdclo vdd 0 inp_dclo inn_dclo ibias_dclo en_dc out_dclo comparator
xdchi vdd 0 inp_dchi inn_dchi ibias_dchi en_dc out_dchi comparator
xload_dclo y_dclo out_dclo vdd vdd 0 sg13g2_and2_1
xload_dchi y_dchi out_dchi vdd vdd 0 sg13g2_and2_1

* ramp pair, inn at 7 mV and 0.42 V
* The reference current starts with en, as the bias block's does. The ramp starts
* at 150 ns because the bias lines need about 50 ns to settle after en rises.
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en_tr 1k
iref_lo ibias_lo 0 pwl(0 0 2n 0 2.1n 10u)
rref_lo ibias_lo 0 10meg
iref_hi ibias_hi 0 pwl(0 0 2n 0 2.1n 10u)
rref_hi ibias_hi 0 10meg
vramp ramp 0 pwl(0 0 150n 0 350n 0.498)
rinp_lo ramp inp_lo 100
rinp_hi ramp inp_hi 100
cinp_lo inp_lo 0 2p
cinp_hi inp_hi 0 2p
vtap_lo tap_lo 0 0.007
vtap_hi tap_hi 0 0.42
rinn_lo tap_lo inn_lo 1k
rinn_hi tap_hi inn_hi 1k
cinn_lo inn_lo 0 1p
cinn_hi inn_hi 0 1p
xlo vdd_lo 0 inp_lo inn_lo ibias_lo en_tr out_lo comparator
xhi vdd 0 inp_hi inn_hi ibias_hi en_tr out_hi comparator
xload_lo y_lo out_lo vdd vdd 0 sg13g2_and2_1
xload_hi y_hi out_hi vdd vdd 0 sg13g2_and2_1

* power-down, reference current off
ven_off en_off 0 0
rref_off ibias_off 0 10meg
xoff vdd_off 0 0 0 ibias_off en_off out_off comparator
xload_off y_off out_off vdd vdd 0 sg13g2_and2_1

.control
set num_threads=1

save half diff out_dclo out_dchi xdclo.oa xdclo.ob xdchi.oa xdchi.ob
dc vdiff -5m 5m 10u
let gain_dclo = deriv(v(xdclo.ob) - v(xdclo.oa))
let gain_dchi = deriv(v(xdchi.ob) - v(xdchi.oa))
meas dc trip_lo find v(diff) when v(out_dclo)=v(half) rise=1
meas dc trip_hi find v(diff) when v(out_dchi)=v(half) rise=1
meas dc stage_lo find gain_dclo when v(out_dclo)=v(half) rise=1
meas dc stage_hi find gain_dchi when v(out_dchi)=v(half) rise=1
let gain_lo_db = 20*log10(stage_lo)
let offset_lo_mv = 1000*trip_lo
let gain_hi_db = 20*log10(stage_hi)
let offset_hi_mv = 1000*trip_hi
print gain_lo_db offset_lo_mv gain_hi_db offset_hi_mv

* the output edge is taken as the last rise, after the crossing
save half inp_lo inn_lo inp_hi inn_hi out_lo out_hi vsup_lo#branch vsup_off#branch
tran 50p 335n
meas tran cross_lo when v(inp_lo)=v(inn_lo) rise=1
meas tran edge_lo when v(out_lo)=v(half) rise=last
meas tran cross_hi when v(inp_hi)=v(inn_hi) rise=1
meas tran edge_hi when v(out_hi)=v(half) rise=last
meas tran supply_on avg i(vsup_lo) from=300n to=330n
meas tran supply_off avg i(vsup_off) from=100n to=140n
let latency_lo_ns = 1e9*(edge_lo - cross_lo)
let latency_hi_ns = 1e9*(edge_hi - cross_hi)
let idd_ua = -1e6*supply_on
let ioff_na = -1e9*supply_off
print latency_lo_ns latency_hi_ns idd_ua ioff_na
.endc
.end
