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
