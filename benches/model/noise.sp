model blocks in .noise: ramp reset, tap, trim DAC current and comparator at the code-63 crossing
.param trim=128 level63=0.31

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vpre pre 0 0
vtrim7 trim7 0 {vdd*(floor(trim/128) - 2*floor(trim/256))}
vtrim6 trim6 0 {vdd*(floor(trim/64) - 2*floor(trim/128))}
vtrim5 trim5 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}

* ramp held in reset with its DAC and comparator load
iref_ramp 0 iref_ramp dc 10u
rref_ramp iref_ramp 0 10meg
xbias_ramp vdd 0 iref_ramp bias_en pre istr_ramp icomp_ramp pdac_ramp pcas_ramp bias
rstring_ramp istr_ramp 0 30k
xdac_ramp vdd 0 pdac_ramp pcas_ramp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp trim_dac
xramp vdd 0 0 ramp ramp
vabove above 0 0.5
rabove above inn_ramp 1k noisy=0
xcomp_ramp vdd 0 ramp inn_ramp icomp_ramp bias_en comp_ramp comparator

* tap 63 on its mirror, and the same string on a noiseless source
iref_tap 0 iref_tap dc 10u
rref_tap iref_tap 0 10meg
xbias_tap vdd 0 iref_tap bias_en pre istr_tap icomp_tap pdac_tap pcas_tap bias
xstring_tap vdd 0 istr_tap vdd vdd vdd vdd vdd vdd vtap string_dac
istring 0 string_top dc 10u
xstring_ideal vdd 0 string_top vdd vdd vdd vdd vdd vdd vtap_ideal string_dac

* DAC current into the crossing level through a noiseless sense resistor
iref_dac 0 iref_dac dc 10u
rref_dac iref_dac 0 10meg
xbias_dac vdd 0 iref_dac bias_en pre istr_dac icomp_dac pdac_dac pcas_dac bias
rstring_dac istr_dac 0 30k
xdac vdd 0 pdac_dac pcas_dac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dac_out trim_dac
rsense dac_out hold 1k noisy=0
vhold hold 0 {level63}

* comparator with both inputs at the crossing level
iref_comp ibias_comp 0 dc 10u
rref_comp ibias_comp 0 10meg
vcross_p cross_p 0 dc {level63} ac 1
vcross_n cross_n 0 dc {level63}
rcross_p cross_p comp_inp 100 noisy=0
rcross_n cross_n comp_inn 100 noisy=0
xcomp vdd 0 comp_inp comp_inn ibias_comp bias_en comp_out comparator
xgate gate_out comp_out vdd vdd 0 sg13g2_and2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* results live in the const plot, which every later analysis can see
setplot const
let dac_current = 0
let ramp_reset = 0
let tap = 0
let tap_string = 0
let comparator_output = 0
let comparator = 0

* Noise is integrated from 1 kHz. Slower noise stays frozen between the wake-up search
* and the launches of a frame, so the search takes it out.
op
let dac_current = (v(dac_out) - v(hold))/1k
echo "dac_current = $&dac_current"

noise v(ramp) vcross_p dec 20 1k 100G
let ramp_reset = onoise_total
echo "ramp_reset_v = $&ramp_reset"

noise v(vtap) vcross_p dec 20 1k 10G
let tap = onoise_total
echo "tap_v = $&tap"
noise v(vtap_ideal) vcross_p dec 20 1k 10G
let tap_string = onoise_total
echo "tap_string_v = $&tap_string"

noise v(dac_out) vcross_p dec 50 1k 1G
setplot previous
wrdata dac_noise.txt onoise_spectrum

* The second-stage output is the last node that stays linear through the crossing, so the
* noise is read there and referred to the input by its gain at 1 kHz.
noise v(xcomp.sb, xcomp.sa) vcross_p dec 20 1k 10G
let comparator_output = onoise_total
setplot previous
let comparator = comparator_output*inoise_spectrum[0]/onoise_spectrum[0]
echo "comparator_v = $&comparator"
.endc
.end
