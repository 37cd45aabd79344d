# phonoramp

Phonoramp is a self-calibrating transmit-delay channel for the plane-wave transmit ASIC of a handheld ultrasound probe, in IHP SG13G2. A LAUNCH edge releases a ramp on a MIM capacitor, charged by an 8-bit trim DAC, and a comparator fires when the ramp crosses a tap of an rppd resistor string chosen by the 6-bit CODE. The string carries a mirror of the same reference current, so the delay depends on R·C and a mirror ratio only. At each wake-up a successive-approximation search on the trim code places the code-50 crossing on clock edge K (10 to 20) after launch.

```
IREF -> bias -> trim_dac -> ramp --+--> comparator -> AND(release) -> level_shifter -> OUT -> pulser_input
            \-> string_dac (tap) ---+                                     \-> fire -> sampler -> controller
CLK, ENABLE, K, CODE, LAUNCH -> phonoramp_ctrl (SystemVerilog) -> trim, tap, launch latch, out_en, READY
```

## Results

All figures are from the schematic. They come from one whole CI run of `.ci/run` on a clean clone on this machine (8 cores, 47 minutes of wall time), in which `signoff run signoff/phonoramp.toml` ran every bench at every corner with the controller co-simulated through d_cosim and Verilator. The corners are typical (tt, 1.2 V, 27 C, vddhv 3.3 V), slow (ss, 1.08 V, 0 C, 3.0 V, passives wcs) and fast (ff, 1.32 V, 85 C, 3.6 V, passives bcs).

| figure | bench | typical | slow | fast | limit |
|---|---|---|---|---|---|
| calibration time, K = 10 | channel_k10 | 3.03 us | 3.03 us | 3.03 us | 5 us |
| calibration time, K = 20 | channel_k20 | 3.83 us | 3.83 us | 3.83 us | 5 us |
| code-50 delay error, K = 10 | channel_k10 | +0.26 % | +0.06 % | +0.45 % | ±2 % |
| code-50 delay error, K = 20 | channel_k20 | +0.35 % | +0.13 % | +0.25 % | ±2 % |
| final trim code, K = 10 | channel_k10 | 149 | 193 | 109 | 10 or more from 0 and 255 |
| final trim code, K = 20 | channel_k20 | 32 | 53 | 13 | 10 or more from 0 and 255 |
| code-0 delay | channel_k10 | 6.42 ns | 7.26 ns | 6.01 ns | 8 ns |
| INL at code 1 | channel_k10 | -0.020 LSB | -0.011 LSB | -0.025 LSB | ±0.5 LSB |
| INL at code 32 | channel_k10 | -0.022 LSB | +0.117 LSB | -0.265 LSB | ±0.5 LSB |
| OUT swing, every launch | channel_k10 | 101.8 % | 102.0 % | 101.5 % | 90 % of vddhv |
| OUT pulse width, six launches | channel_k10 | 44.5 to 50.7 ns | 44.4 to 51.7 ns | 44.6 to 50.8 ns | 40 to 50 ns, missed |
| OUT while vddhv ramps with vdd absent | channel_k10 | 12.2 % | 15.0 % | 9.1 % | 10 % of vddhv, missed |
| smallest step over 64 codes | sweep, 8 parts | 0.98 LSB | | | 0 LSB or more |
| sigma of delay(32) - delay(0), 20 samples | mismatch | 0.45 ns | | | 1.0 ns |
| trim code with vddhv absent at ENABLE | hv_absent | 0, TRIM_LIMIT high, READY low | same | same | a limit, READY low |
| power-down current | sleep | | | 2.43 uA | 2 uA, missed |
| comparator latency at code 0 | comparator_cm | 2.67 ns | 2.95 ns | 2.61 ns | 2.5 ns budget, missed |
| rms jitter at code 63, .noise estimate | jitter | 138 ps | 123 ps | 165 ps | 50 ps, stretch, missed |

The `active` bench, with the controller as its synthesised netlist of kit cells at transistor level, is stopped at its 30-minute limit in CI. Run outside CI by ngspice on the deck that `signoff sim` wrote for it, it took 6,697 s and gave 0.256 mA at typical (limit 0.35 mA), with trim 149 and a code-0 delay of 6.41 ns, as the co-simulated channel gives. The analog-path benches (`mismatch`, `sweep`) search the trim code in the deck by the controller's rule and also reach trim 149 at typical. Every open item is in `signoff/pending`.

### Bench times

Seconds of wall time for each ngspice run in the same CI run, eight runs side by side.

| bench | runs | longest run | all runs |
|---|---|---|---|
| channel_k10 | 3 corners | 942 s | 2,696 s |
| channel_k20 | 3 corners | 1,179 s | 3,342 s |
| hv_absent | 3 corners | 495 s | 1,399 s |
| active | typical | stopped at 1,800 s | 1,800 s |
| mismatch | 20 samples at typical | 136 s | 2,528 s |
| sweep | 8 parts at typical | 284 s | 2,046 s |
| sleep | fast | 273 s | 273 s |
| jitter | 3 corners | 150 s | 356 s |
| comparator_cm | 3 corners | 52 s | 143 s |
| trim_dac_dc | 3 corners | 61 s | 158 s |

The whole CI run took 2,817 s. `active` starts once the channel runs have finished, about 17 minutes in, and its 30-minute limit sets the end of the run.

## Set-up

```
make channel    # builds the cells, the controller library, the synthesised controller and the drawn trim DAC, and runs channel_k10 at typical
make test       # unit tests, the controller bench and signoff run on every configuration in signoff/
```

`make crossings` (outside CI) runs the block benches at the corners that cross the sign-off set and the channel with IREF at 8 and 12 uA and with `xtrtol=7`, and writes `doc/crossings.rst`.

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice with XSPICE, Verilator, Icarus Verilog, Yosys, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the remaining packages, calls `make test` and prints `signoff/pending`.
