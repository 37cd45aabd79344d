phonoramp 64-code sweep at K = 10, trim searched on the analog path, eight steps for each sweep_part
.param k=10 trim=128 code=50 out_on=0
.include path.inc

* part number for the control script
vpart part_level 0 {sweep_part}

.control
save v(launch) v(fire_raw) v(out) v(k_level) v(part_level) v(vdd) v(vddhv)
let codes = vector(11)
let steps = vector(8)
.include search.ctl

* codes 0 and 63 for the endpoint line, then nine adjacent codes from max(8*part - 1, 0)
let part = v(part_level)[0]
let first = 8*part - 1
if first < 0
  let first = 0
end
let codes[1] = 63
let position = 0
while position < 9
  let codes[position + 2] = first + position
  let position = position + 1
end
.include launches.ctl

if complete > 0
  let lsb_ns = (delays[1] - delays[0])/63
  let position = 0
  while position < 8
    let steps[position] = (delays[position + 3] - delays[position + 2])/lsb_ns
    let position = position + 1
  end
  let min_step_lsb = vecmin(steps)
  let max_step_lsb = vecmax(steps)
  echo "lsb_ns = $&lsb_ns"
  echo "min_step_lsb = $&min_step_lsb"
  echo "max_step_lsb = $&max_step_lsb"
else
  echo "a launch gave no OUT edge, so no step is printed"
end
.endc
.end
