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

**Release step of -1.2 mV with a half-size dummy.** The dummy turns on one
inverter delay before the reset switch opens, so vss supplies part of its
charge. A dummy of 0.65 of the switch width leaves -0.04 to +0.33 mV over the
corners.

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

**OUT pulse up to 51.7 ns.** The four-cycle pulse is counted from the first
rising clock edge that samples fire, so its width carries up to one clock period
of sampling delay. The ``channel_k10`` run at typical measures 43.5 to 51.7 ns
over its five launches, against the 40 to 50 ns window. Sampling fire on both
clock edges would cut the spread to half a period. This is not done yet.

Supplies
--------

**OUT rises with vddhv while vdd is absent.** Below about 1.1 V of vddhv no
device of the output stage conducts, and OUT follows about 45 % of vddhv through
the output pair's subthreshold leakage until the output NMOS turns on. The
``channel_k10`` bench measures a peak of 12.2 % of vddhv at typical, 15.0 % at slow
and 9.1 % at fast, against the 10 % row, and a 10 us ramp still gives 0.35 V at
slow. The pulser's input NMOS draws at most 128 nA at that peak, so it does not
switch, but the row is missed. A weak pull-down on OUT that draws nothing once
vddhv is up is the candidate fix. It is not done yet.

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
run within 0.02 ns. The whole channel already runs at ``trtol=1``, which XSPICE
sets for its bridges, so the path decks set it too. Note that ``xtrtol=7`` on
the channel would bring the same error back.

**Sine clock.** A sine source squared by a kit buffer avoids the pulse source's
breakpoints, but the channel run stopped on 'timestep too small' 110 ns after
ENABLE, and with ``reltol=1e-4`` it ran 2.5 times slower than the pulse clock.
The pulse clock stays.

**Synthesised controller at transistor level.** The controller synthesised onto
kit cells adds about 2,400 transistors to the channel's 700. It stops on
'timestep too small' at the default ``reltol`` and needs ``reltol=1e-4``, and
then runs at about 1,700 s of CPU per simulated microsecond (0.6 us of the wake
in 1,040 s at typical). The ``active`` bench needs 3.3 us, about 95 minutes,
which does not fit a CI run.

Noise
-----

**Jitter at code 63 three times its stretch limit.** The ``jitter`` bench
estimates 138 ps rms at typical (123 ps slow, 165 ps fast) from .noise, against
50 ps and against the plan's 57 ps. The ramp and tap-filter kT/C agree with the
plan (47 and 63 uV). The comparator's input noise over the bandwidth of its
first two stages is 239 uV, four times its share, the trim DAC's current noise
integrated over the ramp is 204 uV, and the string source seen through the tap
resistance is 142 uV. The comparator alone is 81 to 119 ps. A quieter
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
runs through.
