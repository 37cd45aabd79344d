model check on transistors: trim searched on the analog path, then codes 0 and 63
.param k=10 trim=128 code=50 out_on=0
.include $ROOT/benches/path.inc

.control
set wr_singlescale
set wr_vecnames
save v(launch) v(fire_raw) v(out) v(k_level) v(vdd) v(vddhv)
.include $ROOT/benches/search.ctl

* one launch of each end code at the trim found, waveforms to files
alterparam trim = $&result
alterparam out_on = 1
alterparam code = 0
reset
run
wrdata path_code0.txt v(launch) v(out) v(vdd) v(vddhv)

alterparam code = 63
reset
run
wrdata path_code63.txt v(launch) v(out) v(vdd) v(vddhv)
.endc
.end
