* one launch of each code in codes, a vector that the deck makes before any run, at the
* trim found; OUT delays in ns into delays
setplot const
let delays = codes*0
let launched = 0
let complete = 1
alterparam trim = $&result
alterparam out_on = 1

while launched < length(codes)
  let next = codes[launched]
  alterparam code = $&next
  reset
  run
  let half = v(vdd)[0]/2
  let half_hv = v(vddhv)[0]/2
  let launch_time = -1
  let out_time = -2
  meas tran launch_time when v(launch)=$&half rise=1
  meas tran out_time when v(out)=$&half_hv rise=1
  if out_time < launch_time
    let complete = 0
  end
  let delays[launched] = (out_time - launch_time)*1e9
  let launched = launched + 1
end
