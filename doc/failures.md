# Design failures

Each entry is a failure met while designing the channel, with its cause and the fix that is now in the design. Figures come from `signoff sim` runs of the block benches on the schematic netlists.

## OTA (naicap_ota)

**Output common mode 40 to 47 mV high.** The sink that sets the folding bias ran at 0.8 V of drain voltage against 0.36 V on the IB diode, and at L = 4 µm an NMOS has a gain of only about 50, so the fixed PMOS current came out 5 to 9 % high. An input-replica device now gives that sink the tail's drain voltage, with cascoded PMOS replicas, and the output common mode is within 3 mV of VCM.

**Open-loop gain of 57 to 61 dB.** The output sinks were in triode (0.13 V) and the input pair's low output resistance loaded the folding node. An input cascode, L = 2 to 3 µm PMOS devices, L = 8 µm sinks and 0.3 V across the sinks brought it to 76 to 83 dB at every corner but slow_cold at 85 °C (see the open items in the datasheet).

**Noise of 31 to 34 nV/√Hz when hot.** Input flicker noise rises at low drain voltage, and the weak-inversion PMOS sources add their own. A 40/0.35 µm pair at 7 µA per side with 1 µA output branches and longer PMOS devices gives 18 to 27 nV/√Hz.

**Gate leakage of 3 to 8 pA per input.** The input cascode had pulled the pair's drains down to their gate voltage, so both overlap tunnelling currents added. The cascode gates now sit on VDD and the pair uses L = 0.35 µm, which gives 0.35 to 1 pA.

**Common-mode phase margin down to 45°.** The long-channel CMFB mirror put a pole near 4 MHz. Its share is now 1.5 µA with a 1:1.5 mirror, which gives 55 to 59°.

**Outputs stuck at VDD after power-up.** With only the subthreshold feedback as a dc path, the summing nodes start near 0 V, the input pair is off and the outputs sit at VDD for milliseconds. RST must be held high while the supply comes up, and the start-up bench does so.

## Chopper and low-pass (naicap_demod, naicap_lpf)

**False operating point with the isolation well on VDD.** ngspice settled on outputs at −0.93 V and an internal diode at −9.8 V, with no warning, because of the isolbox model's steep breakdown at 9.7 V behind 500 kΩ. The isolation n-well is now tied to the follower's source, which keeps the p-well isolated and gives the right operating point at every corner.

**Stale currents in a dc sweep after a transient.** A dc sweep run after a transient in the same ngspice session read about 1 µA of stale current through the isolbox's junction capacitances (gain 0.929, 2.5 mV offset). Benches run the sweep before any transient.

**Follower gain 2 % low.** A plain long-channel sink had 0.46 µS of output conductance against the follower's 25 µS. A composite sink brought it to about 0.12 µS and the gain to 0.98.

**f0 8.7 kHz and Q 0.665.** rhigh's own distributed capacitance (about 160 fF per resistor) and the 0.98 follower gain were missing from the hand design. The capacitors were rescaled and C1/C2 raised from 2 to 2.33.

**Gain lost at the end of each phase.** With each phase ending exactly at the carrier edge, the switches opened about 5 ns into the falling clock while the charge amplifier's output was already moving, and 0.5 to 0.9 % of the gain was lost. The bench phases now fall 50 ns ahead of each carrier edge.

## dc feedback, arrays and bias (naicap_dcfb, naicap_cfarray, naicap_bias)

**dc feedback gate lagging the output.** The first pseudo-resistor, 16 units of 0.5/2 µm, put about 60 fF on the shared gate node. On falling output edges the 6 nA replica sink slewed that node slowly, so it lagged by up to 100 mV, and the gate area coupled OUT into IN like 2.4 fF of extra feedback. The channel lost 3.6 % of its gain with 0.6 % nonlinearity, and a 200 fF bootstrap capacitor did not help. Narrow units (six 0.15/2 µm in series, 14 in the replica) cut the gate area about ten times, and the loss fell to 0.9 % with 0.11 to 0.17 % nonlinearity.

**dc feedback mirror ratio 5:1 instead of 10:1.** A plain NMOS diode at 50 nA sat at only 35 mV at fast_hot, where this NMOS has a low threshold, and short-channel effects at the 0.45 V output did the rest. Self-cascoded mirror pairs fixed it.

**Bias outputs 16 to 22 % high.** The NMOS mirror's two sides sat at 0.3 V and 0.6 V of drain voltage. The same self-cascode brought every output within 3.3 %.

**Feedback switch of 64 kΩ at slow_cold.** At ss and −20 °C the NMOS cannot pass 0.6 V (about 850 kΩ), so the PMOS carries it. A 3 µm PMOS gives 21.5 kΩ.

## Trim

**Gain pick one code off.** The plan's trim measured the predicted code and its nearer neighbour and kept the better. A pytest case whose gain bends by 1 % over six codes showed it picking code 9 where a full search picks 10. The trim now predicts again from the better measured code and measures that code too if it is new, at most two more rounds.

## Benches

**Sensor imbalance as a behavioural charge.** The first fixture modelled the imbalance as a B-source current ddt(ΔC·V). The channel's output then moved by 5 to 20 % with the integration method and tolerance (54.9 mV with gear at reltol 1e-4, 52.5 mV at 1e-3, 64.8 mV with trapezoidal), because the source's charge was not conserved. With plain capacitors all three agree within 0.05 % (48.2 mV at tt for 25 fF), so the fixture now uses capacitors, and a run that steps the imbalance switches 12.5 fF capacitors in and out.

**Operating point with the reset open at −20 °C.** The small-signal benches failed to find an operating point at −20 °C, or found one with 150 mV to 1 V across the dc feedback when gmin was changed, while the carrier sat at its static 0.45/1.05 V levels. With the carrier at its mean of 0.75 V (the fixture's `swing=0`), tt and slow_cold converged.

**Latched operating point at fast_hot and −20 °C.** With the reset open the channel has a second dc state: summing nodes near 0.2 V, outputs at 1.29 V, and the pseudo-resistor chain cut off because its gate follows OUT. At fast_hot and −20 °C gmin stepping failed and the transient fallback landed there (1.1 V across the dc feedback). Nodesets on every node, a leak to VCM and removing the isolbox did not help. The small-signal benches now solve with the reset closed, open it, and solve again from that point at reltol 1e-2. At the other points this gives the same corner and phase within 0.1 %. The latched state is real, so RST must be high at power-up.

**Common-mode loop that could not be opened.** The CMFB senses the OTA's outputs inside the cell, so an injection at the cell's pins sees a loop gain of about −46 dB and no crossing. The stability bench drives VCM instead and takes T = H/(1 − H).

**Stability check that failed a good loop.** The first stability bench called a loop inverted when the real part of its loop gain at 1 kHz was below 1, but below the high-pass corner that loop gain lies near −90°. The bench now reads the phase at 100 kHz, which lags for a loop of the right sign and leads for an inverted one, and reports −180° when there is no unity-gain crossing.

**Noise figure not measured.** `meas` does not work on a noise plot, and ngspice numbers plots across analyses. The noise bench runs one frequency point and reads `onoise_spectrum` from the noise plot directly.

**Slow whole-channel runs.** A 400 µs channel run took 90 s with a 20 ns step limit and gear at reltol 1e-4. A 200 ns limit and reltol 1e-3 gave the same output within 0.05 % in 21 s for 300 µs, and the output is settled to 0.03 % at 250 µs, so the channel runs now last 300 µs.

## Drawn OTA (layout/naicap_ota.tcl)

**Stale layout reused.** A `.mag` file left in `build/layout` from an earlier drawing was loaded under the new one, so an old layout was overlaid or only one cell was written. The script now deletes it first and writes only the GDS.

**Devices off their grid.** Magic's generator centres a device on its poly, not on its diffusion, so every device sat 0.095 µm low and the kit's deck found 219 M1.b errors. Devices are now placed with that offset.

**Drain vias against the gate strap.** On fingers narrower than 0.4 µm the drain via came too close to the gate strap. The via now moves aside on such fingers, and the gate strap spans the gates only.

**Figure from a netlist being rebuilt.** An amp_ac run made while the cells were being netlisted again gave a gain error of −95 %. A rerun on the finished netlist was clean, so runs and builds no longer share a tree.

## Leaf schematics

**Instance order moved a figure.** A first redraw of the chopper had the same devices in another order, and its loss went from 0.11461 % to 0.11528 % through the order of the equations alone. Writing the instances in the old order gave an identical netlist and the same figures, and it keeps each seeded mismatch sample the same die.

**Missing slice symbol passed.** A slice symbol referenced by its bare name is not found, because the kit's xschemrc does not search the project's `xschem/` folder. xschem still exits 0 and writes `IS MISSING` lines, and the netlist check passed. The symbol is now referenced as `xschem/naicap_ofsslice.sym`, and the Makefile fails on `IS MISSING`.

## Benches and sign-off time

**A sign-off too long for a 2-core machine.** Each trim reading was a run of its own, 300 µs from power-up, so one trim point took 13 runs and the sign-off simulated about 200 ms of whole-channel transient. A trim point is now two ngspice sessions, one at 1.2 V and 27 °C and one at the point, each a single transient that is stopped between readings while codes, RST and the sensor switches are altered. A reading is taken when the output has settled after its own change, which takes 90 to 190 µs after RST and 180 to 200 µs after a step of the sensor.

**Neighbour code measured in half the trim points.** The trim measured the neighbour of the best code whenever the new prediction lay within 0.05 code of half-way, and at tt and 1.32 V, 85 °C this happened in 4 of 8 samples, each time adding 355 µs. The predictions from mid code agree with the measured codes within about 0.03 code, so the band is now 0.02 code.

**One mismatch sample stopped at a chopper edge.** IBIAS was fed by an ideal current source, with nothing on the pin but the bias diode's gates. At reltol 1e-3 one sample stopped at 36 µs with "timestep too small" at that node, and the same sample ran at reltol 1e-4. The fixture now gives the bias source the 1 pF that a real source and pin have.

**Margins from an unchecked operating point.** The small-signal benches solved with the reset closed and then opened it, assuming the next analysis would start there. Each ac or noise analysis solves its own point again. The benches now keep the point that each analysis used (`option keepopinfo`) and fail the figure when the summing nodes or the outputs sit more than 50 mV from VCM.

## dc feedback (naicap_dcfb), second design

**Replica node 14 mV above its target.** The PMOS mirror that feeds the replica's node ran 20 % high, so the high-pass corner fell from 2.6 to 1.5 kHz. The replica went from 14 to 10 units, which brought the corner back to 2.3 to 2.4 kHz at tt.

**Series pairs in one order only.** With IN and OUT on the two gates of a series pair in one order, the top device's drain weighted OUT above IN, and the replica's node moved by 6 mV in one carrier phase and 13 mV in the other. Both orders in parallel cancel it.

**Replica node lagging at the carrier edges.** A 10 nA tail in the buffer rectified +4 to +9 mV at full scale. A 20 nA tail with 15 nA sourced into the node brought it to +2 to +3 mV.

**Start-up reference run stopping.** The start from the operating point, solved after the ramp run, stopped with "timestep too small" in the low-pass isolation diode. It now runs first.

## Drawn feedback arrays (layout/naicap_cfarray.tcl)

**Smallest MIM drawn without a via.** Magic's cap generator insets the contact by 0.2 µm, so a 1.14 µm MIM got no Vmim. The script draws the units with `cap_surround 0`.

**Generator devices failing the kit's deck.** With guard rings and gate contacts on one side, the switch transistors broke pSD.i/j, Metal2 spacing and the Metal1 and Metal2 minimum areas. `set_y_to_guard 0.6`, `gate_to_polycont 0.4` and pads drawn by the script fixed them.

**Cf 15 % high when extracted.** TopMetal1 over each unit must be at least 1.64 µm wide, so it lies over the unit's Metal5 ring (about 0.29 fF a unit), and dummy units with both plates on the summing node added about 0.33 fF to each unit beside them. The channel read 1.73 mV/fF at mid code. The dummies are now on VCM behind a VCM Metal5 grid, and the fixed units went from 55 to 49 a side to take up the 0.21 fF that each unit still carries. Extracted Cf(15) is 150.8 fF at tt (naicap_cfarray sign-off of commit e0b9da4).

**Uneven code steps (1.07 to 3.37 fF).** Bit tracks passed under summing-node metal at the bottom dummies and the strip ends. With the VCM grid and VCM plates under every strip and bar, the steps lie within 0.08 LSB.

**VCM Metal5 lines too close to the unit plates.** The lines in the gaps were 0.50 and 0.51 µm wide, 0.215 µm from the units' Metal5 plates. Both are wider than 0.39 µm and run side by side for 2.35 µm, so M5.e asks 0.24 µm: 640 spaces broke it, though the kit's KLayout deck as installed flagged none. The lines are now 0.46 µm wide in the column gaps and 0.45 µm in the row gaps, 0.24 µm from the plates.

**49 fF between INP and INN.** The two sides' TopMetal1 strips alternated column by column. The sides are now grouped, with a VCM TopMetal1 column between them.

## Channel with the drawn core

**Phase over 5° at 85 °C.** With the drawn array in the channel, the charge amplifier's phase at the carrier read 5.29 to 5.37° at 85 °C (3.2 to 3.4° at −20 °C), against 0.86° with every cell on its schematic. The array's VCM grid puts 130 to 150 fF from each output to VCM and 49 fF between the outputs, and the OTA's closed-loop bandwidth fell with that load. naicap_bias now gives the OTA 1.5 µA instead of 1 µA, and the phase read 3.2 to 3.4° at 85 °C at slow_cold and fast_hot.

**Nonlinearity over 0.5 % FS when cold.** The first full run with the new dc feedback read 0.53 % FS at fast_hot −20 °C (0.64 % with every cell on its schematic). The soft minimum makes the chain conduct much more at the peaks of the full-scale signal, and the amplifier's droop grows with the signal. A replica of 12 units instead of 10 lowers the chain's conductance by a sixth, and the staircase now holds each level to 0.1 % of its step; one run at fast_hot −20 °C then read 0.49 % FS.

**Overload runs stopping when cold.** At −20 °C and reltol 1e-3, all three overload runs stopped during a shock with "timestep too small", in the low-pass isolation diode or at VCM. The overload bench runs at reltol 1e-4, which ran through at tt −20 °C (recovery 187 µs).

**A bench edited during a sign-off run.** Six mismatch points of a sign-off run failed with "unknown subckt" because the session code was being edited while the run imported it. Sign-off runs now use a clone of their own.

**Start-up run stopping at slow_cold.** In the clean-clone run of commit d0bca8e the start-up bench stopped at slow_cold, 10 µs into the supply ramp, with "timestep too small" in the low-pass isolation diode, so the start-up rows had no value there. The start-up bench now runs at reltol 1e-4, as the overload bench does, but in the run of commit b566b51 the transient's operating point then failed at slow_cold. The cause was the bench, not the circuit: it took the full supply for its later runs from an `op` at t = 0, where the ramp holds VDD at 0 V. At slow_cold that `op` did not solve, the supply value was left undefined, and the runs after it were fed a broken supply. The bench now takes the supply from the point's parameter (`.csparam`), and at slow_cold it read 210 µs to settle, 0.09 % without RST and 0.44 % from the displaced state (`signoff sim signoff/naicap.toml startup --corner slow_cold`, commit 3991419).

**Overload reading taken before the channel had settled.** At slow_cold −20 °C the output was still falling by about 1 mV from power-up when the overload bench took its reading at 160 to 200 µs, so the output came back to its settled level 1.4 % below that reading and the bench reported no recovery. The shocks now start at 300 µs, after the reading at 260 to 300 µs.

**A second gain code read at most typical dies.** In the trim runs of commit 91ee54b, 20 of the 36 points at tt read two gain codes, 0.33 ms more each, which put the sign-off over its 70 ms of transient. The first code is predicted from the mid-code step between the two dies (+30 to −30 fF), but the codes are judged on the step from +30 to +50 fF with the offset cancelled, and the channel's even-order nonlinearity makes that second chord's sensitivity 0.26 to 0.74 % higher. The prediction landed about 0.3 code low, often on the wrong side of half-way. `make gaincode` showed that the trim model itself holds: 1/S is straight in the code within 0.13 %, with 49.7 to 50.0 units fixed. The first code is now aimed with the chords' mean ratio, 1.005; every code is still chosen from measured sensitivities.

## Control logic (naicap_ctrl) and its flow

**False unknowns in the reset test.** Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known, so the first reset test counted 491 unknown outputs and the stand-in channel held its output at 0. The benches test the reduction XOR of the outputs against `1'bx` instead.

**RST timed from the wrong event.** The logic bench first timed the release of RST from the last visible change of the codes. Two frames on either side of a PHI1 edge copy the same frame twice, and the second copy restarts RST without changing a code. The bench now times the release from the latch of the last frame.

**A loose timing check.** The first bench accepted the copy on the second or third PHI1 edge after a frame, so an RST of three periods passed the single-frame cases. The bench now requires the third edge, with one edge of slack only for a frame latched on an edge.

**Router stuck at the pin exits.** With pins on all four edges, a Metal3 spacing violation between the CSN and PHI1 pin exits and the supply ring's via stacks survived about 14 iterations of the detailed router, and the flow took 337 s. The pins are now on the top and bottom edges only, and routing converges in about 4 iterations (about 65 s for the whole flow).

**RSTN's paths to the serial registers unconstrained.** An input delay on RSTN against PHI1 put those paths under the asynchronous clock groups, which cut them, and with no input delay `check_setup` warned. RSTN has an input delay with no clock and a 5 ns maximum delay on its paths.

**Fill after detailed routing.** The stock flow placed fill after the router, so the router's report did not cover the filled block. Fill is placed before detailed routing.

**Co-simulation image not found.** With a path from the project's root in d_cosim's arguments, ngspice, which runs in the run folder, could not open the compiled logic, and the run went on with every output at 0. Only the bench's code checks caught it. The generated subcircuit names the image under `$ROOT`, which signoff links into the run folder, and the command benches put the root in themselves.

**Operating point with RST open.** d_cosim holds every output low at t = 0, so the channel's operating point was solved with RST open and GAIN = 0. The outputs that are high in reset come out of the logic inverted and are inverted back in their own bridge, so the operating point sees the reset state (RST and GAIN[3:0] high).

**A slow channel run with the logic.** Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, and the channel bench took 143 s instead of 52 s at tt. The benches with the logic set `xtrtol=7`, which gave 88 s with the sensitivity 0.05 % from the other run.

**An unknown output read as a valid 0.** With RSTN never asserted, a bridge put half the supply on an output buffer's input and the pin read 14 mV. The subcircuit drives a node `unknown` high while any output of the logic is unknown, and the channel bench fails on it.

**The co-simulated logic runs once a session.** The start-up bench ran three starts in one ngspice session. Icarus's engine cannot be restarted in a process, so from the second start the logic's outputs stayed at 0 and the ramp read 0 V. The start-up bench is now a command that runs the deck once for each start, and a run that prints the co-simulator's warning fails.

**The flow bench emptied the routed netlist under the channel benches.** In the clean-clone run of commit 229cbc5 the flow bench, which empties its work folder before it starts, ran in build/flow beside the start-up, model and routed-logic benches, which read the compiled logic from there. Their later runs found no image: at tt and slow_cold the logic's outputs stayed at 0, and at fast_hot ngspice waited for the co-simulator until the run was stopped by hand. The flow bench now works in a folder of its own run folder, and build/flow is written only by the build.

**A warning of ngspice taken as a failure.** In the clean-clone run of commit acd2fcc the start-up command failed at slow_cold, because it read "Warning: Dynamic gmin stepping failed" as a failed run. At t = 0 of the supply ramp the operating point does not solve there, ngspice goes on to its transient operating point, which solved, and the run wrote its waveform. The command now passes the warnings of failed gmin and source steps and still fails on an aborted transient, a step too small or a co-simulator that did not start (`signoff sim signoff/naicap.toml startup --corner slow_cold`, commit bdad562: settling 260 µs).

**Standard cells as transistors in the channel runs.** The routed netlist was first converted into the kit's standard cells in transistors for the channel benches. With the PSP models the flip-flops stopped with "timestep too small" at every setting tried (gear at reltol 1e-3 and 1e-4, trtol 1, cshunt), a 5-bit counter missed clock edges at coarse time steps, and one run that went through cost about 200 s of CPU for 100 µs of the logic alone and did not load its frame. The logic now runs event-driven inside ngspice, and only its output drivers are transistors.

## Real-number model

**Charge amplifier gain from the ac run.** The small-signal gain at 100 kHz differs from the gain that the chopper sees on the square wave, by −1.3 % at tt, +2.1 % at slow_cold and −4.3 % at fast_hot, and the model missed the transistors by up to 4.8 %. The gain now comes from a square-wave transient of the charge amplifier alone, read over the chopper's windows, with the high-pass droop that the model adds itself divided out.

**Amplifier offset taken as gain.** At slow_cold the transistors read +46.03 and −45.28 mV, and an offset of 0.2 fF in a single-polarity reading gave +1.8 %. The square-wave run now reads +25 and −25 fF; the difference gives the gain and the sum the offset.

**Low-pass blank as a unity-gain state.** Modelling the chopper's blank as "input equals output over gain" changed the filter's damping, and the model had not settled 200 µs after a step at slow_cold. The Sallen-Key is modelled with its two capacitor nodes, and R1 is open during the blank.

**Low-pass noise on one node.** The low-pass resistors' noise, injected at one node of R2, acted as a current into C2 and gave 2.2 µV/√Hz where about 1 µV/√Hz was expected. The source now sits in series with R2, and a test holds the density.

**A signed error under a maximum.** The agreement row has only a maximum, so a model that read 4.8 % low passed it. The bench prints the error's magnitude as the row's figure and the signed error beside it.

**The model's run and the logic's reset.** With naicap_ctrl in the channel bench, RST falls near 91 µs instead of 20 µs, and the model's run kept its 20 µs. The model bench now takes the release from the transistor run (`rst_release_us`).

## Review of the signed-off channel

**Readings taken on a falling output.** The channel bench read the +25 fF level 130 µs after RST fell, where the output still fell by 0.3 mV a period at tt. At slow_cold the low-pass's overshoot peaks about 120 µs after the release and then creeps back over 200 µs, so a rule that looks at two periods alone would also have passed a reading on that peak. The bench now reads 300 µs after the release and 250 µs after each step, and fails its figure when a reading's last two periods differ by more than 0.3 % of the step or 0.1 mV.

**Overload windows with no room after the return.** Each shock had 300 µs to recover in, exactly the row's limit, so a return at 290 µs had one period in the band and a slow exit after the window went unseen. Each shock now has 400 µs, and a window that ends still moving counts as not recovered.

**chgtol against the isolation diode.** chgtol 1e-12 halved the CPU of the channel runs, but at reltol 1e-3, or at 1e-4 with 200 ns steps, the overload run at slow_cold −20 °C stopped during the shock with "timestep too small" in the low-pass isolbox's substrate diode, and so did the early start-up run. reltol 1e-4 with chgtol 1e-12 and steps of at most 100 ns runs the overload through with the same recovery. At reltol 1e-3 the start without reset read 0.95 % instead of 0.10 %, so the restart and start-up benches stay at 1e-4.

**The model's fixed feedback from the array alone.** The model took Cf at code 0 from the array bench, which leaves out what the rest of the amplifier adds, so its sensitivity fell 1 % too steeply over the code. The fixed part now comes from the charge amplifier's own windows at codes 0, 15 and 31, and the model bench compares both ends of the code.

**A dc path for the low-pass input that stopped the supply ramps.** An NMOS path from a stacked bias diode to each low-pass input held the open input near its rest level, but every supply-ramp start at slow_cold then stopped with "timestep too small" in the follower's isolation diode, at reltol 1e-4 with the default chgtol too. At 0 V of supply the operating point put the followers' gates near 0.8 V through the path, fed by the bench's 1 µA into IBIAS. The path was taken out; the sessions' first readings wait 130 µs for the common mode instead.

**Output common mode checked before it was up.** With the state checks held to the datasheet's output common mode, the trim's held session at slow_cold failed at its first reading, 90 µs after the start, because the common mode was still rising from the low-pass's open input (0.334 V). No session reads before 130 µs now.

**Common-mode margin from a driven VCM.** VCM also biases the folding sources' replica and couples to the outputs through the drawn array, so H/(1 − H) with H taken at VCM overstated the common-mode margin (77.9 to 91° against 63 to 71° from a break of the loop). The OTA now has a 14 Ω rsil link between the CMFB's diode side and its control node, and the stability and OTA benches break the loop across it with voltage and current injection.

**An output riser beside an input.** In the OTA's two-row pair, the INP riser on Metal4 first ran beside OUTN's and added 1.33 fF from OUTN to INP, 0.9 % more feedback on one side through a path that the probes at the OTA's pins do not open, and the common-mode loop gain at 1 kHz read 48.8 dB instead of 54.8 dB. The input risers are now drawn first, with VSS beside them.

**Follower output level moved with its shape.** A 16/8 µm follower put the low-pass's output common mode at 0.54 V at tt and 6/24 µm at 0.37 V, because the threshold depends on the length more than W/L suggests. 8/20 µm gives 0.39 to 0.47 V over the corners.

**The ac sensitivity under-reads the channel.** With PHI1 held high, the low-pass's input resistor loads the amplifier at 100 kHz, which it does not do in operation, where the chopper hands it a dc level. At 1.8 MΩ the ac sensitivity fell 2.3 %, so the channel noise bench, which refers its noise through it, errs high.

**One figure name in two block decks.** The low-pass's baseband density was first printed as `out_noise_nv`, which amp_noise already prints, and the model merges the block figures by name. It is `baseband_noise_nv` now.

**Clock tree padded through CSN as data.** The first frame counter took CSN into the SCLK domain as an enable. Synthesis merged it into the bit count, the clock tree builder traced CSN through that gate and inserted 416 delay buffers, and the detailed router was still at 466 violations after 14 minutes. CSN now clocks flip-flops only, marks on its falling and rising edges frame the bits, and the flow finishes in 92 s with 12 hold buffers.

**Back-to-back frames with no CSN high time.** With a frame marked on both CSN edges, a CSN rise and fall at the same instant is a race, and a read right after a write returned zeros in the first bench runs. The datasheet and the constraints require CSN high and low for at least 100 ns, and the bench keeps CSN high for one SCLK period between frames.

**X-optimism in the logic.** An `if` on an unknown condition takes its else branch in simulation, so without RSTN the channel's RST read a known 0 while the codes were unknown. The next-state logic uses the conditional operator, and the reset test fails when RST reads known while the codes are unknown.

**OTA bench voided by unsaved probes.** The common-mode loop's new probe vectors were left out of the OTA bench's `.save` list, so its measures found no data and signoff voided the run. They are saved now.
