string_taps: string DAC tap levels, linearity and tap settling

xdut vdd 0 istr tap5 tap4 tap3 tap2 tap1 tap0 vtap string_dac

vdd vdd 0 {vdd}

* string current from a degenerated source
istr 0 istr 10u
rsource istr 0 10Meg

* comparator input device as the tap load
xload vdd vtap vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1

* code sequence 0, 1, 32, 63, 50, 63 every 600 ns, bits from latch-like drivers
.param tc=600n tr=100p
vb0 b0 0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd})
vb1 b1 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} {vdd})
vb2 b2 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd})
vb3 b3 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd})
vb4 b4 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd})
vb5 b5 0 pwl(0 0 {2*tc} 0 {2*tc+tr} {vdd})
rb0 b0 tap0 1k
rb1 b1 tap1 1k
rb2 b2 tap2 1k
rb3 b3 tap3 1k
rb4 b4 tap4 1k
rb5 b5 tap5 1k

.tran 0.2n 3.6u

.control
set num_threads=1
save v(vtap) v(tap0) v(vdd)
run
meas tran v0 find v(vtap) at=590n
meas tran v1 find v(vtap) at=1190n
meas tran v32 find v(vtap) at=1790n
meas tran v63 find v(vtap) at=2390n
meas tran vfinal find v(vtap) at=3590n
meas tran vhalf find v(vdd) at=10n
let vhalf = vhalf / 2
meas tran tmove when v(tap0)=$&vhalf rise=last
let step = (v63 - v0) / 63
let band = 0.05 * step
let error = abs(v(vtap) - vfinal)
meas tran tlast when error=$&band fall=last
let vtap0_mv = v0 * 1e3
let vtap1_mv = v1 * 1e3
let vtap32_mv = v32 * 1e3
let vtap63_mv = v63 * 1e3
let step_mv = step * 1e3
let inl32_step = (v32 - v0) / step - 32
let settle_ns = (tlast - tmove) * 1e9
print vtap0_mv vtap1_mv vtap32_mv vtap63_mv step_mv inl32_step settle_ns
.endc

.end
