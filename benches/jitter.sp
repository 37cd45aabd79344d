phonoramp jitter at code 63, K = 10, estimated from .noise at the crossing
.param k=10 trim=128 code=50 out_on=0
.include path.inc

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* jitter here is an estimate from .noise at fixed operating points. Each part is integrated
* as noted below and divided by the ramp slope from a transient, and no figure is a
* transient jitter.

* bias, trim DAC and comparator copies, held at the crossing level
iref_copy 0 iref_copy dc 10u
rref_copy iref_copy 0 10meg
xbias_copy vdd 0 iref_copy bias_en pre istr_copy icomp_copy pdac_copy pcas_copy bias
rstring_load istr_copy 0 30k
xdac_copy vdd 0 pdac_copy pcas_copy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dac_copy trim_dac
vhold hold 0 dc 0.3
xcomp_copy vdd 0 comp_inp comp_inn icomp_copy bias_en comp_copy comparator
xgate_copy gate_copy comp_copy vdd vdd 0 sg13g2_and2_1
vcross_p cross_p 0 dc 0.3 ac 1
vcross_n cross_n 0 dc 0.3

* sense and source resistors are noiseless, so only the block under test is read
rsense dac_copy hold 1k noisy=0
rcross_p cross_p comp_inp 100 noisy=0
rcross_n cross_n comp_inn 100 noisy=0

* string copy on a noiseless current source, to split the string from its source
istring 0 string_top dc 10u
xstring_copy vdd 0 string_top tap5 tap4 tap3 tap2 tap1 tap0 vtap_copy string_dac

.control
save v(launch) v(fire_raw) v(k_level) v(vdd) v(xpath.release) v(xpath.ramp) v(xpath.vtap)
+ v(xpath.istr) v(string_top) v(dac_copy) v(hold)

setplot const
let slope = 0
let ramp_time = 0
let cross_level = 0
let dac_current = 0
let string_current = 0
let ramp_noise = 0
let tap_noise = 0
let string_noise = 0
let dac_noise = 0
let comparator_noise = 0
let comparator_total = 0
let slope_mv_ns = 0
let ramp_time_ns = 0
.include search.ctl

* a search that ends at a limit leaves no channel to judge, so nothing is printed
if trim_margin eq 0
  echo "no jitter estimate: the search ended at trim $&result"
else
  alterparam trim = $&result
  alterparam out_on = 1

  * code-63 ramp at that trim
  alterparam code = 63
  reset
  run
  let half = v(vdd)[0]/2
  let level63 = v(xpath.vtap)[0]
  let window_level = level63 - 0.02
  let release_at = -1
  let window_at = -1
  let level63_at = -1
  meas tran release_at when v(xpath.release)=$&half rise=1
  meas tran window_at when v(xpath.ramp)=$&window_level rise=1
  meas tran level63_at when v(xpath.ramp)=$&level63 rise=1
  if (release_at gt 0)*(window_at gt 0)*(level63_at gt 0)
    let slope = 0.02/(level63_at - window_at)
    let ramp_time = level63_at - release_at
  end
  let cross_level = level63
  let dac_current = (v(dac_copy)[0] - v(hold)[0])/1k
  let string_current = 10u*v(xpath.istr)[0]/v(string_top)[0]

  * noise at the crossing
  * Noise is integrated from 1 kHz. Slower noise stays frozen between the wake-up search
  * and the launches of a frame, so the search takes it out.
  alter vhold dc = $&cross_level
  alter vcross_p dc = $&cross_level
  alter vcross_n dc = $&cross_level
  alter istring dc = $&string_current

  * ramp reset, sampled when the switch opens
  noise v(xpath.ramp) vcross_p dec 20 1k 100G
  let ramp_noise = onoise_total

  * tap, band-limited by its own filter
  noise v(xpath.vtap) vcross_p dec 20 1k 10G
  let tap_noise = onoise_total
  noise v(vtap_copy) vcross_p dec 20 1k 10G
  let string_noise = onoise_total

  * DAC current integrated over the ramp
  * The ramp holds (1/C) times the integral of the current noise from release to the
  * crossing, so each frequency is weighted by (sin(pi f T)/(pi f))^2, with its mean
  * taken above 4/T. White noise gives S T/(2 C^2), and C is the DAC current over the slope.
  noise v(dac_copy) vcross_p dec 50 1k 1G
  setplot previous
  let corner = 4/ramp_time
  let weight = (frequency lt corner)*(sin(pi*frequency*ramp_time)/(pi*frequency))^2
  let weight = weight + (frequency ge corner)*0.5/(pi*frequency)^2
  let area = integ(weight*(onoise_spectrum/1k)^2)
  let dac_noise = sqrt(area[length(area) - 1])*slope/dac_current

  * comparator, over the bandwidth of its first two stages
  * The second-stage output is the last node that stays linear through the crossing at
  * this slope, so the noise is read there and referred to the input by its gain at 1 kHz.
  noise v(xcomp_copy.sb, xcomp_copy.sa) vcross_p dec 20 1k 10G
  let comparator_total = onoise_total
  setplot previous
  let comparator_noise = comparator_total*inoise_spectrum[0]/onoise_spectrum[0]

  setplot const
  let valid = (slope gt 0)*(ramp_noise gt 0)*(string_noise gt 0)*(tap_noise gt string_noise)
  let valid = valid*(dac_noise gt 0)*(comparator_noise gt 0)
  if valid eq 0
    echo "no jitter estimate: a ramp measure or a noise analysis gave no result"
  else
    let ramp_uv = 1e6*ramp_noise
    let string_uv = 1e6*string_noise
    let source_uv = 1e6*sqrt(tap_noise^2 - string_noise^2)
    let dac_uv = 1e6*dac_noise
    let comparator_uv = 1e6*comparator_noise
    let total_uv = 1e6*sqrt(ramp_noise^2 + tap_noise^2 + dac_noise^2 + comparator_noise^2)
    let slope_mv_ns = 1e-6*slope
    let ramp_time_ns = 1e9*ramp_time
    let rms_ps = total_uv/slope_mv_ns
    echo "slope_mv_ns = $&slope_mv_ns"
    echo "ramp_time_ns = $&ramp_time_ns"
    echo "noise_ramp_reset_uv = $&ramp_uv"
    echo "noise_tap_string_uv = $&string_uv"
    echo "noise_tap_source_uv = $&source_uv"
    echo "noise_dac_uv = $&dac_uv"
    echo "noise_comparator_uv = $&comparator_uv"
    echo "noise_total_uv = $&total_uv"
    echo "rms_ps = $&rms_ps"
  end
end
.endc
.end
