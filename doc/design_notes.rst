Design notes
============

Each entry is a failure met while designing the channel, with its cause and the
fix that was taken. Figures are from the schematic at the corner named.

Bias and trim DAC
-----------------

**Cascode line at 0.07 V.** The diode that sets ``pcas`` (0.5u/4u at 5 uA) ran
in strong inversion and left the DAC units no drain voltage. It is now 2u/1u,
which gives each unit about 0.3 V at every corner.

**Slow DAC gate line.** About 600 long-channel unit gates hang on ``pdac``, and
a plain diode settled it with a 215 ns tail. A replica loop drives the line
during ``pre``, and the DAC diode was raised to 432 units at 10 uA (a 140 ns
tail).

**Replica follower unable to slew.** The follower's gate started at vdd and a
1.25 uA sink had to discharge it through the compensation capacitor. The node is
now held at vss in power-down, so the follower pulls ``pdac`` down as soon as
``pre`` rises.

**Cascode line kicked by the gate-line swing.** ``pcas`` moved 0.5 V through the
cascodes' capacitance while ``pdac`` slewed, which stopped the replica. A diode
eight times stronger is switched onto ``pcas`` during ``pre``.

**NMOS mirror outputs 15 % high.** Channel-length modulation at L = 2 um with
0.8 V on the outputs against 0.34 V on the diode. Every leg is now
self-cascoded with an 8u/1u device on top, and the error is 1.6 %.

**String current 7.5 uA at slow.** ``pstr`` fell to 0.18 V and put the NMOS feed
in triode. The string PMOS was widened to 8u and its degeneration cut from
20 kOhm to 15.6 kOhm.

**Replica loop unstable.** Broken at the follower's gate, the precharge loop
had 46 dB of gain with poles at 0.12, 4.3 and 30 MHz, and it limit-cycled at
3.3 MHz during ``pre``. At slow its follower gate sat at 58 mV and the loop was
railed. The loop, its follower and its compensation were removed. During
``pre`` a 40 uA sink (32 mirror fingers) is switched onto ``pdac`` beside the
10 uA diode feed, so the line slews five times faster and lands just below its
final level, and the DAC diode settles the rest with the line's own time
constant. A scan of that sink from 0 to 120 uA with ``pre`` kept at 200 ns, in
a deck of the bias cell and DAC run by ngspice outside signoff, gave
the least error 1.1 us after ``bias_en`` at 40 uA: 0.05 % typical, -0.07 % slow
and 0.03 % fast. ``trim_dac_dc`` reads 0.006, 0.003 and 0.016 % at the end of
the 140-cycle wake, and at most 0.003 % over 20 mismatch seeds at slow.

**Trim range off centre.** With 80 always-on units of 23.1 nA the search ended
at trim 13 at fast, K = 20, and at 193 at slow, K = 10. Cutting the always-on
units to 57 centred the range on the schematic (35 and 216 on the analog path),
but the step between adjacent codes at trim 10 was then one unit in 67, and the
drawn array's ``dac_step_max`` read 1.47 to 1.66 % over 20 seeds against
1.5 %. The unit was made smaller instead (the DAC diode has 494 units at 10 uA,
20.2 nA each) with 81 units always on, which centred the schematic at 25 and
232. The drawn cell's wiring (216 fF on ``iout``) then moved the slow, K = 10
search to 248. With 97 always-on units and the drawn cell (merged extraction),
the analog path's search (``signoff sim`` of the search alone) ends at 23 (fast, K = 20) and 234 (slow, K = 10), and ``dac_step_max``
reads at most 1.10 % over 20 seeds at every corner.

**Release step of -1.2 mV with a half-size dummy.** The dummy turns on one
inverter delay before the reset switch opens, so vss supplies part of its
charge. A dummy of 0.65 of the switch width leaves -0.04 to +0.33 mV over the
corners.

Trim DAC layout
---------------

**Bit wiring on the ramp.** The first routing ran every bit track across every
row of the unit array at minimum pitch, which put 478 fF on ``iout`` and 340 to
650 fF on each bit node. The bit nodes of bits switched off settle through a
weakly-on switch at nA and coupled into ``iout``, so ``trim_dac_dc`` read the
DAC current 0.17 % off at the end of the wake and a ramp slope 15 % low. The
bit and ``iout`` tracks now run only as far as their units, lowest in each row,
with ``iout`` kept apart, which leaves 216 fF on ``iout`` and at most 356 fF on
a bit node. ``trim_dac_dc`` then reads 0.008 % and a slope 6.8 % below the
schematic's.

Comparator
----------

**Latency 2.95 ns at slow.** At 1.08 V and 0 C the folding node sat at 0.12 V,
so the 2 um sinks ran near triode, lost about a third of the pair current and
loaded the node with their channel charge. The later stages' tails had under
0.1 V too. A narrower cascode-bias diode (0.17u/2u) lifts the folding node to
0.19 V, the pair's bulk on vdd keeps the pair saturated at -10 mV of common
mode at fast, and a current-mirror output stage replaces the third stage.
``comparator_cm`` reads 1.97, 2.11 and 1.86 ns at typical, slow and fast.

**Second stage without a tail.** Its current followed the saturated first
stage, so it drew 31 to 41 uA more while the ramp was held far below the tap.
The second stage keeps its 10 uA tail.

**Trip point on a gate threshold.** The mirror node's balance level moves with
the PMOS threshold, which left -0.54 mV of systematic offset at slow and
+0.45 mV at fast. A replica of the pull-up against the sum of both branch
currents now detects the balance, and the offset stays within 0.08 mV.

Controller
----------

**Outputs unknown at power-up in Icarus.** With ENABLE declared low from time
zero no negative edge reached the asynchronous resets, and 18 output bits stayed
unknown. ENABLE now comes up from unknown to low, as a pin does at power-up,
and the ``logic`` bench counts unknown outputs after every power-down.

**Power-down clock.** The kit's latch-based clock gate toggles its internal
clock inverters whatever its enable, so it draws switching current from vdd
through the whole power-down. CLK is gated at the root by a plain AND gate with ENABLE.

**Search decision raced the sampler.** The search read ``fire_q`` on the same
clock edge at which the sampler flip-flop could change it, and a late gated
clock let the controller take the new sample. ``fire_q`` is now re-timed by a
flop on the falling edge of the controller's ungated clock, and both the search
and the pulse counter read that flop, which leaves 5 ns of margin on each side.
The ``logic`` bench runs one calibration and one launch with a sampler whose
output changes at the clock edge itself. The previous RTL fails that case (trim
129 against 151), the current RTL passes it.

**OUT pulse up to 51.7 ns.** The four-cycle pulse was counted from the first
rising clock edge that sampled fire, so its width carried up to one clock period
of sampling delay, and ``channel_k10`` measured 43.5 to 51.7 ns over its
launches against the 40 to 50 ns window. Fire is now also sampled on the falling
clock edge, and the pulse ends on the eighth edge of either polarity after the
first sample that saw fire, which puts fire 40 to 45 ns ahead of the ending
edge. ``channel_k10`` measured 44.6 to 46.8 ns at typical and 44.6 to 47.7 ns
at slow before the comparator, shifter and DAC changes of this version.

**Power-down current 2.43 uA at fast.** Leakage of the synthesised controller
was 1.6 uA of it, and in power-down the controller's reset put tap 50 on the
bus, which left three tap lines at a collapsed rail on the string decoder's
always-on inverters. The controller now sits behind a 100u/0.2u PMOS header
that ENABLE turns on, its 21 outputs pass through AND clamps on vdd that the
always-on reset synchroniser holds low, and the tap bus resets to 0. ``sleep``
reads 0.98 uA, with the controller's rail at 17 mV and every boundary net at
5 uV.

**LAUNCH lost in the first period after READY.** READY rose on the edge at
which the search entered DONE, but the launch machine set ``arm_held`` one edge
later, so a LAUNCH in that period left the launch flip-flop in reset and gave no
OUT. The extended logic bench found it (``LAUNCH 2 ns after READY rises is
taken``). The launch machine now leaves OFF on the same edge as the search enters
DONE, so the arm rises with READY and READY's own timing is unchanged.

**Co-simulated controller never reset behind its clock gates.** With a gate on
each register group, the Verilator model, which starts with ``rst_n`` already
low and never sees it fall, ran its reset branch only on clock edges, and the
gates let none through. ``bit_index`` started at 0 and the search went to the
hold after one trial with trim 128. Every gate's enable now includes ``!rst_n``,
so the synchroniser's edges reach every group while the reset is held. The
case was shown by an Icarus and Verilator harness of the co-simulation wrapper
run outside signoff.

**Clock tree of large buffers.** The flow's clock tree synthesis built each
gated group's tree from ``sg13g2_buf_4`` and ``sg13g2_buf_8`` to drive 3 to 23
sinks, about 36 fJ per cycle each by the typical Liberty. The tree is now built
from ``sg13g2_buf_1`` and ``sg13g2_buf_2`` (``CTS_BUF_LIST``). By OpenROAD's
``report_power`` at the typical Liberty with the flow's SPEF and switching
activity from an Icarus run of the routed netlist, the wake draws 130 uA in
place of 146 uA, and timing is still met.

Supplies
--------

**OUT rises with vddhv while vdd is absent.** Below about 1.1 V of vddhv no
device of the output stage conducts. The pulser's input gate couples OUT to
vddhv, the driver's gate is left behind at vss, and OUT followed vddhv through
the coupling and the driver's subthreshold leakage. ``channel_k10`` measured a
peak of 12.2 % of vddhv at typical, 15.0 % at slow and 9.1 % at fast on its
100 ns ramp, against the 10 % row, and a 10 us ramp still gave 0.35 V at slow.
A 50 fF MIM from ``drive_bar`` to vddhv now carries the driver's gate up with
vddhv, so the driver PMOS stays off, and a 50 fF MIM on OUT lowers the coupling
ratio. In a deck of the shifter and pulser alone, run by ngspice outside
signoff on the schematics, OUT reaches 5.5 % typical, 5.9 % slow and
4.9 % fast on a 100 ns ramp, and 4.0, 4.6 and 3.0 % on a 10 us ramp. The
shifter's delay grows by 0.13 to 0.15 ns. The MIMs keep OUT low on a 100 ns
ramp, not on a 10 ns one: a 10 ns vddhv ramp with vdd absent, run on the
channel outside signoff, still drives OUT high at fast, by the same coupling.

**Search ends at trim 0 with vddhv absent.** With vddhv at 0 the shifter's
``level_bar`` sits near 0.24 V, the return inverter on vdd holds fire high
before every launch, and every trial clears its bit. The search ends at 0
rather than at 255 as the plan expected. TRIM_LIMIT rises and READY stays low at
every corner (``hv_absent``), which is the behaviour required.

Simulation
----------

**Crossings early at the default trtol.** On the analog path, the code-50
crossing came 0.4 ns early with 1 ns steps at ngspice's default ``trtol`` of 7,
against runs with 0.1 ns steps. With ``trtol=1`` it agrees with the fine-step
run within 0.02 ns, so the path decks set it. The channel decks, whose XSPICE
bridges would lower ``trtol`` to 1 for the whole circuit, now keep 7
(``set xtrtol=7``) with the step capped at 0.2 ns; see the next two entries for
what that costs in accuracy.

**A sampler flip-flop flipped with its input steady.** In a ``channel_k10``
run at typical with ``xtrtol=7`` and no step cap (the deck of ``make
crossings`` rerun by ngspice outside signoff, with the rise-edge sampler's
nodes saved), the rise-edge sampler's output rose at 5284.2 ns, 4 ns after
its clock edge and 0.8 ns before fire_raw rose. In one 0.53 ns step across the
comparator's edge the master latch's storage node fell from 1.2 to 0.12 V with
D low and both transmission gates off: at a step far longer than the latch's
regeneration time the discretised latch has two solutions, and Newton settled
in the other. The re-timed fire was then high one period early, the code-50
pulse ended one period early (37.4 ns against the 40 ns row), and the search
of the same run ended on trim 185. The same deck with the step capped at
0.2 ns gave 42.2 ns and trim 186, the code of the ``trtol=1`` runs. Every
channel deck now caps the step at 0.2 ns.

**Channel runs too slow for CI.** At ``trtol=1`` and ``reltol=5e-4`` the
channel took 2,040 to 2,121 s per run against its 40-minute limit, and the
whole CI 61.4 minutes. On the first 2.4 us of ``channel_k10`` at typical
(ngspice outside signoff, one thread), ``xtrtol=7`` with the 0.2 ns cap took
58,000 Newton iterations (41,000 without the cap) where the CI setting took
87,000. In the last whole CI run (35.0 minutes) the channel runs took at most
1,073 s, with ``channel_k10`` and ``hv_absent`` still at ``reltol=5e-4`` (see
'Timestep too small with the drawn DAC'), and every search ended on the trim code of the previous CI run at
``trtol=1`` (186, 234, 140 at K = 10; 46, 70, 23 at K = 20). Against that run
the delays at codes 0 and 50 moved by -0.05 to +0.005 ns at K = 10 and by
-0.17 to -0.07 ns at K = 20, where the default ``reltol`` is kept; at typical
``inl1_lsb`` moved from -0.002 to +0.011 LSB. ``make crossings`` runs
``channel_k10`` at ``trtol=1`` at every corner of this version: it ends on the
same trim codes, its delays are 0.004 to 0.05 ns longer than the CI run's, and
its INL differs by at most 0.014 LSB (``doc/crossings.rst``).

**Sine clock.** A sine source squared by a kit buffer avoids the pulse source's
breakpoints, but the channel run stopped on 'timestep too small' 110 ns after
ENABLE, and with ``reltol=1e-4`` it ran 2.5 times slower than the pulse clock.
The pulse clock stays.

**Where a channel run spends its time.** With ``.option acct`` on the first
1.225 us of ``channel_k10`` at typical (the supply order and 300 ns after
ENABLE, ngspice outside signoff, one thread), the 0.2 ns cap gave 9,374 time
points and 26,729 Newton iterations in 182 s, of which the matrix load took
85 %. Without the cap the same window took 4,836 points, 16,494 iterations and
120 s. The cap sets a floor of 50 points per clock period, and each of the
pulse clock's edges is a breakpoint after which ngspice cuts the next step to a
tenth, so the edges add about 26 points per period.

**Smooth clock and a step limit only while the comparator can switch.** Two
ways to keep the 0.2 ns cap away from the phases where no sampler can see a
comparator edge were tried on ``channel_k10`` at typical, and neither is kept.
A clock of ``vdd/2·(1 + tanh(A·sin(2π·100 MHz·t)))`` has no breakpoints and
took 1,930 points on the window above without the cap, but the whole run
stopped on 'timestep too small' at 0.950 us, and at 1.010 us with a limiter. The
pulse clock with no global cap and an XSPICE source that sets a breakpoint
every 0.2 ns while ``release`` or ``fire_raw`` is above 0.1 V (temporary
breakpoints do not cut the step to a tenth) stopped on 'timestep too small' at
3.288 us, and was no faster up to there (745 s). The channel decks keep the
pulse clock and the 0.2 ns cap.

**Coarser settings for the channel decks.** Three settings were run on
``channel_k10`` at slow against the unchanged deck, each ngspice run outside
signoff on the deck that signoff wrote, four runs side by side on cores that
nothing else used. The unchanged deck took 1,446 s, ended on trim 234 and read
a code-0 delay of 6.596 ns, a code-50 error of +0.196 %, and INL of +0.065 and
+0.161 LSB at codes 1 and 32. A 0.3 ns step cap took 1,292 s (6.628 ns,
+0.219 %, +0.047 and +0.154 LSB), ``method=trap`` 1,291 s (6.670 ns, +0.295 %,
+0.036 and +0.150 LSB) and ``reltol=1e-3`` 1,271 s (6.637 ns, +0.172 %, +0.033
and +0.168 LSB). Every run ended on the same trim code, but each saves only 11
to 12 % while moving the code-0 delay by 0.03 to 0.07 ns, more than the 0.02 ns
that the path decks are held to. None is taken.

**Synthesised controller at transistor level.** The controller synthesised onto
kit cells adds about 2,400 transistors to the channel's 700. It stops on
'timestep too small' at the default ``reltol`` and needs ``reltol=1e-4``, and
then runs at about 1,700 s of CPU per simulated microsecond (0.6 us of the wake
in 1,040 s at typical). The ``active`` bench needs 3.3 us, about 95 minutes,
which does not fit a CI run. The bench now splits the current: the channel with
the co-simulated controller, and the routed controller alone in one short window
for each phase of the controller's trace, whose charge per cycle is multiplied by
the phase's cycles. The whole window with the routed controller runs outside CI
(``make active-full``). With its clock tree, buffers and extracted wiring the
routed controller is slower still: at ``reltol=1e-4`` that run took about
4,000 s of CPU per simulated microsecond at typical (1.04 us in 70 minutes), and
its operating point, with the controller's header off, took several minutes of
gmin stepping.

**Preloaded controller windows did not reach an operating point.** With ``.ic``
on the storage nodes of every flip-flop and clock-gate latch, Newton failed on
the routed controller and gmin stepping ran for more than 100 s of CPU without
an end; source stepping (``gminsteps=0``) took about 120 s, against 60 s for
the window's transient. ``.nodeset`` in place of ``.ic`` converged in about
75 s but left up to six flip-flops and one clock-gate latch in the other state,
which the window's start check reported. The windows now skip the operating point
(``uic``) and set every node by ``.ic``: the storage nodes from the trace, and
every other node from a switch-level pass over the cells' transistors, driven by
the sources and the storage nodes. Each net of the controller must come out of
that pass as the trace has it, and the storage nodes are checked again just
before the first clock edge. In the wake window (scratch runs of the bench's
decks, schematic cells with the merged trim DAC extraction, typical) ``uic``
gave 0.799 pC per cycle against 0.798 pC from the operating point, in 70 s of
CPU against 183 s. The windows keep the default ``reltol``: the wake and launch
windows gave their charge per cycle within 0.43 and 0.14 % of the same windows
at ``reltol=1e-4``, which took 148 and 248 s of CPU against 70 and 102 s.

**Clock gate on the inverted clock unknown before the first edge.** The gate of
the falling-edge group runs on the inverted clock, so its latch is open only
while ``clk`` is high, and ``clk`` is held low from power-down until ENABLE. Its
latch has never been open when the reset window starts. The trace leaves it unknown and the reset window's preload
failed on it. The preload takes that latch as open at power-up, holding its
enable, and takes a flip-flop held in reset as storing 0 whatever its clock.

**Active bench stopped at its time limit in CI.** Alone, ``active`` took 794 and
1,131 s in two runs by ``signoff sim`` at typical. In the whole CI runs of the same
commit, one on six cores and one on two (``taskset``), the bench was stopped at
its 20-minute limit, so ``active_current`` had no figure. In the six-core run
its analog part, beside other benches and its own windows, took 1,066 s, and
the idle and launch windows, which need its end, were still running at the limit.
The limit is now 30 minutes, and in the whole CI run of commit e27355c, on
eight cores, the bench finished in 1,102 s. A run of the whole window takes
longer still: ``make active-full`` runs at about 4,000 s of CPU per simulated
microsecond, and its first run was cut off at 1.865 us, when the shell that had
started it closed.

Noise
-----

**Jitter at code 63 three times its stretch limit.** The ``jitter`` bench
estimated 138 ps rms at typical (123 ps slow, 165 ps fast) from .noise with the
first comparator, against 50 ps and against the plan's 57 ps. The ramp and
tap-filter kT/C agree with the plan (47 and 63 uV). The comparator's input
noise over the bandwidth of its first two stages was 239 uV, four times its
share, the trim DAC's current noise integrated over the ramp is 204 uV, and the
string source seen through the tap resistance is 142 uV. The faster comparator
brought its term to 222 uV, and the CI run reads 135, 121 and 160 ps. A quieter
comparator needs a narrower first stage or a larger pair current, and the DAC
and string sources need heavier degeneration. The row is a stretch goal, and
none of this is done yet.

**Whole-channel runs past their limit in CI.** With eight runs side by side the
channel ran at about 220 s of CPU per simulated microsecond rather than 160 s
alone, and ``channel_k10`` and ``channel_k20`` were stopped at 20 minutes at
slow and fast. The launch and power-up cases now run ahead of ``channel_k10``'s
codes in one wake, the K = 20 launches are 600 ns apart, and every run ends once
its last OUT pulse has fallen. Each launch still comes 300 ns after the previous
OUT pulse ends, which ``tap_settle_k10`` holds.

**Timestep too small on the analog path.** One mismatch sample and one sweep
part stopped in a bus buffer at ngspice's default ``reltol``. The path decks run
at ``reltol=1e-4``, which costs about 40 % more CPU, and the failing sample then
runs through. At ``reltol=5e-4``, the channel decks' setting, mismatch sample 10
at typical stopped on 'timestep too small' at ``xpath.xbuf_out_en.net1``, 85.3
ns into its code-32 launch. The other 19 samples ended on the same trim codes as
at ``1e-4``, with trial fire times up to 0.035 ns and delays up to 0.039 ns away
(``signoff sim`` of ``mismatch`` at typical, cells from their schematics and the
trim DAC as its merged extraction). The time at ``5e-4`` was not compared with
``1e-4`` under equal load. At ``reltol=2e-4`` all 20 samples ran through, and
the code-32 launches of samples 1 and 2 took 15 % fewer Newton iterations (2,688
and 2,738 against 3,144 and 3,172), but sample 14 ended on trim 193 against 194.
Its seventh trial fires 100.0096 ns after LAUNCH at ``1e-4`` and 100.0000 ns at
``2e-4``, so the bit that a fire past the 100 ns window keeps was cleared. Every
other sample kept its trim code, with trial fire times within 0.015 ns and
delays within 0.009 ns. The path decks stay at ``1e-4``, and the eight sweep
parts were not run at ``2e-4`` or ``5e-4``.

**Path decks ran past their last event.** A trial ran to 5 ns past its window
and every launch to 160 ns after LAUNCH, whatever its code. A trial now stops 1
ns past its window, which decides the bit the same way, and a launch 15 ns and
10 % past the nominal delay of its code. Delays must agree within 0.02 ns, and
trim codes and trial decisions exactly. Over the 20 mismatch samples at typical
every trim code and every trial's fire time is unchanged, and ``delay0_ns`` and
``span32_ns`` move by at most 0.0012 ns. The eight sweep parts end on trim 186,
with ``lsb_ns`` within 0.00001 ns and every step within 0.00006 LSB, and
``jitter`` at typical and ``offset`` at fast print the same figures to the
digits shown. The transistor path of ``model`` at typical ends on trim 186 with
``path_span_ns`` unchanged and ``path_delay0_ns`` 0.0006 ns shorter. Little time
is saved, because the tails that were cut are quiet. Run two side by side,
mismatch samples 1 and 2 took 127 and 119 s before and 129 and 124 s after, and
sweep part 3 took 249 s before and 242 s after. Run one after the other,
``jitter`` took 210 s before and 191 s after, and ``offset`` 101 and 98 s. Most
of a run goes to the ramp and its crossing, where the steps average about 0.17
ns at ``trtol=1`` and ``reltol=1e-4`` (586 accepted time points in the 104 ns of
a code-31 launch). A 2 ns step cap in place of the 1 ns one made three mismatch
samples slower, not faster. All of these runs are ``signoff sim`` on the
schematics with the merged DAC extraction.

**Wake of ``trim_dac_dc`` at 0.1 ns steps.** Both transients of
``trim_dac_dc`` ran with a 0.1 ns tstep and no step cap, so every step was at
most 0.1 ns over 3.6 us. The wake now runs with a 2 ns cap and the ramp release
with a 0.5 ns cap. A 10 ns cap left no time point inside the 10 ns averaging
windows, and ``avg`` then measured nothing. ``idac_settle_pct`` must agree within
0.005 % (absolute). It moved from 0.00947 to 0.00945 % at typical, from -0.00002
to -0.00004 % at slow and from 0.03625 to 0.03621 % at fast, and did not move on
mismatch samples 1 and 2 at slow (-0.00074 and 0.00040 %). ``ioff_na`` moved by
at most 0.6 % and ``ramp_step_mv`` by at most 0.00023 mV, and the other figures
by less than 1e-5 of their value. A run at slow takes 7 s in place of 45 s
(``signoff sim``, bias and ramp from their schematics, the trim DAC as its merged
extraction).

**Latency transient of ``comparator_cm`` at 20 ps steps.** The transient ran
with a 20 ps tstep and no step cap over 335 ns. It now runs at 50 ps.
Latencies must agree within 0.01 ns. ``latency_lo_ns`` moved by at most
0.006 ns (1.965 to 1.959 ns at typical, 2.109 to 2.107 ns at slow, 1.862 to
1.857 ns at fast) and ``latency_hi_ns`` by at most 0.004 ns. A run at slow takes
25 s in place of 46 s. A 0.1 ns step moved ``latency_hi_ns`` at fast by
0.027 ns and was not taken (``signoff sim`` on the schematics).

**Timestep too small with the drawn DAC.** With the trim DAC as its merged
extraction, ``channel_k10`` stopped on 'timestep too small' at fast, 2.8 us into
the search, at the default ``reltol``, and again at 2.49 us with
``rshunt=1e12``. The same deck with the schematic DAC ran through, as did
``channel_k20`` at slow and fast with the extraction. With ``xtrtol=7`` and the
0.2 ns cap it stopped at 2.968 us, in the first trial, with no node named. In
decks run by ngspice outside signoff to 3.0 or 3.3 us, dropping the
extraction's three zero-valued capacitors still stopped at 2.968 us, while
dropping every capacitor, or only those on ``iout``, or only those on ``pdac``
and ``pcas``, or only those on the bit and steering lines, ran past it, and so
did the unchanged deck stopped at 2.9683 us. The failure is not one coupling
and its cause is not found. ``channel_k10`` and ``hv_absent`` run at
``reltol=5e-4``; at fast with ``xtrtol=7`` and the cap that run ends on trim 140
with every delay within 0.03 ns of the ``trtol=1`` CI run.

Model
-----

**Comparator blocks stuck high.** The first latency deck sourced the comparator's
10 uA bias into its ``ibias`` pin, where the bias cell sinks it, so every output
sat at vdd. The reference is now a sink, as in ``comparator_cm``.

**Dc deck of 70 to 100 s.** An operating point for each of the 64 codes took
0.75 s, and ``alterparam`` with ``reset`` parses the kit's model files again. The
taps are now read from the string's own nodes in one operating point, and the
trim codes are set by ``alter`` on the bit sources, which brought the deck to 14 s.

**Model INL below the channel's.** At code 32 the model reads 0.001 to 0.06 LSB
where the transistor channel reads 0.07 to 0.16 LSB. The model takes the ramp's
charge curve with the comparator's input as a fixed load and its latency from a
ramp driven by a voltage source, so the comparator's kickback onto the ramp and
the tap filter near the crossing are not in it. delay(63) − delay(0) still agrees
within 0.07 % at every corner.


**Mismatch sigmas three to four times too large.** The first mismatch model took
each trim bit's and each string step's spread across seeds as it stood, so the
bias mirrors' own mismatch, which moves every unit and every step of a seed
together, read as a unit sigma of 15 % and a half-resistor sigma of 3.5 %. The
search takes that common factor out, so each seed's bits are now taken against
its always-on current and its steps against its mean step, which gives 5.8 % and
0.86 % at typical.

**Mismatch model 27 % low.** With those sigmas the model's sigma of
delay(32) − delay(0) at typical is 0.35 ns against 0.48 ns over the 20
transistor samples. The model has no mismatch of the comparator's latency or of
its offset across common mode, and none in the launch and output cells.
