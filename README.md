# phonoramp

Phonoramp is a self-calibrating transmit-delay channel for the plane-wave transmit ASIC of a handheld ultrasound probe, in IHP SG13G2. A LAUNCH edge releases a ramp on a MIM capacitor, charged by an 8-bit trim DAC, and a comparator fires when the ramp crosses a tap of an rppd resistor string chosen by the 6-bit CODE. The string carries a mirror of the same reference current, so the delay depends on R·C and a mirror ratio only. At each wake-up a successive-approximation search on the trim code places the code-50 crossing on clock edge K (10 to 20) after launch.

```
IREF -> bias -> trim_dac -> ramp --+--> comparator -> AND(release) -> level_shifter -> OUT -> pulser_input
            \-> string_dac (tap) ---+                                     \-> fire -> sampler -> controller
CLK, ENABLE, K, CODE, LAUNCH -> phonoramp_ctrl (SystemVerilog) -> trim, tap, launch latch, out_en, READY
```

## Results

All figures are from the schematic. The channel figures come from `signoff sim signoff/phonoramp.toml BENCH --corner typical` on this machine, with the controller co-simulated through d_cosim and Verilator. The slow and fast columns and the bench times come from the last whole CI run, listed below.

| figure | bench | typical | limit |
|---|---|---|---|
| calibration time, K = 10 and 20 | channel_k10, channel_k20 | 3.03 us, 3.83 us | 5 us |
| code-50 delay error, K = 10 and 20 | channel_k10, channel_k20 | +0.27 %, +0.34 % | ±2 % |
| final trim code, K = 10 and 20 | channel_k10, channel_k20 | 149, 32 | 10 or more from 0 and 255 |
| code-0 delay | channel_k10 | 6.41 ns | 8 ns |
| INL at codes 1 and 32 | channel_k10 | -0.016, -0.020 LSB | ±0.5 LSB |
| smallest step over 64 codes, part 3 | sweep | 1.00 LSB | 0 LSB or more |
| OUT swing | channel_k10 | 101.8 % of vddhv | 90 % |
| OUT pulse width, five launches | channel_k10 | 43.5 to 51.7 ns | 40 to 50 ns, missed |
| sigma of delay(32) - delay(0), 2 samples | mismatch | 0.52 ns | 1.0 ns |
| power-down current, fast | sleep | 2.43 uA | 2 uA, missed |
| rms jitter at code 63, .noise estimate | jitter | 138 ps | 50 ps, stretch, missed |

The analog-path benches (`mismatch`, `sweep`) search the trim code in the deck by the controller's rule and reach trim 149 at typical, as the whole channel does. The `active` bench, with the controller as its synthesised netlist of kit cells, runs at about 1,700 s of CPU per simulated microsecond and cannot finish inside its 30-minute limit in CI. Every open item is in `signoff/pending`.

## Set-up

```
make channel    # builds the cells, the controller library and the synthesised controller, and runs channel_k10 at typical
make test       # unit tests, the controller bench and signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice with XSPICE, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the remaining packages, calls `make test` and prints `signoff/pending`.
