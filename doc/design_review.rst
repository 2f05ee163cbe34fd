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
     - 5-bit Gray count of latched frames (see S2). Every change of the count seen in the PHI1 domain copies the latched frame, so a frame is never lost, only applied one copy later.
     - logic bench (``logic_bench``): two frames 6 µs apart, once within one PHI1 period and once across an edge, and a frame latched exactly on a copy edge.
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
     - The start-up bench ramps VDD from 0 V with 25 fF of imbalance and RSTN held until 50 µs, so that naicap_ctrl holds RST until about 100 µs, and runs the same channel from its operating point. ``settle_us`` is reported only when the ramped run ends within 3 % of the operating-point run and that run reads at least 1.6 mV/fF, and as 1e6 µs otherwise.
     - startup bench at every corner.
   * - S2
     - Four frames 2 µs apart at SCLK = 10 MHz wrap a 2-bit Gray count between two PHI1 samples, so the last codes are never applied.
     - serious
     - The Gray count of frames is 5 bits wide and SCLK is specified at 10 MHz or less.
     - logic bench (``logic_bench``): four frames 2 µs apart at SCLK = 10 MHz, twice, with the last frame's codes checked.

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
     - naicap_ctrl asserts RST asynchronously while RSTN is low and releases RSTN through two PHI1 flip-flops, then holds RST for 4 more PHI1 periods, so RST stays high until PHI1 runs. There is no power-on term: RSTN must be low while the supply ramps, which the platform's power-on reset provides, and the datasheet says so.
     - logic bench (``logic_bench``): RSTN released 50 µs before PHI1 runs. Start-up bench at every corner, with the routed naicap_ctrl in the channel: RSTN released at 5 µs during the supply ramp and the phases held until 100 µs (``startup_early``, ``startup_early_rst``).

Cases from the review of the first channel
------------------------------------------

The channel of commit 083695c was run as a designer would run it at a review: under overload, from other start states, over 20 mismatch samples, and with its loops broken where they are. The runs used benches written for that review. The fixes below are in the design, and the benches named in the last column now show each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sensor steps from +25 fF to ±300 fF for 100 µs and back. The summing nodes' common mode falls from 0.743 V to 0.633 V and climbs back at about 15 mV/ms, because the dc feedback's gate followed OUT alone and the feedback conducted unevenly in its two directions. The output stays 1.0 to 1.6 % high for more than 0.6 ms, and a full-scale reading creeps by +0.64 % over 4 ms.
     - serious
     - The pseudo-resistor's gates follow the soft minimum of IN and OUT. A buffer of NMOS series pairs in weak inversion, on IN and OUT in both orders, sets the replica's node, so the chain current goes as e^((OUT−Y)/UT) − e^((IN−Y)/UT), odd in IN − OUT. Each cell draws 46 to 51 nA more from IB.
     - overload bench (``overload_recovery``, at most 300 µs, every corner at −20 and 85 °C, and ``cm_excursion_mv``): 107 to 257 µs and 4 to 42 mV in the clean-clone run of commit 3991419, after the shocks were moved 100 µs later so that the reading before them has settled at slow_cold −20 °C. ``make creep``: −0.039 % over 4 ms at tt, input common mode +2.5 mV, with the drawn core of commit 3991419 (−0.054 % and +3.4 mV before the arrays were drawn).
   * - D2
     - Started without RST, the channel read 2 % high after a supply ramp, and 3.7 % high from a displaced dc state (summing nodes near 0.49 V at fast_hot −20 °C), for milliseconds.
     - serious
     - The same dc feedback. It conducts more the further IN and OUT are apart, in either direction, so it pulls the summing nodes back. RST at power-up stays required and comes with naicap_ctrl.
     - restart bench at every corner (the start-up bench's starts without reset, which drive RST from a bench source, because naicap_ctrl always asserts it): ``norst_error_pct`` and ``displaced_error_pct`` (at most 0.5 % at 0.75 ms), against the start from the operating point. In the first full run with the drawn core the start without RST read 0.81 % high at slow_cold. In the clean-clone runs of commits d0bca8e and b566b51 the bench itself failed at slow_cold, because it took the full supply from an operating point solved at 0 V (Design failures, Channel with the drawn core). With that fixed, the clean-clone run of commit 3991419 read 0.04 to 0.10 % without RST and 0.06 to 0.45 % from the displaced state, the largest at slow_cold.
   * - D3
     - The trim bench printed a passing ``offset_ff`` for a die whose gain code had clamped at 0.064 mV/fF and for one whose output common mode sat at 1.19 V. Only ``offset_ff`` is judged in the mismatch run.
     - serious
     - Every whole-channel run checks its own state in each reading window: the output common mode within 0.2 to 0.7 V, both OTA outputs more than 0.1 V from either rail, and the summing nodes' common mode within 50 mV of VCM. The trim and linearity sessions stop with the reason, the channel and supply decks print a failing figure with the reason. The trim bench prints ``gain_clamped``, ``offset_clamped`` and ``offset_clamped_neg`` as figures.
     - ``tests/test_spice.py`` (a 1.19 V output level, OTA outputs at either rail, summing nodes at 0.49 V); every trim, linearity, channel and supply run.
   * - D4
     - At fast_hot the 15 offset units cover 32.2 fF. With the circuit's own offset of 0.33 ± 0.77 fF over 20 samples, a 3σ die with 30 fF of imbalance needs 32.6 fF, so its code clamps at 15.
     - margin
     - None. A clamped code leaves the part of the offset that the array cannot reach, 32.6 − 32.2 = 0.4 fF at 3σ, which is less than the half LSB (1.15 fF) that any die keeps. With the 0.6 fF drift over supply and temperature, such a die reads at most 1.0 fF against the 2 fF limit.
     - ``test_offset_beyond_array_is_reported``; ``offset_clamped`` in every trim run, and the offset row in the mismatch run.
   * - D5
     - The channel bench with three mismatch samples at tt stopped in sample 3 at 36 µs, at a PHI2 edge, with "timestep too small" at ``x1.ibias``. The same sample ran at reltol 1e-4.
     - minor
     - The bench's bias source fed IBIAS with nothing on the pin but the bias diode's gates. The fixture now gives the source 1 pF, as a real source and pin have, and the sample runs at reltol 1e-3.
     - ``signoff sim signoff/naicap.toml channel --corner tt --samples 3``: all three samples ran (1.917 to 1.923 mV/fF, drawn OTA); the 8-sample trim run in every sign-off.
   * - D6
     - Each ac analysis solves its own operating point again, so the comment that the reset-closed point carried over was wrong, and a margin could come from the latched state. A break of the CMFB loop at its control line gives 52.1° at fast_hot −20 °C (code 15), within −0.35° to +2.7° of the bench's H/(1 − H), whose sign is wrong below about 100 Hz. With RST closed, the differential loop has 53° to 58° at slow_cold and fast_hot −20 °C.
     - minor
     - The stability, amp_ac and amp_noise benches keep the operating point of each analysis (``option keepopinfo``), print the summing nodes' and the outputs' common mode from it, and fail the figure when either is more than 50 mV from VCM. The first ``op`` with the reset closed is gone. The CMFB margin stays above 45° with the drawn OTA (52.0° at fast_hot −20 °C). The RST-closed margin only matters while RST is high, when the channel's output is not read, so it is recorded here and judged by no row.
     - stability bench at every corner at −20 and 85 °C prints ``op_in_cm_mv`` and ``op_out_cm_mv`` for each of its six analyses (1.8 mV and 2.2 mV at fast_hot −20 °C).
   * - D7
     - The input pair's flicker corner lies at 145 to 162 kHz, above the carrier, so flicker is about a third of the amplifier's noise power (the pair gives 48 % of it, the folding PMOS 34 %).
     - minor
     - None. With the first dc feedback, a pair of 80/1 µm gave 0.273 aF/√Hz at slow_cold 85 °C against 0.301, 60/0.7 µm 0.277 and 80/0.35 µm 0.273, but with each of them the small-signal benches found no working point at fast_hot −20 °C. The pair stays 40/0.35 µm, 70 % below the noise limit and 40 % below the stretch goal, and the OTA was drawn with it. The larger pairs were not tried again with the new dc feedback. The folding PMOS would need strong inversion, for which the 0.21 V across the two PMOS at 1.08 V does not leave room.
     - amp_noise at every corner at −20 and 85 °C, on the drawn OTA.

Review of the changes to the plan
---------------------------------

The changes made in this work (the dc feedback referred to the soft minimum of its ends, 49 fixed units a side in the drawn array, the trim in ngspice sessions, the start-up and overload benches, the bias pin's capacitance) went to one more review, by reading and hand calculation, with only the specification and the plan as amended. Its cases were then checked against the first full sign-off run of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Only the pseudo-resistors set the summing nodes' common mode, and they charge the whole 3.3 pF of each node, so its time constant is 1.3 to 1.9 ms. A start without RST or from a displaced state comes within 0.5 % only after 0.73 to 1.24 ms by hand.
     - serious
     - None. The clean-clone run of commit 3991419 met both rows at every corner, but the displaced start at slow_cold read 0.45 % at 0.75 ms and was still moving, which agrees with the review's time constant. The review's fix, a chopper window centred in each half period, would change the phase timing. The phases are inputs of the macro, made by the platform's timer, and the trim, the rows and the model are all built on the present timing, so the fix is not taken in this version. RST at power-up stays required, and naicap_ctrl asserts it whenever RSTN is low and until PHI1 runs (C4).
     - ``startup_norst`` and ``startup_displaced`` in the restart bench at every corner.
   * - E2
     - A bench sensor capacitor that was out since the operating point kept its charge from there, so switching it in put a dc step on the summing node, whose high-pass tail the reading could still carry.
     - serious
     - A capacitor that is out now has its plate shorted to the carrier, and the switches change in the middle of a carrier edge. Before this fix, ``make settle`` at slow_cold already put the readings within 0.08 % of their steps and the offsets within 0.04 fF of 400 µs readings.
     - ``make settle``; ``test_sensor_elements_switch_one_capacitor_of_each_pair``.
   * - E3
     - The new dc feedback's own nonlinearity is 0.17 to 0.38 %, above its 0.2 % share. The first full run read 0.53 % FS at fast_hot −20 °C (0.64 % with every cell on its schematic).
     - serious
     - The replica went from 10 to 12 units, which lowers the chain's conductance by a sixth (corner 1.6 kHz at slow_cold 85 °C), and the linearity staircase holds each level to 0.1 % of its step, with a longer first level. The clean-clone run of commit d0bca8e read 0.14 to 0.43 % FS over the six points.
     - linearity bench at every corner at −20 and 85 °C.
   * - E4
     - The drawn array puts 130 to 150 fF from each output to VCM and 49 fF between the outputs, so the OTA's closed-loop bandwidth falls. The first full run read a phase of 5.29 to 5.37° at 85 °C.
     - serious
     - naicap_bias gives the OTA 1.5 µA instead of 1 µA, which scales every branch by 1.5 and its gain-bandwidth with it. The clean-clone run of commit d0bca8e read a phase of 2.0 to 3.6°, phase margins of 83.6° (differential) and 77.9° (common mode) at the least, and 38.2 µA at tt, within the 60 µA limit.
     - amp_ac (phase), stability and supply benches.
   * - E5
     - At the high MIM corner the gain step is 2.60 fF and half a step 0.88 to 0.93 %, not 0.8 %, so the sensitivity budget is about 2.7 % of 3 %.
     - margin
     - None. The held sensitivity row is met with the measured steps.
     - sensitivity row at every corner.
   * - E6
     - The plan's CPU figure of 65 ms of whole-channel transient assumed the least settling times everywhere, and the review counted about 90 ms with second gain codes.
     - minor
     - The first code of the trim is aimed with the ratio of the two steps' sensitivities, 1.005, because the channel's even-order nonlinearity made the step from +30 to +50 fF read 0.26 to 0.74 % higher than the step between the dies (Design failures, Channel with the drawn core). The start-up and overload runs were cut to what their readings need. The clean-clone run of commit 3991419 simulated 67.5 ms, every trim point read one gain code in 0.91 to 1.15 ms, and the run used 205 CPU-minutes. ``make gaincode`` showed the trim model itself within 0.13 % over codes 3 to 27, with 49.7 to 50.0 units fixed at the three corners.
     - ``trim.transient_ms``, ``linearity.transient_ms``.

Crossed corners
---------------

The locked corners pair slow transistors with cold, low supply and the slow passives, and fast transistors with hot, high supply and the fast passives. ``make crossed`` runs each block's shortest bench once, outside CI, at eight crossings within the specification's ranges, which ``benches/crossed.toml`` defines. Slow transistors run hot at 1.08 V and cold at 1.32 V, fast ones cold at 1.32 V and hot at 1.08 V, slow transistors with fast passives and fast ones with slow passives, and the sf and fs corners cold and hot. The figures below come from that run, with the cells and benches of commit 3991419 and the OTA and feedback arrays extracted. No block stopped working and no row that these benches print was missed, so no case was added.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Result at the eight crossings
   * - ota
     - The phase margin is 79.3 to 81.9° differential and 54.6 to 58.1° common mode, with the OTA alone. Open-loop gain is 63.9 to 83.6 dB, the lowest at 85 °C as at the locked corners. Supply current is 19.6 to 20.4 µA.
   * - dcfb
     - The high-pass corner is 1.4 to 2.2 kHz. The cell's own nonlinearity is 0.15 to 0.37 %, the largest with fast NMOS and cold, as in case E3.
   * - cfarray, inject
     - Cf at code 0 is 105.6 to 125.1 fF, with steps of 2.16 to 2.55 fF and the two sides within 0.3 fF. The offset unit is 2.09 to 2.51 fF, and the idle side takes less than 0.003 fF.
   * - bias, demod, lpf
     - The OTA bias is 1.51 to 1.55 µA and the chopper loss −0.04 to 0.23 %. The low-pass has f0 of 6.7 to 16.9 kHz, Q of 0.70 to 0.71 and an output level of 0.34 to 0.47 V.
   * - amp_ac, stability
     - At −20 and 85 °C the phase at the carrier is 1.9 to 3.8° against the 5° limit, the largest with slow transistors, fast passives and 85 °C. The high-pass corner is at most 2.8 kHz against 8.7 kHz. The loop margins are at least 83.1° differential and 77.7° common mode, and every operating point lies within 8.4 mV of VCM.
   * - channel
     - The channel reads 1.81 to 2.03 mV/fF at mid codes, inside the gain trim's range, and passes every state check. The lowest reading is with slow transistors hot and slow passives, 0.6 % above the 1.8 mV/fF that the typical-corner row asks at tt alone.

Cases from the review of the signed-off channel
-----------------------------------------------

The channel of commit a64f318 was run again as a designer and an integrator would run it, with benches and Icarus testbenches written for that review: the common-mode loop broken at its control node, the OTA swept over the output range that the channel uses, the whole chain's noise, the settling of every reading, non-reset codes from the logic, malformed serial frames, and the model at both ends of the gain code. The fixes below are in the design. The figures in the last column come from ``signoff sim`` runs of ``signoff/naicap.toml`` on the commits of this work, with the OTA and the feedback arrays extracted, unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The common-mode stability row drove VCM and took T = H/(1 − H). VCM also biases the folding replica and couples to the outputs through the drawn array, so H at 1 kHz was 1.25 and the bench read 77.9 to 91° where a break at the CMFB's control node gave 63.6 to 71.8°.
     - serious
     - naicap_ota has a 14 Ω rsil link between the CMFB's diode side and its control node CMY (the MPCP and MPCN gates). The stability bench breaks the loop across that link with voltage and current injection, as it breaks the differential loop, with VCM and the carrier quiet, and prints ``loop_gain_cm_db`` beside ``pm_cm_deg``.
     - ``stability_cm`` at every corner at −20 and 85 °C: 63.4 to 72.6° at two gain codes in the sign-off run of commit 6777083, the least at fast_hot −20 °C, with 34.8 to 39.9 dB of loop gain at 1 kHz. The planted ``cmfb_sense_inverted`` reads −180° and is caught.
   * - F2
     - At ss, 1.08 V the OTA's gain fell from 76.6 dB at an output of 0.75 V to 59 dB at 0.87 V at −20 °C, and to 47 dB at 85 °C, so the static gain error grew with the signal and the nonlinearity row sat at 0.433 %.
     - serious
     - Not fixed. Three resizings of the PMOS side (larger folding sources MPF, shorter output cascodes MPK, the cascode bias moved) raised the gain at 0.84 V at −20 °C from 69.4 to 73.0 dB, but at 85 °C the gain at 0.84 V stayed at or below 58.3 dB, and even the centre of the range reads 69.5 dB there, so resizing the top devices alone cannot reach 72 dB. The drawn sizes stay. The range that the channel uses was not narrowed by a faster dc feedback after RST in this work.
     - Project row ``ota_gain_range`` (OTA bench at slow_cold, −20 and 85 °C, gain with an output at 0.65 V and at 0.83 V, the range that the linearity bench sees there): best 67.8 dB at −20 °C and 54.2 dB at 85 °C against 72 dB, in ``signoff/pending``. The nonlinearity row reads at most 0.43 % (0.421 % at slow_cold −20 °C, 0.430 % at fast_hot −20 °C), above the aim of 0.4 %. At fast_hot −20 °C, with ample headroom, the five steps show a symmetric compression of 2 % at ±50 fF, which the dc feedback's own nonlinearity (E3) explains better than the OTA.
   * - F3
     - The headline noise was the amplifier's alone. The kit's rhigh makes its thermal noise (one 5.53 MΩ resistor gives 4kTR exactly), and the low-pass's two 5.05 MΩ resistors a side added about 0.30 aF/√Hz at baseband, referred to the input, as much as the amplifier. With the chopper's blank the channel read 0.36 to 0.52 aF/√Hz, over the specification's stretch level at slow_cold 85 °C.
     - serious
     - The low-pass has R1 = R2 = 2.1 MΩ with C1 = 10.5 pF and C2 = 4.7 pF a side (18 and 8 MIM units, 2.6 times the capacitance), a follower of 8/20 µm and sinks of 2/20 µm against flicker noise, at the same 4 µA. Gain ahead of the low-pass was weighed and not taken: half the Cf would swing the OTA outputs 0.1 V further on top of the reset step, past 0.63 to 0.87 V at slow_cold, halve the feedback factor and so need about twice the OTA's current to settle within the blank, and make one gain unit a 1.6 % step against the ±0.8 % budget. An attenuator after the chopper would need its own reference and current. The cost is area: the low-pass grows from about 20,100 to 43,600 µm² (estimate).
     - Project row ``channel_noise`` (``benches/channel_noise.sp``, at most 0.5 aF/√Hz, every corner at −20 and 85 °C), an estimate that says so: the amplifier's .noise at the odd harmonics of the carrier weighted by the chopper's waveform (a factor of 1.100 to 1.102 from PHI1's timing, against 1/√0.788 = 1.126 for white noise), with the low-pass's and followers' .noise at 100 Hz to 1 kHz in quadrature, R1's share raised by the blank, one rhigh checked against 4kTR. 0.274 to 0.404 aF/√Hz in the sign-off run of commit 6777083; the 0.35 aim is missed at 85 °C, where the amplifier alone gives 0.28 to 0.30 after the blank. The model's 100 ms records over four fixed seed pairs check the estimate (datasheet, Noise).
   * - F4
     - In the channel bench at tt the +25 fF level was still falling in its window (49.09, 48.63 and 48.32 mV over the periods ending at 200, 210 and 220 µs), about +0.3 % on the sensitivity, and no check saw it. In the overload bench at slow_cold −20 °C the output entered the 1 % band about 40 µs before each window ended, so a slow exit after the window would have passed.
     - serious
     - Both benches apply the trim's rule: a reading counts only when its last two carrier periods agree within 0.3 % of the step into it, or 0.1 mV. The channel bench reads 300 µs after the RST release and 250 µs after each sensor step, and fails its figure if any of its four readings still moves. The overload bench gives each shock 400 µs to recover in, 100 µs more than the row allows, and fails a reading before the shocks or at the end of a window that still moves (``naicap/post.py``).
     - channel bench at every corner (largest change over the last period 0.027 mV, at slow_cold, in the sign-off run of commit 6777083); ``test_output_moving_at_the_end_of_its_window_has_not_recovered``, ``test_reading_still_moving_before_the_shocks_fails``, ``test_run_without_room_after_the_last_shock_fails``; ``overload_recovery``.
   * - F5
     - The channel bench loaded a frame equal to the reset frame, and the supply and start-up benches loaded none, so OSIGN and OFS never passed from naicap_ctrl into the transistors.
     - serious
     - The channel bench reads the mid codes from naicap_ctrl's reset frame, then loads GAIN = 14, OSIGN = 1, OFS = 5 as a frame at 620 µs and reads the channel again at −25 and +25 fF. The sensitivity must rise by Cf(15)/Cf(14), which any wrong gain bit moves to 1.0 or past 1.04, and the offset must move by five units on INP, −9.5 to −13.5 fF over the MIM corners, where one unit is 2.3 fF. The codes in use are also read back through SDO.
     - channel bench at every corner in the sign-off run of commit 6777083: ratio 1.0154 to 1.0163, offset shift −10.7 to −12.2 fF, readback errors 0; ``channel_tt`` and ``channel`` fail on any of them.
   * - F6
     - From a clean reset in Icarus, a 9-bit frame loaded a stale bit of the frame before, an 11-bit frame loaded shifted codes, and a CSN pulse without SCLK latched the old frame again and reset the channel for 4 carrier periods. Nothing outside showed it.
     - serious
     - A frame begins with a command bit and its bits are counted. A write is exactly 11 clocks, and any other write, or a CSN pulse without SCLK, is refused: the codes in use stay, RST is not restarted and the sticky flag REFUSED is set. A 12-clock read shifts the codes in use, as copied into the PHI1 domain, and REFUSED out on the new pin SDO, changes nothing and clears the flag. Besides the Gray count of writes, a compare of the latched frame with the codes in use crosses into the PHI1 domain through two flip-flops, so the last write is applied however many writes come between two PHI1 edges or while PHI1 is stopped. The flow times SDO against SCLK.
     - ``logic_bench`` (9, 10 and 12-bit writes, a CSN pulse without SCLK, reads before and after a copy, a read cut short, 32 and 33 writes between two PHI1 edges, 40 and 64 writes with PHI1 stopped); ``ctrl_frame`` reads GAIN = 5, OSIGN = 1, OFS = 9 back through the routed netlist at every corner; the channel bench reads GAIN = 14, OSIGN = 1, OFS = 5 back; the flow bench prints ``sdo_setup_slack_ns``.
   * - F7
     - With RSTN high from time zero, GAIN, OSIGN and OFS stayed unknown and a frame did not clear them, while RST read a known 0, because an ``if`` on an unknown condition takes its else branch in simulation.
     - minor
     - The next-state logic uses the conditional operator, so an unreset state stays unknown in simulation as it is in silicon. The datasheet requires RSTN low while the supply ramps, in the pin table and under power-up.
     - ``logic_reset``: the reset test prints the outputs with RSTN never asserted (all unknown, also after a write and a read) and fails if RST reads a known level while the codes are unknown; ``test_logic.py`` plants the old style.
   * - F8
     - At tt the model read +0.98 % at GAIN = 0 and −0.05 % at GAIN = 31 against the transistors, because the model took its fixed feedback from the array bench's Cf, which leaves out what the rest of the amplifier adds, and the agreement bench looked at the mid code only.
     - minor
     - The model's fixed feedback is now the array's step times the fixed units that the charge amplifier's own square-wave windows at codes 0, 15 and 31 give (``model_ca_tran.sp``): 49.3 to 49.5 units over the corners, 49.4 units of 2.37 fF at tt, about 1.8 fF more than the array alone. The model bench's transistor run is one ngspice session at GAIN = 15, 0 and 31, with RST on each change and each reading settled, and the model runs the same segments.
     - ``model_agreement`` at the mid code and the project row ``model_code_ends`` (at most 2 %) at both ends, every corner. In the sign-off run of commit 6777083 the mid code reads within 0.56 % and the ends within 0.64 %; at tt +0.26 % at GAIN = 15, +0.64 % at 0 and +0.29 % at 31, a slope of 0.35 % over the code where it was about 1 %.
   * - F9
     - With both chopper switches open the low-pass input had no dc path, so at the operating point OUTP started at 0.035 V (tt) and 0.011 V (slow_cold) and the output common mode took 60 to 130 µs to come up.
     - minor
     - Not fixed. A path was built and taken out again: an isolboxed NMOS diode stacked on the low-pass's bias diode set a rest level, and an NMOS of 0.5/20 µm from it to each input held the open input there (output 0.33 V at once, within 10 mV of its level in 45 to 70 µs, no gain cost). With it, every supply-ramp start at slow_cold (the start-up bench's ramp and the restart bench's start without reset) stopped with "timestep too small" in the follower's isolation diode at every setting tried, including the start-up bench's old reltol 1e-4. The operating point at 0 V of supply put the followers' gates near 0.8 V through that path, fed by the bench's 1 µA into IBIAS. Without the path the same runs pass. Every session now takes its first reading no sooner than 130 µs after it starts, by which the common mode has come up.
     - The trim, channel and supply benches' state checks on the output common mode (0.36 to 0.48 V) at every reading.
   * - F10
     - An OTA output failed a state check only within 0.1 V of a rail, and the output common mode could sit anywhere in 0.2 to 0.7 V, while the datasheet gives 0.37 to 0.47 V.
     - minor
     - Every trim and linearity reading, the channel bench and the supply bench hold the output common mode to the datasheet's range and both OTA outputs to its linear range of 0.63 to 0.87 V.
     - ``tests/test_spice.py`` (levels just outside each bound); every whole-channel run.
   * - F11
     - No supply rejection figure existed, although the input cascodes' gates sit on VDD and naicap_ctrl switches on the same VDD.
     - minor
     - ``make psrr`` runs the channel with naicap_ctrl clocking and 10 mV of supply ripple, a sine at the carrier in phase with CAR, a 20 ns dip at each edge of PHI1 and PHI2, and a sine at 1 kHz, and refers each to the input in aF per mV of ripple. The figures are in the datasheet.
     - ``make psrr`` at tt on commit 6777083: a carrier-synchronous sine moves the reading by −5.8 aF per mV of ripple, dips at the phase edges by −2.1 aF/mV, and a 1 kHz sine appears at 0.50 aF/mV, 60 dB below the ripple at the output.
   * - F12
     - The OTA's CMFB sense devices and output sinks were neither interleaved nor given dummies, the input pair was common-centroid along one row only, the array's P-side fixed units had their centroid at column 8.61 against the N side's 8.5, and the OTA's size notes still gave the currents at a 1 µA bias.
     - minor
     - The CMFB sense devices, output sinks, CMFB tails and NMOS output cascodes are single-finger units interleaved ABBA between dummies, and the input pair is common-centroid over two rows (M1 M2 M2 M1 over M2 M1 M1 M2). The array's N-side bit 0 moved, so the two sides' fixed centroids sit 0.04 columns apart (8.61 and 8.57). The size notes give the operating point at 1.5 µA: pair 10.5 µA a side, tail 21 µA, output branch 1.5 µA, 31 µA in all.
     - ``signoff run signoff/naicap_ota.toml`` and ``signoff/naicap_cfarray.toml`` (DRC, LVS, the OTA's gain row, ``cfarray_unit_crossed`` caught).

Cost of the sign-off
--------------------

The sign-off counts its cost in CPU, because CI may have 2 cores. Every change of simulator settings below was measured on one bench at one point against the old settings and against a run at tight tolerances (reltol 1e-4 with the default chgtol of 1e-14 C and 200 ns steps, or tighter), and a setting was kept only where the bench's figures stayed within its own resolution. CPU times were read on this 8-core machine with other runs beside them, and the same run repeated on a loaded machine scatters by 10 to 20 %, so they are ratios to hold loosely.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Bench and point
     - Settings
     - CPU and figures
   * - channel bench of commit a64f318 at tt, 420 µs with naicap_ctrl
     - reltol 1e-3 (old); tight: reltol 1e-4, chgtol 1e-16
     - old 89 s, 8089 timepoints, 1048 rejected, 1.92904 mV/fF; tight 367 s, 1.92821 mV/fF
   * -
     - chgtol 1e-12
     - 45 s, 5194 timepoints, 2 rejected, 1.92895 mV/fF
   * -
     - chgtol 1e-12 and trap, or reltol 2e-3
     - 50 s and 44 s, no gain worth the change
   * -
     - chgtol 1e-12 with steps of at most 400 ns or 1 µs
     - 34 and 30 s, 1.92982 and 1.92988 mV/fF, 0.09 % above the tight run
   * - trim point at tt, 1.08 V, −20 °C
     - old; chgtol 1e-12 with 400 ns, 1 µs and 2 µs steps; tight (reltol 1e-4, 200 ns)
     - old 137 s, held sensitivity 1.9836 mV/fF, offset 0.3497 fF; 400 ns and 1 µs steps 79 and 64 s, 1.9841 mV/fF, 0.3497 fF, the same codes; tight 1.9823 mV/fF, 0.3497 fF. On the redrawn OTA, 1 µs and 2 µs steps read 1.9843 and 1.9844 mV/fF and 0.3273 and 0.3274 fF, and the sessions keep 2 µs.
   * - overload at slow_cold and fast_hot, −20 °C, 1.32 ms
     - reltol 1e-4 (old); the same with chgtol 1e-12 or 1e-13 and steps of at most 100 ns
     - 410 s a run at the old settings; 191 s with chgtol 1e-12 at slow_cold, which stopped at fast_hot; 288 and 321 s with chgtol 1e-13, the same recoveries (267.45 µs and 137.45 µs on the redesigned low-pass) and readings within 0.05 %. reltol 1e-3, chgtol 1e-12 or 1e-13 with 200 ns steps, trap, gmin 1e-15 and rshunt 1e15 each stopped in the low-pass's isolation diode during the shock.
   * - restart at slow_cold
     - reltol 1e-3 with chgtol 1e-12; reltol 1e-4 with chgtol 1e-12, 200 ns and 1 µs steps
     - at 1e-3 the start without reset read 0.95 % against 0.10 %; at 1e-4 235 s and 195 s, reading 0.110 and 0.101 % (norst) and 0.455 and 0.441 % (displaced), against 0.101 and 0.449 % in the sign-off of commit bdad562, all before the low-pass was redesigned
   * - start-up, three runs at each corner
     - reltol 1e-4 (old); the same with chgtol 1e-12, with 200 ns or 1 µs steps; reltol 1e-3 with chgtol 1e-12
     - 602 s a corner against 201 s with chgtol 1e-12 and 200 ns steps, settle 270 µs and early start 0.157 against 0.163 % at slow_cold; with 1 µs steps, or at reltol 1e-3, the early start stopped at slow_cold in the low-pass's isolation diode
   * - model's square-wave block run at tt
     - chgtol 1e-12 with 100 ns steps against 20 ns steps
     - 26 s against 65 s, windows within 0.01 %

The clean-clone ``.ci/run`` of commit 6777083 printed 170 CPU-minutes (168.3 user, 1.9 system) on this 8-core machine, against 228 to 263 for the same content before these settings and 485 on the review's machine, and 1804 s of wall time for ``signoff/naicap.toml``. A second clean-clone run, of commit 8d4fe4d, gave identical figures in 205 CPU-minutes and 2143 s. It does not meet the 120 CPU-minutes that a 2-core CI needs. The benches' shares in that run, from the times of their run folders:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - CPU-minutes
     - Runs and transient
   * - trim
     - 71
     - 44 points, 1.02 to 1.26 ms each, 47.3 ms in all
   * - overload
     - 27
     - 6 runs of 1.32 ms at reltol 1e-4
   * - linearity
     - 12
     - 6 points, 1.35 to 1.83 ms each
   * - start-up and restart
     - 20
     - 3 runs of 1.5 ms with naicap_ctrl and 3 runs of 1.9 ms, at reltol 1e-4
   * - channel
     - 8
     - 3 runs of 1.23 ms with naicap_ctrl
   * - model, and the chopper fault that reruns it
     - 7 and about 7
     - 3 runs each of block runs and 0.87 to 1.11 ms of transistor session
   * - the rest (block benches, logic, flow, faults, build, tests, drawn cells)
     - about 18
     -

A whole-channel run now costs about 100 s of CPU per ms of transient at reltol 1e-3, and most of its timepoints follow the six edges of each carrier period (64 % within 100 ns of them in the review's profile), so the CPU goes with the transient that the rows need: 47 ms in the trim alone. Within the rows, corners, points and samples as they stand, what is left is fewer timepoints at the edges, which no setting tried here gave without losing accuracy or convergence.
