Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by hand,
with the fix taken into the design and the bench or run that covers it. A second
reading of the plan added cases R2-1 to R2-4. No limit was eased for any of them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - OUT swings to vddhv and FIRE pulses in every calibration trial that
       crosses tap 50, three to eight times per wake-up.
     - serious
     - The output stage is enabled by ``out_en`` only after READY, and the
       sampler reads fire from the shifter ahead of that stage.
     - ``channel_k10`` and ``channel_k20`` print ``edges_before_ready``, held at 0.
   * - DR-2
     - A level-sensitive LAUNCH loses a short launch, shortens chained pulses and
       fires at READY when LAUNCH is held high.
     - serious
     - LAUNCH clocks the launch flip-flop, which is held in reset until the
       controller arms it after READY. OUT is a 4-cycle pulse ended by the
       controller, and the next edge is taken 2 cycles after OUT falls.
     - ``logic`` bench, and on transistors ``channel_k10``: a LAUNCH during the
       search, LAUNCH held across READY, a 5 ns LAUNCH, and launches one and two
       cycles after OUT falls.
   * - DR-3
     - With vdd absent the shifter can hold OUT at vddhv, and with vddhv absent
       at ENABLE the search ends at a trim limit and the delay is far off. On
       transistors the limit reached is 0, because fire is held high.
     - serious
     - A vdd-absent clamp on OUT in the vddhv domain, an asynchronous reset from
       ENABLE, and TRIM_LIMIT with READY held low at a search limit.
     - ``shifter_tran`` prints ``clamp_out_v`` and ``ihv_clamp_ua``; ``logic``
       covers TRIM_LIMIT at both limits. ``channel_k10`` ramps each supply first and
       calibrates after, and ``hv_absent`` enables the channel without vddhv.
       Two 50 fF MIMs in the shifter (``drive_bar`` to vddhv, OUT to vss) keep
       OUT low while vddhv ramps alone in 100 ns (``powerup_out_hv_first``); a
       10 ns ramp at fast still drives OUT high.
   * - DR-4
     - The trim DAC gate line (9 to 34 pF) slews from the rail through a 10 uA
       diode and is still far from final in the first trial.
     - serious
     - Separate gate lines for the DAC and the string, a 200 ns precharge of the
       DAC line by a 40 uA sink beside the diode (the replica loop was removed,
       RV-4), and the 140-cycle wake before the first trial.
     - ``trim_dac_dc`` prints ``idac_settle_pct``, held within 0.1 % at every
       corner (``dac_settle``) and on 20 mismatch seeds at slow
       (``dac_settle_mismatch``).
   * - DR-5
     - A PMOS pair on an NMOS mirror load sits in triode at the code-0 crossing,
       so the second stage's offset reaches the input.
     - serious
     - Folded-cascode first stage with a tail that saturates at 0.1 V, for a
       common mode of -10 mV to 0.42 V.
     - ``comparator_cm`` prints first-stage gain and offset at both ends of the
       common-mode range; ``mismatch`` holds the resulting spread.
   * - DR-6
     - Extracted ramp wiring pushes the needed current at slow, K = 10, past the
       top of a 6.9 uA trim range.
     - serious
     - Range 2.0 to 7.1 uA (97 always-on units of 20.2 nA and 255 trim units),
       with the drawn DAC's extracted wiring and the ramp's estimated wiring.
     - ``channel_k10`` and ``channel_k20`` print ``trim_margin``, held at 10 codes
       or more.
   * - DR-7
     - The tap is still settling at a launch one clock after READY.
     - serious
     - The tap moves to CODE after the last sample and READY rises 32 cycles
       later. CODE must be stable 300 ns before LAUNCH.
     - ``channel_k20`` launches its first code one clock after READY
       (``first_launch_after_ready_ns``) and ``channel_k10`` two clocks after,
       behind a LAUNCH held across READY. ``string_taps`` prints ``settle_ns``
       (279 ns at slow), and ``tap_settle_k10`` holds 300 ns between each OUT
       fall and the next launch.
   * - DR-8
     - The 64-code sweep alone is near the sign-off run limit.
     - serious
     - The sweep runs in eight parts side by side, chosen by ``sweep_part``, on
       the analog path without clock or controller (RR-5).
     - ``sweep`` at ``sweep_part`` 0 to 7; the README records bench times.
   * - DR-9
     - About 30 flip-flops at 100 MHz, which the co-simulated controller never
       shows, take the core current past 0.35 mA.
     - serious
     - The search logic's clock is gated after READY, and ``active`` runs the
       synthesised controller as kit cells at transistor level.
     - ``active`` (row ``active_current``).
   * - DR-10
     - A single inverting return makes fire the inverse of OUT and runs the
       search to 255.
     - minor
     - fire is returned with OUT's polarity.
     - ``shifter_tran`` prints ``fire_delay_ns`` from a rising input, and every
       channel bench calibrates, which needs fire with OUT's polarity.
   * - DR-11
     - Tap 63 reaches 0.397 V with IREF 20 % high, close to a 0.35 V input limit.
     - minor
     - The comparator's range reaches 0.42 V.
     - ``comparator_cm`` at 0.42 V.
   * - DR-12
     - Jitter at code 63 reads 57 to 70 ps once the string source and DAC noise
       are counted.
     - minor
     - The sources are degenerated and the stretch row is printed either way.
     - ``jitter`` prints a .noise estimate of 121 to 160 ps over the corners,
       which misses the stretch limit (see the design notes).
   * - DR-13
     - The bench reference current keeps flowing in power-down.
     - minor
     - ``sleep`` turns it off, as the ASIC's reference generator would be.
     - ``sleep``.
   * - DR-14
     - The loop latency outside the measured path is 0.55 to 0.8 ns at slow.
     - minor
     - The calibration budget uses per-corner values.
     - ``channel_k10`` and ``channel_k20`` (``code50_error_pct``).
   * - DR-15
     - Reset-switch charge injection starts the ramp about 2.4 mV low.
     - minor
     - A half-size dummy switch in antiphase.
     - ``trim_dac_dc`` prints ``ramp_step_mv``.
   * - DR-16
     - INL in units of 2.0 ns reads 6 % low.
     - minor
     - INL is taken in units of the endpoint line's own slope.
     - ``channel_k10`` (``inl1_lsb``, ``inl32_lsb``) and ``sweep``.
   * - R2-1
     - After READY, an offset beyond -6.2 mV trips the comparator at rest at
       code 0, so OUT rises with no LAUNCH and the channel locks.
     - serious
     - The comparator output is gated by the launch latch (``release``) ahead
       of the shifter, so OUT and fire can be high only during a launch.
     - ``edges_before_ready`` spans READY to the first launch. ``offset`` forces
       -8 mV on the comparator at fast, code 0, and holds OUT low at rest
       (``offset_out_at_rest``) while the comparator itself is tripped
       (``offset_comparator_tripped``).
   * - R2-2
     - Power-down leaves out the controller's leakage and its running clock.
     - serious
     - CLK is gated with ENABLE at the root by a plain AND gate, ahead of the
       controller, the launch flip-flop and the sampler.
     - ``sleep`` runs the synthesised controller as kit cells with CLK toggling.
   * - R2-3
     - FIRE pulses in the trials of a recalibrating channel and launches a
       neighbour that is ready.
     - serious
     - The FIRE port is fire gated by ``out_en``; the sampler keeps the ungated
       fire.
     - ``edges_before_ready`` counts FIRE as well as OUT.
   * - R2-4
     - A CODE change just after LAUNCH moves the threshold under the running
       ramp.
     - serious
     - The tap bus passes through kit latches that close while ``release`` is
       high.
     - ``channel_k10`` moves CODE from 0 to 63 two ns after a code-0 LAUNCH and
       prints the shift of that launch's delay against a code-0 launch with CODE
       held.

First-cut review
----------------

The first cut was read as netlists and run at every corner outside CI. Each
finding is listed with its state in this version.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - One pending line over every row let time-outs and crashes pass CI.
     - serious
     - ``signoff/pending`` holds one line for each missed row, with its reason
       and best figure.
     - The CI log prints every row at every corner.
   * - RV-2
     - Whole-channel runs cost 150 to 270 s of CPU per simulated microsecond.
     - serious
     - Only ``channel_k10``, ``channel_k20``, ``active`` and ``hv_absent`` wake
       the channel with its controller. ``channel_k10`` carries the supply order
       and the LAUNCH cases ahead of its five codes, so one wake serves all
       three, and ``active`` launches once. The channel decks run at
       ``xtrtol=7`` with the step capped at 0.2 ns, which halves their Newton
       iterations and moves their delays by at most 0.17 ns against trtol 1;
       the whole CI run took 35.0 minutes. ``active`` finished in 1,102 s in
       the whole CI run of e27355c; the sum of a whole CI's runs is still over
       its limit (see ``signoff/pending``).
     - README bench times; the trtol-1 runs of ``make crossings``.
   * - RV-3, RR-2
     - The search read the sampler on the edge at which it changes.
     - serious
     - fire is re-timed on the falling edge of the ungated clock, and the search
       and the pulse counter read that flop.
     - ``logic`` runs a calibration and a launch with a sampler that changes at
       the clock edge. The CI runs of ``channel_k10`` at ``xtrtol=7`` and
       ``make crossings``' runs at trtol 1 end on the same trim code at every
       corner (186, 234 and 140 at typical, slow and fast), with delays 0.004
       to 0.05 ns apart. An earlier run at ``xtrtol=7`` without the 0.2 ns step
       cap ended on 185 at typical: a sampler latch had flipped in a long step
       (design notes), not a race. ``active`` cannot finish in CI, so the
       synthesised controller's own trim code is not shown (``signoff/pending``).
   * - RV-4, RR-1
     - The replica loop on the DAC gate line is unstable.
     - serious
     - No loop. A 40 uA sink is switched onto the gate line beside the diode
       feed during ``pre``, so the line lands just below its final level, and
       the diode settles the rest with the line's own time constant inside the
       140-cycle wake.
     - ``dac_settle`` at every corner and ``dac_settle_mismatch`` on 20 seeds at
       slow, both within 0.1 %.
   * - RV-5, RR-3
     - Power-down current is over 2 uA at fast, 85 C.
     - serious
     - The synthesised controller sits behind a PMOS header switched by ENABLE.
       Its outputs are clamped low on vdd by the reset synchroniser, now two
       kit flip-flops on vdd, and the tap bus resets to 0.
     - ``sleep`` (``powerdown_current``, and each boundary net's voltage) and
       ``logic`` (clamped outputs with the controller's outputs unknown).
   * - RV-6
     - The trim range sits off centre.
     - serious
     - 97 always-on units of 20.2 nA: with the drawn DAC the analog path's
       search ends at 23 at fast, K = 20, and 234 at slow, K = 10. The unit
       was made smaller rather than the always-on count cut, because the step
       at trim 10 must stay under ``dac_step_max``. The margin rows run on
       ``channel_k10``, ``channel_k20`` and every ``mismatch`` sample.
     - ``trim_margin_k10``, ``trim_margin_k20``, ``trim_margin_mismatch``.
   * - RV-7
     - The comparator's 2.9 ns latency at slow takes most of the code-0 margin.
     - minor
     - The folding node was lifted out of the sinks' triode region, the pair's
       bulk moved to vdd and the third stage replaced by a current-mirror
       output. Latency 1.97, 2.11 and 1.86 ns at typical, slow and fast.
     - ``comparator_cm``.
   * - RV-8
     - INL bows at fast.
     - minor
     - The ramp's own current falls only 0.1 % from 150 to 300 mV at fast
       (DAC output flat, reset-switch leakage 10 to 14 nA), so the bow came
       mostly from the comparator. With the new comparator and the drawn DAC
       the analog path reads -0.14, +0.06 and +0.17 LSB at code 32 at fast,
       typical and slow.
     - ``inl_code32`` at fast.
   * - RV-9
     - The schematic's m-multiplied DAC bits carry a coherent width error.
     - minor
     - The drawn array has every unit as its own device, and
       ``signoff/trim_dac.toml`` simulates it unmerged. The channel benches run
       Magic's merged extraction, whose bits again carry a coherent error.
     - ``dac_step_max`` on the unmerged extraction; ``mismatch`` on the merged
       one.
   * - RV-10
     - OUT pulses span 41.8 to 51.7 ns.
     - minor
     - fire is sampled on both clock edges and the pulse ends on the eighth
       edge of either polarity after the first sample, a window of 40 to 45 ns
       from fire to the ending edge.
     - ``pulse_width_min_k10``, ``pulse_width_max_k10`` over six launches, and
       ``logic``'s launch every 0.5 ns across the clock period.
   * - RV-11
     - The code-0 pedestal at fast is about three offset sigmas.
     - minor
     - The forced-offset bench runs at fast.
     - ``offset_out_at_rest``, ``offset_comparator_tripped``.
   * - RR-4
     - The drawn DAC's first row could not fail.
     - serious
     - The analog configuration's row is the largest DAC step under mismatch.
     - ``signoff/trim_dac.toml``: ``dac_step_max`` over 20 seeds on the
       unmerged extraction, at most 1.10 %.
   * - RR-5
     - CI cannot fit while every bench wakes the whole channel.
     - serious
     - ``mismatch`` and ``sweep`` run the analog path and search the trim in the
       deck by the controller's rule, trial by trial with ``alterparam``.
     - ``mismatch`` and ``sweep`` print ``trim_code``, which equals the whole
       channel's at typical.

``shifter_tran`` and ``string_taps`` carry no row, so ``signoff run`` does not
run them. They were run by ``signoff sim`` at the three corners while the
channel was designed, and their figures above come from those runs.
