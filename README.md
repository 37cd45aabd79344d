# phonoramp

Phonoramp is a self-calibrating transmit-delay channel for the plane-wave transmit ASIC of a handheld ultrasound probe, in IHP SG13G2. A LAUNCH edge releases a ramp on a MIM capacitor, charged by an 8-bit trim DAC, and a comparator fires when the ramp crosses a tap of an rppd resistor string chosen by the 6-bit CODE. The string carries a mirror of the same reference current, so the delay depends on R·C and a mirror ratio only. At each wake-up a successive-approximation search on the trim code places the code-50 crossing on clock edge K (10 to 20) after launch.

```
IREF -> bias -> trim_dac -> ramp --+--> comparator -> AND(release) -> level_shifter -> OUT -> pulser_input
            \-> string_dac (tap) ---+                                     \-> fire -> sampler -> controller
CLK, ENABLE, K, CODE, LAUNCH -> phonoramp_ctrl (SystemVerilog) -> trim, tap, launch latch, out_en, READY
```

The datasheet, with pins, the calibration sequence, electrical characteristics, the model's linearity, jitter and steering figures, is `doc/datasheet.rst`.

## Results

The figures below come from one whole CI run of `.ci/run` on a clean clone of commit e27355c on this machine, with an empty HOME, on all eight of its cores. It exited 0 after 58.1 minutes. `signoff run signoff/phonoramp.toml` ran every bench at every corner with the controller co-simulated through d_cosim and Verilator and ended SIGNOFF OPEN: 51 of its 53 rows were met, the two rows that compare with the whole `active` run (`active_full_run_current`, `active_split_agreement`) had no figure and are open in `signoff/pending`, and all three planted faults were caught. `signoff run signoff/trim_dac.toml` ended SIGNOFF PASS. Every figure in the table is the same, to the digits shown, as in the earlier whole CI run of commit 48fe31a, except the comparator's latency at typical (1.96 ns here, 1.97 ns in the table of that run) and `active`, which that run stopped at its time limit. Every cell is simulated from its schematic except the trim DAC, which the channel benches simulate as its drawn layout's extraction with each bit's units merged by Magic (`build/layout/trim_dac_merged.spice`); `signoff/trim_dac.toml` simulates the unmerged extraction. The corners are typical (tt, 1.2 V, 27 C, vddhv 3.3 V), slow (ss, 1.08 V, 0 C, 3.0 V, passives wcs) and fast (ff, 1.32 V, 85 C, 3.6 V, passives bcs). The channel decks (`channel_k10`, `channel_k20`, `hv_absent`) run at ngspice's default trtol of 7 (`set xtrtol=7`) with the time step capped at 0.2 ns, and `channel_k10` and `hv_absent` at `reltol=5e-4`; the trtol-1 runs of `channel_k10` in `doc/crossings.rst` end on the same trim codes with delays 0.004 to 0.05 ns longer (`doc/design_notes.rst`).

| figure | bench | typical | slow | fast | limit |
|---|---|---|---|---|---|
| calibration time, K = 10 | channel_k10 | 3.03 us | 3.03 us | 3.03 us | 5 us |
| calibration time, K = 20 | channel_k20 | 3.83 us | 3.83 us | 3.83 us | 5 us |
| code-50 delay error, K = 10 | channel_k10 | +0.12 % | +0.20 % | +0.28 % | ±2 % |
| code-50 delay error, K = 20 | channel_k20 | +0.30 % | +0.44 % | +0.28 % | ±2 % |
| final trim code, K = 10 | channel_k10 | 186 | 234 | 140 | 10 or more from 0 and 255 |
| final trim code, K = 20 | channel_k20 | 46 | 70 | 23 | 10 or more from 0 and 255 |
| code-0 delay | channel_k10 | 5.82 ns | 6.60 ns | 5.33 ns | 8 ns |
| INL at code 1 | channel_k10 | +0.011 LSB | +0.065 LSB | -0.002 LSB | ±0.5 LSB |
| INL at code 32 | channel_k10 | +0.071 LSB | +0.161 LSB | -0.135 LSB | ±0.5 LSB |
| OUT swing, every launch | channel_k10 | 100.9 % | 101.0 % | 100.9 % | 90 % of vddhv |
| OUT pulse width, six launches | channel_k10 | 45.4 to 47.1 ns | 45.5 to 48.0 ns | 44.6 to 46.6 ns | 40 to 50 ns |
| OUT while vddhv ramps in 100 ns with vdd absent | channel_k10 | 5.5 % | 6.4 % | 4.5 % | 10 % of vddhv |
| smallest step over 64 codes | sweep, 8 parts at typical | 0.99 LSB | | | 0 LSB or more |
| sigma of delay(32) - delay(0), 20 samples | mismatch, typical | 0.48 ns | | | 1.0 ns |
| trim margin over 20 mismatch samples | mismatch, typical | 55 to 79 codes | | | 10 codes |
| trim code with vddhv absent at ENABLE | hv_absent | 0, TRIM_LIMIT high, READY low | same | same | a limit, READY low |
| OUT at rest, code 0, comparator offset forced to -8 mV | offset | | | 0.000002 % | 10 % of vddhv |
| power-down current | sleep | | | 0.99 uA | 2 uA |
| core current, calibrating and launching | active | 0.253 mA | | | 0.35 mA |
| DAC current at the end of the wake | trim_dac_dc | +0.009 % | 0.000 % | +0.036 % | ±0.1 % |
| comparator latency at code 0 | comparator_cm | 1.96 ns | 2.11 ns | 1.86 ns | 2.5 ns budget |
| rms jitter at code 63, .noise estimate | jitter | 135 ps | 121 ps | 160 ps | 50 ps, stretch, missed |
| largest INL over 64 codes, K = 10 | model | 0.006 LSB | 0.001 LSB | 0.064 LSB | 1 LSB |
| largest DNL over 64 codes, K = 10 | model | 0.003 LSB | 0.001 LSB | 0.006 LSB | |
| delay(63) - delay(0), model against transistors | model | +0.06 % | -0.04 % | -0.04 % | ±2 % |
| delay(63) - delay(0), transistors | model | 118.81 ns | 117.89 ns | 119.88 ns | |
| steering-angle error, 16 elements, 0 to 2.33° | model | 0.021° | 0.021° | 0.022° | |
| largest DAC step, trim 10 to 245, 20 seeds | dac_steps (unmerged extraction) | 1.08 % | 1.10 % (slow and fast together) | | 1.5 % |

All figures in the table are from the schematics with the merged DAC extraction, except `dac_steps`, which is the unmerged extraction. `dac_settle_mismatch` holds the DAC current within 0.0013 % on all 20 seeds at slow. The core's supply current while calibrating and launching (`active`, limit 0.35 mA at typical) is 0.2526 mA at typical: 0.1617 mA from the channel with the controller co-simulated and loaded by the routed controller's clock pin, and 0.0910 mA from the routed controller at transistor level in one window for each phase of its trace (reset 2 cycles, wake 140, trials 128, hold 33, launch 7, idle 13). The whole window with the routed controller at transistor level (`make active-full`, about 3.7 hours of CPU) has no finished run yet, so the two rows that compare with it are open. The corner crossings of `make crossings` are in `doc/crossings.rst`. Every open item is in `signoff/pending`.

The `model` bench fits the Python model under `model/` from block simulations at each corner (the trim DAC's bit currents, the string's taps, the comparator's trip points and latency against slope, LAUNCH to the ramp's release, the output stage and `.noise`), runs the wake-up search on it, and runs the analog path once on transistors with the search in the deck to compare delay(63) - delay(0). Its own jitter estimate reads 137, 122 and 163 ps, each contribution named in `doc/datasheet.rst`. Under mismatch (`make model-mismatch`, outside CI, on the model and mismatch runs of an earlier whole CI run, whose transistor sigma of 0.477 ns is the same as this run's) 1000 model channels give a sigma of delay(32) - delay(0) of 0.35 ns at typical against the transistors' 0.48 ns (`doc/model_mismatch.txt`).

### Controller flow

`make flow` (`flow/run_flow.py`) takes the synthesised controller through the kit's stock OpenROAD flow and times the routed block at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each with a 5 % derate. Each register group has its own clock gate, and the clock tree is built from `sg13g2_buf_1` and `sg13g2_buf_2`. In the same CI run: worst setup slack 2.921 ns (slow), worst hold slack 0.109 ns (fast), no routing violation; 332 cells in a die of 19,826 um². `make routed` writes the routed netlist as SPICE with each net's capacitance from the flow's SPEF, which `active` simulates.

### Drawn trim DAC

The trim DAC is drawn by `layout/trim_dac.tcl` in Magic: 352 units (97 always on, bits of 1 to 128) placed common-centroid in 8 rows of 44 with a ring of dummy units, and the steering switches and bit inverters in a row below. It is 17,970 um². `signoff run signoff/trim_dac.toml` ended SIGNOFF PASS in the whole CI run above (DRC clean, LVS matched, and the row above on the unmerged extraction).

![trim DAC layout](doc/trim_dac_layout.png)

### Bench times

Seconds of wall time for each run of `signoff/phonoramp.toml` in the whole CI run above, up to eight runs side by side on eight cores, read from the start and end times of each run's folder.

| bench | runs | longest run | all runs |
|---|---|---|---|
| channel_k10 | 3 corners | 1,401 s | 4,046 s |
| mismatch | 20 samples at typical | 195 s | 3,212 s |
| sweep | 8 parts at typical | 367 s | 2,613 s |
| channel_k20 | 3 corners | 893 s | 2,565 s |
| active | typical | 1,102 s | 1,102 s |
| jitter | 3 corners | 333 s | 956 s |
| hv_absent | slow | 808 s | 808 s |
| model | 3 corners | 273 s | 792 s |
| sleep | fast | 411 s | 411 s |
| flow | once | 337 s | 337 s |
| trim_dac_dc | 3 corners and 20 samples at slow | 11 s | 206 s |
| offset | fast | 145 s | 145 s |
| comparator_cm | 3 corners | 32 s | 80 s |
| logic | once | under 1 s | under 1 s |

These runs add up to 17,273 s. The three planted faults took 481 s more of wall time (the string fault reruns `model` at three corners), and `signoff/trim_dac.toml` 1,148 s for its 60 `dac_steps` runs (longest 29 s) and 13 s for DRC, LVS, extraction and its fault: 18,915 s in all. That is about twice the 9,000 s that a machine of two cores can hold within CI's 120 minutes, and the three `channel_k10` runs (1,309 to 1,401 s) are longer than the 1,200 s that a single run may take. The whole CI has not been run on two cores at this commit; a run of commit 48fe31a under `taskset -c 0,1` had spent 126 minutes with about a fifth of its runs left, against 100 minutes for the whole. The settings tried on the channel and path decks, and why none of them is taken, are in `doc/design_notes.rst` (Simulation). The time of the whole CI stays open in `signoff/pending`.

## Set-up

```
make channel    # builds the cells, the controller library, the synthesised controller and the drawn trim DAC, and runs channel_k10 at typical
make test       # unit tests, the controller bench and signoff run on every configuration in signoff/
```

Python runs in a virtual environment, `build/venv`, made by `make python` from Debian's `/usr/bin/python3` with its system packages (NumPy and pytest from `python3-numpy` and `python3-pytest`), so `make` needs no `pip install` where Debian's Python refuses one. `.ci/run` installs `make`, `g++`, `python3`, `python3-venv`, `python3-numpy` and `python3-pytest` with apt, then calls `make test`. It passes with an empty HOME.

`make model-mismatch` (outside CI) runs the model bench at each corner and 1000 model channels a corner under mismatch, against the transistor samples of the last whole sign-off run, and writes `doc/model_mismatch.txt`. `make datasheet-plots` draws the datasheet's plots from the last whole sign-off run; it needs matplotlib (`build/venv/bin/python3 -m pip install matplotlib`, or Debian's `python3-matplotlib`).

`make crossings` (outside CI) runs the block benches at the corners that cross the sign-off set, and the channel with IREF at 8 and 12 uA and at every corner at trtol 1 (`-D xtrtol=1`), and writes `doc/crossings.rst`.

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice with XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the remaining packages, calls `make test` and prints `signoff/pending`.
