phonoramp mismatch of delay(32) - delay(0) at K = 10, trim searched on the analog path
.param k=10 trim=128 code=50 out_on=0
.include path.inc

.control
save v(launch) v(fire_raw) v(out) v(k_level) v(vdd) v(vddhv)
let codes = vector(2)*32
.include search.ctl
.include launches.ctl

if complete > 0
  let delay0_ns = delays[0]
  let span32_ns = delays[1] - delays[0]
  echo "delay0_ns = $&delay0_ns"
  echo "span32_ns = $&span32_ns"
else
  echo "a launch gave no OUT edge, so no delay is printed"
end
.endc
.end
