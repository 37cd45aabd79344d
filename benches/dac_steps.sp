dac_steps: trim DAC current at every trim code from 10 to 245, output held at 0.15 V

.csparam supply = {vdd}

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* dac diode as in the bias cell: 494 units at 10 uA under their cascode
idac pdac vss 10u
rdac pdac vss 10meg
xdiode dd pdac vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=494
xdiode_cas pdac pcas dd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=494

* cascode line: the bias cell's diode at 5 uA
icas pcas vss 5u
rcas pcas vss 10meg
xcas pcas pcas vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* trim bits through 1 k
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdac vdd vss pdac pcas trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout trim_dac

* output held at 0.15 V, inside the ramp's span
vhold hold 0 0.15
rhold hold iout 1m

* Each bit's current reaches iout or vss whatever the other bits do, so the current
* of every code is summed from nine operating points (all bits off, then each bit
* alone). Codes 127 and 128 are also simulated whole to check that sum.
.control
set num_threads=1
let alone = vector(9) * 0
let whole = vector(2) * 0

op
let alone[0] = i(vhold)
foreach bit 0 1 2 3 4 5 6 7
  alter vt$bit dc = $&supply
  op
  let alone[$bit + 1] = i(vhold)
  alter vt$bit dc = 0
end

foreach bit 0 1 2 3 4 5 6
  alter vt$bit dc = $&supply
end
op
let whole[0] = i(vhold)
foreach bit 0 1 2 3 4 5 6
  alter vt$bit dc = 0
end
alter vt7 dc = $&supply
op
let whole[1] = i(vhold)

setplot const
let first = 10
let last = 245
let currents = vector(last - first + 1) * 0
let code = first
while code <= last
  let total = alone[0]
  let bit = 0
  while bit < 8
    let total = total + (alone[bit + 1] - alone[0]) * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    let bit = bit + 1
  end
  let currents[code - first] = total
  let code = code + 1
end

let count = last - first
let steps = vector(count) * 0
let index = 0
while index < count
  let steps[index] = 100 * abs(currents[index + 1] - currents[index]) / currents[index]
  let index = index + 1
end
let max_step_pct = vecmax(steps)
let worst = 0
while steps[worst] < max_step_pct
  let worst = worst + 1
end
let max_step_code = first + worst

let sum_error = abs(whole[0] / currents[127 - first] - 1) + abs(whole[1] / currents[128 - first] - 1)
let sum_error_pct = 100 * sum_error
let idac_first_ua = 1e6 * currents[0]
let idac_last_ua = 1e6 * currents[count]
echo "max_step_pct = $&max_step_pct"
echo "max_step_code = $&max_step_code"
echo "idac_first_ua = $&idac_first_ua"
echo "idac_last_ua = $&idac_last_ua"
echo "sum_error_pct = $&sum_error_pct"
.endc
.end
