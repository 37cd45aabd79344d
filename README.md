# phonoramp

Phonoramp is a self-calibrating transmit-delay channel for the plane-wave transmit ASIC of a handheld ultrasound probe, in IHP SG13G2. A LAUNCH edge releases a ramp on a MIM capacitor, charged by an 8-bit trim DAC, and a comparator fires when the ramp crosses a tap of an rppd resistor string chosen by the 6-bit CODE. The string carries a mirror of the same reference current, so the delay depends on R·C and a mirror ratio only. At each wake-up a successive-approximation search on the trim code places the code-50 crossing on clock edge K (10 to 20) after launch.

```
IREF -> bias -> trim_dac -> ramp --+--> comparator -> AND(release) -> level_shifter -> OUT -> pulser_input
            \-> string_dac (tap) ---+                                     \-> fire -> sampler -> controller
CLK, ENABLE, K, CODE, LAUNCH -> phonoramp_ctrl (SystemVerilog) -> trim, tap, launch latch, out_en, READY
```

## Results

All figures are from the schematic, run `signoff sim signoff/phonoramp.toml BENCH --corner typical` on this machine, with the controller co-simulated through d_cosim and Verilator.

| figure | K = 10 | K = 20 | limit |
|---|---|---|---|
| calibration time | 2.63 us | 3.43 us | 5 us |
| code-50 delay error | +0.27 % | +0.35 % | ±2 % |
| code-0 delay | 6.40 ns | | 8 ns |
| INL at codes 1 and 32 | -0.016, -0.019 LSB | | ±0.5 LSB |
| OUT swing | 101.8 % of vddhv | | 90 % |
| OUT pulse width | 43.6 ns | | 40 to 50 ns |
| sigma of delay(32) - delay(0), 2 samples | 0.27 ns | | 1.0 ns |
| power-down current, fast (synthesised controller) | 2.32 uA | | 2 uA, missed |

The K = 10 figures come from a run with a 100-cycle wake wait. The wait is now 140 cycles, and the channel benches have not been rerun since. The channel_k10 run took 771 s of CPU for 5.2 us of transient. Slow and fast corners, the 64-code sweep, the `active` bench and the whole CI have not been run yet, so no CI wall time is recorded. Every open item is in `signoff/pending`.

## Set-up

```
make channel    # builds the cells, the controller library and the synthesised controller, and runs channel_k10 at typical
make test       # unit tests, the controller bench and signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice with XSPICE, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the remaining packages and calls `make test`.
