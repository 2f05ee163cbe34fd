Design review
=============

The plan was reviewed before any design work, and the review's cases were then run on the channel as built. The table keeps every case, its severity, the fix now in the design (or the reason there is none) and the test or run that covers it. Runs named here are benches of ``signoff/naicap.toml`` on the schematic netlists, and their figures are in the datasheet.

Cases from the review of the plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - The carrier moves both summing nodes by about 44 % of its swing, so the sensor sees 56 % of the carrier and the gain falls outside the trim.
     - serious
     - Ccm = 1 pF from CARB to each input (naicap_inject).
     - channel bench prints ``in_cm_swing_mv`` beside the sensitivity at every corner.
   * - R1
     - The feedback unit was smaller than the kit's smallest MIM, and the channel read 1.73 mV/fF at mid code.
     - serious
     - 55 fixed and 31 switched units of 2.15 fF, Cf = 118.3 fF + 2.15 fF × GAIN.
     - cfarray bench prints Cf for each code at tt, slow_cold and fast_hot; channel_tt.
   * - R2
     - Diode-connected subthreshold feedback reaches teraohms when cold, and gate leakage moves the summing node out of the input window.
     - serious
     - Replica-biased pseudo-resistors, the replica fed from IB through naicap_bias.
     - amp_ac prints ``hp_corner_khz`` and ``v_in_out_p_mv`` and ``v_in_out_n_mv`` at −20 and 85 °C on every corner; dcfb bench adds 0.3 and 1 pA of leakage.
   * - R3
     - Quantisation, loop-gain drift and a one-shot code pick add up to more than 3 %.
     - serious
     - 1 µs blank in the chopper phases, and a trim that measures the predicted code and its nearer neighbour. The pytest case with a gain that bends with the code showed that this pick can miss the best code by one (bend of 1 % over six codes), so the trim now predicts again from the best measured code and measures that code too if it is new.
     - trim bench prints the chosen codes and the held sensitivity at the four supply and temperature points of every corner; ``test_bending_gain_pick_matches_full_search``.
   * - R4
     - After a reset the outputs step to one side by up to 0.104 V and leave the OTA's linear range at slow_cold.
     - serious
     - Carrier centred on VCM, OTA linear over 0.63 to 0.87 V, dc feedback time constant under 100 µs.
     - linearity bench prints ``ota_peak_v`` and ``ota_min_v`` at every corner at −20 and 85 °C, in a run whose imbalance steps from 0 to 50 fF mid-run.
   * - R5
     - A single-bit load flag toggled twice between two PHI1 edges loses a frame.
     - serious
     - 5-bit Gray count of latched frames (see S2).
     - comes with naicap_ctrl, listed in signoff/pending.
   * - R6
     - CI time rested on an unmeasured run time.
     - serious
     - Trim, mismatch and linearity runs drive the codes and RST from the bench, start from an operating point with RST closed, and run 300 µs.
     - In the sign-off run of commit ccd7592, a whole-channel run of 300 µs at slow_cold took 16 to 17 s (the trim of slow_cold at 85 °C and 1.08 V, 7 runs in 122 s, with eight points sharing the 8 cores), one trim point 200 to 320 s, and the whole sign-off 1524 s. CI prints its wall time.
   * - R7
     - 15 units of 2.2 fF cover less than 30 fF plus the circuit's own offset at the low MIM corner.
     - minor
     - 2.3 fF offset units (2.296 fF drawn) and a clamp at 15 that is reported.
     - ``test_offset_clamps_at_fifteen``, ``test_offset_beyond_array_is_reported``; trim bench at fast_hot.
   * - R8
     - The plan's own minimum gains left channel_tt with no margin.
     - minor
     - The blank removes the chopper loss from the gain, and GAIN = 15 is the mid code.
     - channel_tt.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up bench that only times the output's approach to its own final value passes a channel that never starts, because a dead channel also ends near 0 V.
     - serious
     - The start-up bench ramps VDD from 0 V with 25 fF of imbalance and RST held until 50 µs, then runs the same channel from its operating point. ``settle_us`` is reported only when the ramped run ends within 3 % of the operating-point run and that run reads at least 1.6 mV/fF, and as 1e6 µs otherwise.
     - startup bench at every corner.
   * - S2
     - Four frames 2 µs apart at SCLK = 10 MHz wrap a 2-bit Gray count between two PHI1 samples, so the last codes are never applied.
     - serious
     - The Gray count of frames is 5 bits wide and SCLK is specified at 10 MHz or less.
     - comes with naicap_ctrl; its bench gets a burst of four frames. Listed in signoff/pending.

Cases from the review of the changes
------------------------------------

The changes made while building the first channel (separate dc feedback currents per side, the dc feedback and OTA as designed, phases that fall 50 ns before each carrier edge, the low-pass output level, the trim's extra prediction round, the stability method and the power-up rule) went through one more review by reading and hand calculation. Its cases were then run where a bench could show them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The OTA's open-loop gain is 64.5 dB at slow_cold and 85 °C (50 dB at the ends of its output range), so by hand the loop-gain drift from the trim point is 1.0 to 1.9 % and the sensitivity budget adds up to 2.8 to 3.7 %.
     - serious
     - None yet. In the sign-off run of commit ccd7592 the trim bench holds the sensitivity within the limit there (1.989 mV/fF at 1.08 V and 2.003 mV/fF at 1.32 V, slow_cold at 85 °C), because the drift is smaller than the hand estimate. The gain shortfall stays an open item of the OTA.
     - trim bench at slow_cold, 85 °C, both supplies.
   * - C2
     - The dc feedback's uneven conduction pulls the input common mode down with a time constant of about 1 to 2 ms, so a full-scale reading creeps after 300 µs and the trim calibrates an unsettled state.
     - minor
     - None yet. ``make creep`` (a 4 ms run at tt with 50 fF, on the cells of commit ccd7592) reads 96.33 mV at 0.3 ms and 96.95 mV at 4 ms (+0.64 %), while the input common mode moves by −15.7 mV, from 0.739 V to 0.724 V. An odd-symmetric pseudo-resistor, its gate referred to the mean of IN and OUT, would remove the shift.
     - ``make creep`` (benches/creep.sp, outside CI).
   * - C3
     - The trim takes more than the plan's 8 runs a point: 7 to 9 for the trim, one for the second sensor imbalance and four held runs, 12 in all.
     - minor
     - The runs last 300 µs, and the measured sign-off time (1524 s) is recorded instead of the plan's estimate.
     - wall time of the sign-off in the CI log.
   * - C4
     - Start-up relies on RST being high during the supply ramp. If RSTN is released early, each summing node charges at 60 pA and the outputs sit at VDD for about 40 ms.
     - minor
     - naicap_ctrl must assert RST from power-up until VDD and PHI1 run, with a power-on term if RSTN cannot be relied on. Listed with naicap_ctrl in signoff/pending.
     - start-up bench (RST held 50 µs); a start-up case with RSTN released early comes with naicap_ctrl.
