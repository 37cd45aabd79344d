Phonoramp transmit-delay channel
================================

Phonoramp turns a 6-bit code into a delay between a rising edge on LAUNCH and a 40 to 50 ns
pulse on its 3.3 V output OUT, for the plane-wave transmit ASIC of a handheld ultrasound probe in
IHP SG13G2. A LAUNCH edge releases a ramp on a MIM capacitor charged by an 8-bit trim DAC, and a
comparator fires when the ramp crosses the tap of an rppd resistor string that CODE selects. The
string carries a mirror of the DAC's reference current, so the delay depends on R·C and a mirror
ratio only:

.. code-block:: text

   delay(n) = t_launch + (V_tap(n) + V_os) · C_ramp / I_dac(trim) + t_comparator(slope) + t_out

At each wake-up a successive-approximation search on the trim code places the code-50 crossing on
clock edge K after launch, which sets the LSB near K × 0.2 ns for K = 10 to 20 at a 100 MHz clock.
The calibrated LSB is (K × 10 ns − t_lat) / 51.5, about 1.89 ns at K = 10 and 3.85 ns at K = 20,
and every linearity figure is in units of the slope of the line through codes 0 and 63.

.. code-block:: text

                ENABLE  K[4:0]  CODE[5:0]  CLK
                   |       |        |       |
              +----v-------v--------v-------v-----+   READY, TRIM_LIMIT
              | phonoramp_ctrl (SystemVerilog)    |------------------->
              +--+---------+----------+-------+---+
          bias_en|    trim[7:0]  tap[5:0]  cal_launch, arm, out_en  ^ fire
                 |         |          |      |                      | (samplers)
   IREF -->[bias]+--> [trim_dac] --> ramp <-- [launch latch] <-- LAUNCH
             |   |                    |
             |   +--> [string_dac] --tap--> [comparator] --> [level_shifter] --> OUT
             +----------------------------------^                  |
                                                                   +--> FIRE

Sources of the figures
----------------------

Every figure names the run that made it and what it simulates:

* **Channel**: the whole sign-off run of commit ccd3ed6 (``.ci/run`` on a clean clone), with every
  cell from its schematic except the trim DAC, which is its drawn layout's extraction with each
  bit's units merged. The controller is co-simulated through d_cosim and Verilator.
* **Model**: the ``model`` bench in the same run. At each corner it fits the Python model from
  block simulations (schematics, and the merged extraction of the trim DAC) and compares it with
  one transistor channel.
* **Mismatch model**: ``make model-mismatch``'s model step on that run's model and mismatch
  folders, written to ``doc/model_mismatch.txt``.
* **Flow**: the ``flow`` bench in the whole sign-off run of commit 507a5cf, whose controller is the
  same logic as ccd3ed6's (the two RTL versions proven equivalent by Yosys's ``equiv_induct``) in a
  synthesis ten cells smaller. Every channel and model figure of that run is the same as
  ccd3ed6's to the digits shown here.

The corners are typical (tt, 1.2 V, 27 C, vddhv 3.3 V), slow (ss, 1.08 V, 0 C, 3.0 V, passives
wcs) and fast (ff, 1.32 V, 85 C, 3.6 V, passives bcs).

Pins
----

========== ========= ========== ==========================================================
pin        direction domain     function
========== ========= ========== ==========================================================
vdd, vss   supply    1.2 V      core supply and ground
vddhv      supply    3.3 V      output supply, present before ENABLE rises
IREF       input     analog     10 uA reference current, sunk into the channel
CLK        input     core       100 MHz probe clock
ENABLE     input     core       high wakes the channel and starts calibration, low is
                                power-down and resets the controller at once
K[4:0]     input     core       calibration edge, 10 to 20, values outside are clamped
CODE[5:0]  input     core       delay code, stable 300 ns before LAUNCH rises
LAUNCH     input     core       a rising edge after READY starts the delay
OUT        output    vddhv      40 to 50 ns pulse whose rising edge is the delayed launch
FIRE       output    core       core-level copy of OUT, to launch the neighbouring channel
READY      output    core       calibration done and the tap settled
TRIM_LIMIT output    core       the search ended at trim 0 or 255, READY then stays low
========== ========= ========== ==========================================================

Operating conditions
--------------------

======================== ============ ========================================
parameter                range        note
======================== ============ ========================================
core supply vdd          1.08 to 1.32 V
output supply vddhv      3.0 to 3.6 V
temperature              0 to 85 C
reference current IREF   10 uA        the delay does not follow its value
clock                    100 MHz      10 ns period
output load              about 100 fF the pulser's input stage
======================== ============ ========================================

Calibration sequence
--------------------

ENABLE rising is synchronised to CLK and releases the controller's reset and the bias. The
controller waits W = 140 cycles for the bias lines to settle, then runs eight trials, most
significant bit first, with OUT held low. In a trial the trial bit is set, the DAC settles for 3
cycles with the ramp in reset, the controller launches the ramp on a clock edge, and a sampler
flip-flop captures fire at edge K after it. The bit is kept when fire was still low, so the
search ends on the largest code whose code-50 crossing misses edge K. Fire is re-timed on the
falling edge of the ungated clock, so no decision reads a sample on the edge at which the sampler
may change it. After the last trial the tap moves from code 50 to CODE, and READY rises 32 cycles
later, once the 1 pF tap filter has settled.

============================ ===================== ================= =================
phase                        cycles                K = 10            K = 20
============================ ===================== ================= =================
wake                         140                   1.40 us           1.40 us
eight trials                 8 × (K + 6)           1.28 us           2.08 us
tap settling                 32                    0.32 us           0.32 us
READY after ENABLE           140 + 8 (K + 6) + 32  3.03 us (channel) 3.83 us (channel)
============================ ===================== ================= =================

A search that ends at trim 0 or 255 raises TRIM_LIMIT and leaves READY low. With vddhv absent at
ENABLE the comparator's fire is held high and the search ends at trim 0, with TRIM_LIMIT high and
READY low at every corner (channel, ``hv_absent``).

After READY a LAUNCH rising edge sets the launch latch, which releases the ramp, and OUT rises at
the code's delay. The controller counts 4 cycles from the sampled fire and clears the latch, so OUT
and FIRE are 40 to 50 ns pulses whatever the width of LAUNCH. The next LAUNCH edge is accepted
2 cycles after OUT falls. The controller's clock is gated off after READY, except for its
synchroniser and the pulse counter.

.. image:: calibration.png

The figure shows the eight trials on the model at typical, K = 10: the ramp of each trial against
the code-50 tap, edge K of each trial (grey), the crossing (green when it misses edge K and the bit
is kept, red when it is cleared), and the trial and kept trim codes. The search ends on 185.

Electrical characteristics
--------------------------

K = 10 unless stated. Delays run from LAUNCH at 50 % of vdd to OUT at 50 % of vddhv.

=========================================== =========== =========== =========== ============ =======
parameter                                   typical     slow        fast        limit        source
=========================================== =========== =========== =========== ============ =======
calibration time, K = 10                    3.03 us     3.03 us     3.03 us     5 us         channel
calibration time, K = 20                    3.83 us     3.83 us     3.83 us     5 us         channel
code-50 delay error, K = 10                 +0.12 %     +0.20 %     +0.28 %     ±2 %         channel
code-50 delay error, K = 20                 +0.29 %     +0.45 %     +0.30 %     ±2 %         channel
final trim code, K = 10                     186         234         140         10 to 245    channel
final trim code, K = 20                     46          70          23          10 to 245    channel
code-0 delay                                5.82 ns     6.60 ns     5.33 ns     8 ns         channel
INL at code 1                               +0.011 LSB  +0.065 LSB  −0.002 LSB  ±0.5 LSB     channel
INL at code 32                              +0.071 LSB  +0.161 LSB  −0.135 LSB  ±0.5 LSB     channel
smallest step over 64 codes                 0.99 LSB                            0 or more    channel
delay(63) − delay(0)                        118.81 ns   117.89 ns   119.88 ns                channel
delay(63) − delay(0), model against channel +0.06 %     −0.04 %     −0.04 %     ±2 %         model
largest INL magnitude, 64 codes, K = 10     0.006 LSB   0.001 LSB   0.064 LSB   1 LSB        model
largest INL magnitude, 64 codes, K = 20     0.007 LSB   0.001 LSB   0.064 LSB   1 LSB        model
largest DNL magnitude, K = 10               0.003 LSB   0.001 LSB   0.006 LSB                model
LSB (endpoint slope), K = 10                1.887 ns    1.871 ns    1.902 ns                 model
LSB (endpoint slope), K = 20                3.852 ns    3.826 ns    3.868 ns                 model
OUT pulse width                             45.4-47.1   45.5-48.0   44.6-46.6   40 to 50 ns  channel
                                            ns          ns          ns
OUT swing                                   100.9 %     101.0 %     100.9 %     90 % or more channel
comparator latency at code 0                1.97 ns     2.11 ns     1.86 ns                  channel
rms jitter at code 63, .noise estimate      135 ps      121 ps      160 ps      50 ps,       channel
                                                                                stretch
power-down current, both supplies, 85 C                             0.99 uA     2 uA         channel
=========================================== =========== =========== =========== ============ =======

The model's INL follows the ramp alone: the string's taps, the DAC's output conductance through
the ramp's charge curve and the comparator's latency against slope and common mode. On transistors
the INL at code 32 is 0.07 to 0.16 LSB, two to ten times the model's, so part of the channel's
bow (the tap filter's coupling and the comparator's kickback onto the ramp) is outside the model.
The model's figure is the one the specification holds to 1 LSB, and the transistor figures are
shown beside it for that reason.

Core supply current while calibrating and launching (limit 0.35 mA at typical), from ENABLE
rising to the end of the last launch at K = 10, is 0.253 mA by the ``active`` bench at typical
in the whole CI run of commit e27355c (schematic cells, merged DAC extraction). The channel with
the controller co-simulated draws 0.162 mA and the routed controller at transistor level
0.091 mA, the sum over its phases of each phase's cycles times the charge per cycle of a short
window. The whole window with the routed controller at transistor level has not been run to its
end.

.. image:: delay_code.png

.. image:: inl_dnl.png

.. image:: corners.png

Mismatch
--------

Under 20 fixed mismatch seeds at typical, K = 10, with the trim searched on each sample, the sigma
of delay(32) − delay(0) is 0.48 ns, or 0.25 LSB (channel, ``mismatch``), against a limit of 1.0 ns.
Every sample's trim code lies 55 to 79 codes from its limits. The model's mismatch run draws 1000
channels a corner from the unit, resistor and offset sigmas that 20 seeded block simulations show
(``doc/model_mismatch.txt``), and calibrates each:

=========================================== ========= ========= =========
mismatch model, K = 10                      typical   slow      fast
=========================================== ========= ========= =========
trim DAC unit sigma, from the bit currents  5.8 %     6.4 %     5.0 %
string half-resistor sigma                  0.86 %    0.87 %    0.86 %
comparator offset sigma                     1.33 mV   1.28 mV   1.55 mV
sigma of delay(32) − delay(0)               0.35 ns   0.31 ns   0.43 ns
largest INL magnitude, median               0.04 LSB  0.04 LSB  0.08 LSB
largest INL magnitude, worst of 1000        0.10 LSB  0.10 LSB  0.24 LSB
=========================================== ========= ========= =========

The model's sigma of delay(32) − delay(0) at typical is 0.35 ns against the transistors' 0.48 ns,
27 % low. The model draws only the DAC units, the string resistors and one offset for the
comparator, so the mismatch of the comparator's latency, of its offset across common mode and of
the launch and output cells is not in it.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so jitter is an
estimate from ``.noise`` at the code-63 crossing, integrated from 1 kHz, and divided by the ramp's
slope. The model bench names each contribution (model, K = 10):

================================== ========= ========= =========
contribution at the crossing       typical   slow      fast
================================== ========= ========= =========
ramp reset, sampled kT/C           44 uV     41 uV     50 uV
tap, string resistors              63 uV     58 uV     73 uV
tap, string current source         155 uV    150 uV    158 uV
trim DAC current over the ramp     193 uV    195 uV    193 uV
comparator, input referred         222 uV    206 uV    263 uV
rms jitter                         137 ps    122 ps    163 ps
================================== ========= ========= =========

The stretch goal of 50 ps is missed. The comparator, the DAC and the string's current source are 2
to 4 times their shares of the budget, and they would need lower noise density (longer, wider
devices and more degeneration) to meet it.

Steering
--------

For a 16-element array at 0.3 mm pitch and c = 1540 m/s launched together, each element's code is
rounded from its ideal delay i·a·sin(θ)/c in units of the calibrated LSB, and the steered angle is
the one whose plane wave fits the resulting delays best. Over angles from 0 to the largest that
code 63 reaches on the last element, the largest angle error on the model is:

========= ============= ============= =============
K         largest angle typical error worst corner
========= ============= ============= =============
10        2.33°         0.021°        0.022° (fast)
20        4.76°         0.042°        0.045° (fast)
========= ============= ============= =============

Code rounding sets most of this error. Larger angles need the ASIC's clock-period shift register
ahead of the channel, and a chain of channels, each launched by its neighbour's FIRE, adds each
channel's code-0 delay to every step.

Power-up and power-down
-----------------------

ENABLE low resets the controller, the launch latch and the samplers at once, pulls every bias
line to its rail and gates the clock at the root. The controller sits behind a header that ENABLE
turns on, and its outputs are clamped low at the boundary. Power-down current from both supplies
is 0.99 uA at fast, 85 C (channel, ``sleep``), with the bench's reference current off.

ENABLE must be low while vdd comes up, because ENABLE low is the only reset of the reset
synchroniser, the controller, the launch latch and the samplers. With ENABLE high at power-up they
start in arbitrary states, and READY can rise on an uncalibrated trim code.

OUT stays low while either supply ramps in 100 ns with the other absent, the ramp that
``channel_k10`` runs. With vddhv ramping up and down while vdd is absent, OUT reaches at most
6.4 % of vddhv (slow). With vdd ramping under vddhv, and removed and restored, OUT stays below
1.2 % (channel, ``channel_k10``). A 10 ns vddhv ramp with vdd absent, run on the channel outside
signoff, fails at the fast corner, where OUT pulses high.

Trim DAC layout
---------------

The trim DAC's unit array is drawn common-centroid with a ring of dummy units by a Magic Tcl script
(``layout/trim_dac.tcl``), with the steering switches and bit inverters beside it. It is clean in
DRC and matches its schematic in LVS (``signoff/trim_dac.toml``). Under 20 mismatch seeds of the
unmerged extraction, no step between adjacent trim codes from 10 to 245 exceeds 1.10 % of the
current (limit 1.5 %).

.. image:: trim_dac_layout.png

Controller
----------

The controller is synthesised to sg13g2_stdcell by Yosys and routed by the kit's stock OpenROAD
flow from that same netlist. Timed on the routed database at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, −40 C) Liberty, each with a 5 % derate, the worst setup slack is 3.16 ns (slow), the
worst hold slack 0.094 ns (fast), and routing leaves no violation. It holds 314 cells in a die of
18,606 um².

Comparison with a published converter
-------------------------------------

The digital-to-time converter of "Integrated system-on-chip for plane-wave beamforming in
ultrasound imaging" (chapter 5, its table of the converter's performance, measured on silicon) is
the nearest published design. Its figures are measurements and ours are simulations.

=========================== ========================================== =================================================
parameter                   published converter (measured)             phonoramp (simulated)
=========================== ========================================== =================================================
resolution                  1 sign bit, 5 magnitude bits               6 bits
LSB range                   2 to 4 ns                                  1.89 to 3.85 ns (K = 10 to 20, model, typical)
calibration                 calibrated delay element against a         trim search at every wake-up against clock edge
                            calibration pulse, bias set by hand        K, code-50 error 0.12 to 0.45 % (channel)
INL                         0.24 LSB                                   0.064 LSB over 64 codes (model, worst corner),
                                                                       0.16 LSB at code 32 (channel, worst corner)
DNL                         0.43 LSB                                   0.006 LSB (model), smallest step 0.99 LSB
                                                                       (channel, typical)
jitter                      0.78 ns at full range                      0.16 ns at code 63 (.noise estimate, fast)
offset                      1.1 ns                                     code-0 delay 5.3 to 6.6 ns (channel)
=========================== ========================================== =================================================
