model blocks at dc: trim DAC bit currents, string taps and comparator trip points
.param trim=0 code=0 hold=0.15

vdd vdd 0 {vdd}
iref 0 iref dc 10u
rref iref 0 10meg
ven bias_en 0 {vdd}
vpre pre 0 0
xbias vdd 0 iref bias_en pre istr icomp pdac pcas bias

* trim DAC into a held ramp level
vtrim7 trim7 0 {vdd*(floor(trim/128) - 2*floor(trim/256))}
vtrim6 trim6 0 {vdd*(floor(trim/64) - 2*floor(trim/128))}
vtrim5 trim5 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}
xdac vdd 0 pdac pcas trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout trim_dac
vsense iout hold 0
vhold hold 0 {hold}

* string on its own mirror, tap selected by code
vtap5 tap5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtap4 tap4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtap3 tap3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtap2 tap2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtap1 tap1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtap0 tap0 0 {vdd*(code - 2*floor(code/2))}
xstring vdd 0 istr tap5 tap4 tap3 tap2 tap1 tap0 vtap string_dac

* comparator on the selected tap, its plus input offset from the tap by vdiff
vdiff diff 0 0
einp inp_source vtap diff 0 1
rinp inp_source inp 100
xcomp vdd 0 inp vtap icomp bias_en comp comparator
xgate comp_gated comp vdd vdd 0 sg13g2_and2_1
ehalf half 0 vdd 0 0.5

.control
set num_threads=1
* Every tap is read from the string's own nodes in one operating point (tap n on node
* n[2n+2], tap 63 on the string's top), because an operating point for each code took 0.75 s.
op
print all
let supply = v(vdd)
set supply = "$&supply"

* loop vectors live in the const plot, which every later analysis can see
setplot const
let code_index = 0
let bit = 0
let level = 0
let current = 0

* Trim codes are set by altering the bit sources, which needs no reset: a reset parses the
* kit's model files again.

* trim DAC: every bit alone, all off and all on
foreach trial 0 1 2 4 8 16 32 64 128 255
  let bit = 0
  while bit < 8
    let level = $supply*(floor($trial/2^bit) - 2*floor($trial/2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let current = i(vsense)
  echo "dac_$trial = $&current"
end

* comparator trip points at the code-0 and code-63 taps
foreach trip_code 0 63
  let bit = 0
  while bit < 6
    let level = $supply*(floor($trip_code/2^bit) - 2*floor($trip_code/2^(bit + 1)))
    alter vtap$&bit dc = $&level
    let bit = bit + 1
  end
  dc vdiff -10m 10m 40u
  meas dc trip find v(diff) when v(comp)=v(half) rise=1
  echo "trip_$trip_code = $&trip"
end
.endc
.end
