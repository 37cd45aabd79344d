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
