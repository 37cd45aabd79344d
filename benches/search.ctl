* trim search by the controller's rule: eight trials from the top bit, each keeping its
* bit when the code-50 crossing misses edge K after launch
setplot const
let result = 0
let bit = 7
let trim_margin = 0
alterparam code = 50
alterparam out_on = 0

while bit >= 0
  let trial = result + 2^bit
  alterparam trim = $&trial
  reset

  * reset drops every alter, so a forced comparator offset is set again each trial
  if $?forced_delvto
    alter @n.xpath.xcomp.xm9.nsg13_lv_pmos[delvto] = $forced_delvto
  end
  run
  let half = v(vdd)[0]/2
  let window = v(k_level)[0]*10e-9
  let trial_launch = 0
  let trial_fire = 1
  meas tran trial_launch when v(launch)=$&half rise=1
  meas tran trial_fire when v(fire_raw)=$&half rise=1
  if trial_fire - trial_launch > window
    let result = trial
  end
  let bit = bit - 1
end

let trim_margin = result
if 255 - result < trim_margin
  let trim_margin = 255 - result
end
echo "trim_code = $&result"
echo "trim_margin = $&trim_margin"
