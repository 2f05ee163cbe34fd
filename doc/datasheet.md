# naicap datasheet

naicap reads a capacitive MEMS accelerometer. The sensor's common electrode is driven by a 100 kHz carrier, and the macro gives a differential dc output of 2 mV/fF of C1 − C2 over ±50 fF. Its input-referred noise at baseband is 0.27 to 0.40 aF/√Hz over the corners (an estimate from .noise, see Noise). It runs from one 1.08 to 1.32 V supply at about 38 µA, is meant to stay on while the microcontroller sleeps, and takes its gain and offset codes from a serial register that you load once per die after the production trim. The macro contains the analog channel and its control logic, naicap_ctrl, which holds the codes and drives the channel's reset.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply of the channel and of naicap_ctrl |
| INP, INN | analog in | 0.75 V dc | sensor electrodes C1 and C2 |
| CARB | analog in | 0.45/1.05 V square | inverted carrier, for the common-mode and offset injection |
| VCM | analog in | 0.75 V | reference for the output common mode, gates only |
| IBIAS | analog in | 1 µA into the pin | bias current |
| PHI1, PHI2 | digital in | VDD swing | chopper phases; PHI1 also clocks naicap_ctrl |
| RSTN | digital in | VDD swing | reset of naicap_ctrl, active low, asynchronous; must be low while the supply ramps |
| SCLK, SDI, CSN | digital in | VDD swing | serial interface of the trim register |
| SDO | digital out | VDD swing | serial readback of the codes in use and of the refusal flag |
| OUTP, OUTN | analog out | 0.36 to 0.48 V common mode | OUTP − OUTN = 2 mV/fF × (C1 − C2) |

The gain code GAIN[4:0], the offset codes OSIGN and OFS[3:0] and the channel's reset RST are internal nets between naicap_ctrl and the channel.

## Operating conditions

The figures in this datasheet hold under the conditions below, which are the conditions of the sign-off benches. Values outside this table were not simulated.

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | −20 to 85 °C |
| Process | tt, ss and ff, with MIM and rhigh at their typical, worst and best corners (the crossed corners are in the design review) |
| Sensor | C1 = 1 pF + ΔC/2 and C2 = 1 pF − ΔC/2 to the carrier, 1 pF to ground at each input |
| Carrier | CAR and CARB at 0.75 V ± 0.3 V, 100 kHz, through 1 kΩ with 10 ns edges, the amplitude fixed regardless of the supply |
| Phases | PHI1 high from 1 µs after the carrier's rising edge until 50 ns before its falling edge (3.93 µs), PHI2 likewise in the low half, through 1 kΩ with 10 ns edges |
| References | VCM 0.75 V through 1 kΩ, 1 µA into IBIAS |
| Load | 2 pF on each output |

The sensitivity is proportional to the carrier's amplitude, so the trim holds only while the amplitude is the one that it was trimmed with. The phases must fall before the carrier edge: switches that open during the edge lose 0.5 to 0.9 % of the gain.

## Serial interface

The serial interface runs in SPI mode 0. Pull CSN low, shift the frame in on SDI with its first bit first, one bit on each rising edge of SCLK, and pull CSN high. The first bit is the command, 1 for a write and 0 for a read. SCLK edges while CSN is high are ignored.

A write is the command bit and the ten code bits, 11 clocks in all. The rising edge of CSN latches the codes. naicap_ctrl then copies them to the channel on the third rising edge of PHI1 after CSN rises, and holds RST high for 4 carrier periods after the copy, so that the channel starts from a clean state with the new codes.

| Write bit (SDI) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Field | 1 | GAIN[4] | GAIN[3] | GAIN[2] | GAIN[1] | GAIN[0] | OSIGN | OFS[3] | OFS[2] | OFS[1] | OFS[0] |

| Code | Effect |
|---|---|
| GAIN[4:0] | Cf = 115.3 fF + 2.36 fF × GAIN at tt (extracted array, naicap_cfarray sign-off in the clean-clone run of commit e0b9da4); the sensitivity goes as 1/Cf |
| OSIGN, OFS[3:0] | OFS units of 2.3 fF, injected on INN (OSIGN = 0) or INP (OSIGN = 1) |
| after RSTN | GAIN = 15, OSIGN = 0, OFS = 0, REFUSED = 0 |

A read is the command bit 0 and 11 more clocks, 12 in all. SDO changes after each falling edge of SCLK, so you sample it on rising edges 2 to 12. It gives the codes in use, as copied into the channel's clock domain and not as last written, then the refusal flag. A read changes no code and does not restart RST. A complete read clears the flag when CSN rises.

| SCLK rising edge | 2 to 6 | 7 | 8 to 11 | 12 |
|---|---|---|---|---|
| SDO | GAIN[4:0] | OSIGN | OFS[3:0] | REFUSED |

A frame that starts with 1 and has any length other than 11 clocks, or a CSN low pulse without an SCLK edge, is refused. The codes in use stay, RST is not restarted, and REFUSED is set until a complete read or RSTN. A read cut short changes nothing, and REFUSED stays. If RSTN is asserted during a frame, the rest of that frame is ignored. Read the codes back after every production write: a refused or mistimed write shows there, never in the channel's output alone.

Frames may follow each other as fast as the interface allows, with PHI1 running or stopped, and the last write is always applied. Every write steps a count that crosses into the PHI1 domain, and a write whose codes differ from the codes in use is also found by a compare that crosses the same way, so a count that wraps loses no write. A write latched while RST is high restarts the 4 periods. A write of the codes already in use restarts RST too, except at the end of a run of exactly 32, 64 or more multiples of 32 writes made while PHI1 is stopped, where the codes are already right and RST is not restarted.

| Parameter | Requirement |
|---|---|
| SCLK | at most 10 MHz, high and low for at least 50 ns each, low while idle |
| SDI | sampled on the rising edge of SCLK; may change from 10 ns before to 25 ns after each falling edge |
| CSN | falls at least 50 ns before the first rising edge of SCLK and rises at least 50 ns after the last; high for at least 100 ns between frames and low for at least 100 ns |
| SDO | valid within 25 ns of each falling edge of SCLK, into 50 fF; low while CSN is high after a complete frame; after a read cut short it holds its last bit until the next frame's first falling edge |
| Read after write | start the read at least 30 µs (3 PHI1 periods) after CSN rises on the write, with PHI1 running; an earlier read returns the codes in use before the write, and a read across the copy edge may return a mix of the two |
| PHI1 | 100 kHz, as in the conditions above; the codes and RST change within 1 µs of its rising edge |
| RSTN | asserted at any time; released while no frame is under way; low while the supply ramps |

These are the constraints that the flow times naicap_ctrl against, at the slow and fast corners with a 5 % derate (flow script of the sign-off run below).

### Reset and power-up

RSTN sets RST and the reset codes at once, without a clock. Its release is passed to the PHI1 domain through two flip-flops, and RST stays high for 4 more PHI1 periods. RST is therefore high from the moment RSTN is low until PHI1 runs, whatever the order in which the supply, RSTN and the phases come up. naicap_ctrl has no power-on reset of its own, so you must hold RSTN low while the supply ramps, for example from the platform's power-on reset. Without it the registers start in any state: the reset test shows GAIN, OSIGN, OFS, RST and SDO unknown with RSTN never asserted, and still unknown after a write. If RSTN is released before CSN has risen with the supply, that rising edge counts as a refused frame and sets REFUSED, which the first read shows and clears.

## Performance

The tables come from one sign-off run. The OTA and the feedback arrays are simulated from their extracted layouts (capacitance only) and the other cells from their schematics. naicap_ctrl runs in the channel, start-up and supply benches as its routed netlist, event-driven in Icarus inside ngspice, with the routed input and output cells in transistors. The model row compares the real-number model with the transistors. The logic and flow rows are judged once and stand in the tt column; the flow's slack is the worse of its slow and fast corners.

<!-- corners: written by python3 -m naicap.report from a sign-off run -->
From the sign-off run of commit e0b9da4 (signoff run signoff/naicap.toml by .ci/run in a clean clone with an empty HOME, 2026-12-24, every row met but the project row ota_gain_range, which stands in signoff/pending). Each cell gives the value, or the least and greatest value, over the points of the corner (supply, temperature and mismatch samples where the row has them).

| Row | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| whole channel on transistors at mid trim codes, typical corner | mV/fF | 1.931 |  |  |
| whole channel on transistors at mid trim codes, inside the gain trim range | mV/fF | 1.931 | 1.823 | 2.044 |
| sensitivity after trim at 1.2 V and 27 C, codes held over supply and temperature | mV/fF | 1.979 to 2.002 | 1.974 to 1.998 | 1.995 to 2.017 |
| residual offset after trim, sensor imbalance up to 30 fF either way | fF | 0.3153 to 0.3299 | 1.043 to 1.045 | 0.09547 to 0.1043 |
| residual offset after trim in the mismatch run | fF | 0.34 to 1.247 |  |  |
| nonlinearity over five static steps after trim, full scale 50 fF | % FS | 0.146 to 0.3153 | 0.2354 to 0.4258 | 0.1309 to 0.3873 |
| charge amplifier phase shift at the carrier fundamental | deg | 2.041 to 3.397 | 2.095 to 3.393 | 1.97 to 3.435 |
| high-pass corner of the subthreshold dc feedback at 85 C | kHz | 1.628 | 1.532 | 1.821 |
| input-referred noise at the carrier, an estimate from .noise | aF/rtHz | 0.1969 to 0.2611 | 0.2077 to 0.274 | 0.1882 to 0.2503 |
| input-referred noise at the carrier, stretch | aF/rtHz | 0.1969 to 0.2611 | 0.2077 to 0.274 | 0.1882 to 0.2503 |
| supply current in operation, typical corner | uA | 38.25 |  |  |
| power in operation, typical corner | uW | 45.91 |  |  |
| phase margin of the charge amplifier's differential loop | deg | 84.57 to 88.42 | 84.15 to 87.91 | 85.19 to 89.66 |
| phase margin of the common-mode feedback loop | deg | 63.57 to 69.58 | 64.98 to 72.38 | 62.86 to 69.42 |
| power-up to output within 1 mV of its final value | us | 220 | 270 | 180 |
| real-number model against the transistors on sensitivity | % | 0.2614 | 0.56 | 0.1259 |
| self-checking logic bench failures |  | 0 |  |  |
| unknown outputs after reset |  | 0 |  |  |
| worst setup slack, slow and fast corners, 5% derate | ns | 3.779 |  |  |
| worst hold slack, slow and fast corners, 5% derate | ns | 0.13 |  |  |
| router violations after detailed routing |  | 0 |  |  |
| return within 1 % of the +25 fF reading after a 100 us shock of +300 fF or -300 fF | us | 167.4 to 197.4 | 227.4 to 267.4 | 117.5 to 137.4 |
| reading 0.75 ms after a supply ramp with reset never asserted, against a reset start | % | 0.07305 | 0.109 | 0.09816 |
| reading 0.75 ms after a start with both summing nodes at 0.49 V and reset never asserted, against a reset start | % | 0.1281 | 0.2538 | 0.1378 |
| reading 0.6 ms after a supply ramp with RSTN released at 5 us and the phases held until 100 us, against a start from the operating point | % | 0.007927 | 0.1628 | 0.001722 |
| RST held from power-up until PHI1 has run 4 carrier periods, with RSTN released before the supply and PHI1 run | us | 50.02 | 50.02 | 50 |
| channel input-referred noise from 100 Hz to 1 kHz, an estimate from .noise: the amplifier's at the carrier through the chopper's blank, and the low-pass's and followers' | aF/rtHz | 0.3034 to 0.3708 | 0.335 to 0.4039 | 0.2743 to 0.3411 |
| routed naicap_ctrl in ngspice: reset state, one frame loaded, RST four PHI1 periods after the copy, and the codes read back through SDO |  | 0 | 0 | 0 |
| real-number model against the transistors on sensitivity at GAIN = 0 and 31, in the session of the mid code | % | 0.6372 | 0.08111 | 0.4572 |
| OTA open-loop gain with an output at 0.65 V and at 0.83 V, the ends of the range that the linearity bench sees at slow_cold | dB |  | 54.16 to 67.84 |  |
<!-- end of corners -->

<!-- results: written by python3 -m naicap.report from a sign-off run -->
From the sign-off run of commit e0b9da4 (signoff run signoff/naicap.toml by .ci/run in a clean clone with an empty HOME, 2026-12-24, every row met but the project row ota_gain_range, which stands in signoff/pending), with the OTA and the feedback arrays extracted from their layouts (capacitance only) and the other cells on their schematics. signoff calls a row met on the schematic while any cell of its bench is one.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel on transistors at mid trim codes, typical corner | at least 1.8, at most 2.2 | 1.9313 | mV/fF | tt | 1.9313 | 1.9313 | met on the schematic |
| whole channel on transistors at mid trim codes, inside the gain trim range | at least 1.6, at most 2.4 | 1.8228 | mV/fF | slow_cold | 1.8228 | 2.044 | met on the schematic |
| sensitivity after trim at 1.2 V and 27 C, codes held over supply and temperature | at least 1.94, at most 2.06 | 1.9742 | mV/fF | slow_cold temp=85 vdd=1.08 | 1.9742 | 2.0168 | met on the schematic |
| residual offset after trim, sensor imbalance up to 30 fF either way | at most 2 | 1.0453 | fF | slow_cold temp=85 vdd=1.32 | 0.095471 | 1.0453 | met on the schematic |
| residual offset after trim in the mismatch run | at most 2 | 1.2472 | fF | tt temp=-20 vdd=1.32 sample 8 | 0.33996 | 1.2472 | met on the schematic |
| nonlinearity over five static steps after trim, full scale 50 fF | at most 0.5 | 0.4258 | % FS | slow_cold temp=-20 | 0.1309 | 0.4258 | met on the schematic |
| charge amplifier phase shift at the carrier fundamental | at most 5 | 3.4346 | deg | fast_hot temp=85 | 1.9696 | 3.4346 | met on the schematic |
| high-pass corner of the subthreshold dc feedback at 85 C | at most 8.7 | 1.8214 | kHz | fast_hot temp=85 | 1.5323 | 1.8214 | met on the schematic |
| input-referred noise at the carrier, an estimate from .noise | at most 1 | 0.27398 | aF/rtHz | slow_cold temp=85 | 0.1882 | 0.27398 | met on the schematic |
| input-referred noise at the carrier, stretch | at most 0.5 | 0.27398 | aF/rtHz | slow_cold temp=85 | 0.1882 | 0.27398 | met on the schematic (stretch) |
| supply current in operation, typical corner | at most 60 | 38.255 | uA | tt | 38.255 | 38.255 | met on the schematic |
| power in operation, typical corner | at most 75 | 45.906 | uW | tt | 45.906 | 45.906 | met on the schematic |
| phase margin of the charge amplifier's differential loop | at least 60 | 84.154 | deg | slow_cold temp=-20 | 84.154 | 89.658 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 62.864 | deg | fast_hot temp=-20 | 62.864 | 72.384 | met on the schematic |
| power-up to output within 1 mV of its final value | at most 1000 | 270 | us | slow_cold | 180 | 270 | met on the schematic |
| real-number model against the transistors on sensitivity | at most 2 | 0.56002 | % | slow_cold | 0.12587 | 0.56002 | met on the schematic |
| self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 3.779 | ns | tt | 3.779 | 3.779 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.13 | ns | tt | 0.13 | 0.13 | met |
| router violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| return within 1 % of the +25 fF reading after a 100 us shock of +300 fF or -300 fF | at most 300 | 267.45 | us | slow_cold temp=-20 | 117.45 | 267.45 | met on the schematic |
| reading 0.75 ms after a supply ramp with reset never asserted, against a reset start | at most 0.5 | 0.10903 | % | slow_cold | 0.073054 | 0.10903 | met on the schematic |
| reading 0.75 ms after a start with both summing nodes at 0.49 V and reset never asserted, against a reset start | at most 0.5 | 0.25381 | % | slow_cold | 0.12808 | 0.25381 | met on the schematic |
| reading 0.6 ms after a supply ramp with RSTN released at 5 us and the phases held until 100 us, against a start from the operating point | at most 0.5 | 0.16281 | % | slow_cold | 0.0017218 | 0.16281 | met on the schematic |
| RST held from power-up until PHI1 has run 4 carrier periods, with RSTN released before the supply and PHI1 run | at least 40 | 50.005 | us | fast_hot | 50.005 | 50.016 | met on the schematic |
| channel input-referred noise from 100 Hz to 1 kHz, an estimate from .noise: the amplifier's at the carrier through the chopper's blank, and the low-pass's and followers' | at most 0.5 | 0.4039 | aF/rtHz | slow_cold temp=85 | 0.27426 | 0.4039 | met on the schematic |
| routed naicap_ctrl in ngspice: reset state, one frame loaded, RST four PHI1 periods after the copy, and the codes read back through SDO | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| real-number model against the transistors on sensitivity at GAIN = 0 and 31, in the session of the mid code | at most 2 | 0.63715 | % | tt | 0.081106 | 0.63715 | met on the schematic |
| OTA open-loop gain with an output at 0.65 V and at 0.83 V, the ends of the range that the linearity bench sees at slow_cold | at least 72 | 54.159 | dB | slow_cold temp=85 | 54.159 | 67.836 | missed |
<!-- end of results -->

### Noise

The channel's input-referred noise at baseband, from 100 Hz to 1 kHz, is the row `channel_noise` in the tables above. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient, and `.noise` cannot run the chopper. The noise bench (`benches/channel_noise.sp`) adds two parts in quadrature:

- The amplifier's noise at the carrier. `.noise` runs with PHI1 held high at the carrier's odd harmonics up to 4.9 MHz, and each is weighted by the chopper's waveform, which is closed for 78.8 % of each period because of the 1 µs blank after each carrier edge. For white noise that would raise the density by 1/√0.788 = 1.126, and with the amplifier's closed-loop pole it comes to 1.100 to 1.103 in the sign-off run named above. Square-wave demodulation alone passes white noise with a factor of exactly 1, so the factor is the blank's, not the chopper's folding.
- The low-pass's resistors and followers at baseband, behind a closed chopper, with R1's share raised by the blank, in which no current flows in it.

Both parts are referred to the input through the amplifier's ac sensitivity times the low-pass gain, which lies below the channel bench's sensitivity at the same corner (1.81 against 1.82 mV/fF at slow_cold −20 °C, 1.88 against 2.04 mV/fF at fast_hot 85 °C, in the sign-off run named above), so the estimate errs high. The locked noise rows (`noise`, `noise_stretch`) judge the amplifier alone at the carrier, as the differential output noise density at 100 kHz divided by the amplifier's own sensitivity in the same bench (0.3 V ac carrier, 10 fF).

The model's 100 ms records check the estimate. With four fixed pairs of seeds, the whole model reads within 0.97 to 1.02 of the estimate at the three corners, and the four seeds of one corner scatter with a standard deviation of about 6 % of their mean (the records under Real-number model). One seed alone therefore says a figure only to within several per cent.

### Supply ripple

The input cascodes' gates sit on VDD and naicap_ctrl switches on the same VDD, so ripple on the supply reaches the reading. `make psrr` runs the channel at tt (OTA and feedback arrays extracted, the other cells on their schematics) with naicap_ctrl clocking, +25 fF of imbalance, and 10 mV of ripple added to VDD from 300 µs, once as a sine at the carrier in phase with CAR, once as a 20 ns dip at every edge of PHI1 and PHI2, and once as a sine at 1 kHz. The shift of the settled reading, or the 1 kHz amplitude at the output, referred to the input, is in the table (commit 6777083).

| Ripple | Effect at the output | Referred to the input |
|---|---|---|
| 10 mV sine at 100 kHz, in phase with CAR | −112 µV shift | −5.8 aF per mV of ripple |
| 10 mV dip of 20 ns at every phase edge | −40 µV shift | −2.1 aF per mV |
| 10 mV sine at 1 kHz | 9.7 µV amplitude | 0.50 aF per mV |

Ripple at the carrier's frequency and phase, or locked to its edges, is demodulated like the sensor's signal, so keep the supply of the macro quiet at the carrier and its harmonics. Ripple at 1 kHz reaches the output 60 dB below its own level.

## Real-number model

`model/naicap_model.sv` is a real-number model of the channel for Icarus. It carries the charge amplifier's gain from the Cf code, its dc feedback's high-pass and its phase at the carrier, the offset of the sensor and of the injection code, the OTA's output range, the chopper with its loss and blank, the Sallen-Key low-pass with its two capacitor nodes, and the noise of the amplifier and of the low-pass resistors as fixed-seed sequences. The model bench takes every parameter from block runs at the point's corner, the fixed part of the feedback from the charge amplifier's own windows at GAIN = 0, 15 and 31. It then runs the transistor channel in one ngspice session at GAIN = 15, 0 and 31, each at +25 and −25 fF with RST for 4 carrier periods on each change and each reading settled, runs the model through the same segments, and prints the difference of their sensitivities at the mid code (`model.sensitivity_error_pct`) and the worse of the two ends (`model.code_ends_error_pct`). Its figures at the three corners are in the tables above.

The long noise records run on the model (`make model-noise` on commit e8e1470, parameters from block runs with the OTA and arrays extracted), each 100 ms long at the corner's own temperature, once for each of four fixed pairs of seeds. The densities are means over 100 Hz to 1 kHz, referred to the input through the model's own sensitivity.

| Corner | Whole model, mean of four seeds | Least and greatest seed | Spread | Channel estimate (noise bench) | Model over estimate | Amplifier alone, over its .noise at the carrier |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.335 aF/√Hz | 0.320 to 0.364 | 6.1 % | 0.333 aF/√Hz | 1.005 | 1.18 |
| slow_cold, −20 °C | 0.341 aF/√Hz | 0.327 to 0.371 | 6.0 % | 0.335 aF/√Hz | 1.019 | 1.20 |
| fast_hot, 85 °C | 0.332 aF/√Hz | 0.315 to 0.361 | 6.2 % | 0.341 aF/√Hz | 0.973 | 1.12 |

The spread is the four seeds' standard deviation over their mean, so one record of 100 ms says a density only to within several per cent, and the same seed reads high at every corner. The model's amplifier alone reads 1.12 to 1.20 times the amplifier's .noise at the carrier, where the blank and the closed-loop pole give 1.11; the rest lies within the scatter of four seeds. The low-pass's noise is taken from its density at baseband, half of it on R1 gated by the blank. The model has no flicker noise.

The sweep over ±50 fF in steps of 2.5 fF, 300 µs a level (`make model-linearity` on commit 954f766, before the low-pass was redesigned), deviates from its line by 0.0006 % FS at tt, 0.040 % at slow_cold and 0.0015 % at fast_hot. The model has no curvature apart from the OTA's clamp, and the slow_cold figure is the first level after the reset, not yet settled. The channel's nonlinearity on transistors is the row in the tables above.

![Output noise of the model at the three corners, mean of four seeds, with the channel's and the amplifier's estimates](model_noise.png)

![Linearity error of the model over ±50 fF](model_linearity.png)

## Trim

The trim runs at 1.2 V and 27 °C with the die's own sensor, and the codes are then held over supply and temperature. Each reading is the differential output averaged over one carrier period, taken once the output has settled: at least 130 µs after a change, then as soon as two successive carrier periods agree within 0.3 % of the change (or 0.1 mV). Each code is loaded as a frame, and naicap_ctrl holds RST for 4 carrier periods after it. The trim bench drives the codes and RST from bench sources with that timing, so that its 44 points stay within the sign-off's budget; naicap_ctrl itself acts in the channel, start-up and supply benches.

1. At GAIN = 15 the output is read with the sensor at rest and after a known step of the sensor. The step gives the sensitivity, and GAIN is predicted from it, because the sensitivity goes as 1/Cf with Cf = (49 + GAIN) units. `make gaincode` measured the sensitivity at seven codes from 3 to 27 at each corner (cells of commit 3991419, OTA and arrays extracted, the rest on schematics), and 1/S lay on a straight line in the code within 0.13 %, with 49.7 to 50.0 units fixed.
2. The predicted GAIN is read at rest and after a 20 fF step, with a first offset code chosen for the nominal 2.3 fF unit and at least 4 units from zero. The step gives the sensitivity at that code, and the change of the input-referred offset between the two codes gives the offset LSB in fF, so the MIM value is never assumed.
3. If that sensitivity predicts another code, the other code is read too, and so is the neighbour when the prediction lies within 0.02 code of half-way. The code nearest 2 mV/fF is kept.
4. OSIGN and OFS cancel the offset left at the chosen gain in measured LSBs. A code beyond 15 (offset) or outside 0 to 31 (gain) is clamped, and the trim bench prints `gain_clamped` and `offset_clamped` as figures.

The trim bench trims two dies in one run, with +30 fF and −30 fF of sensor imbalance. The mid-code step of step 1 goes from +30 fF to −30 fF, so it also reads the second die at rest, and that die's offset code comes from this reading and the LSB of step 2. The later steps go from +30 to +50 fF with the offset cancelled, where the channel's even-order nonlinearity makes the sensitivity about 0.5 % higher than over the step between the dies, so the prediction of step 1 is scaled by 1.005. This only aims the first code to read. Both dies' codes are then read at the point's supply and temperature. In the sign-off run named above a trim point simulated 0.96 to 1.25 ms of the channel (`transient_ms`), and each of the 44 points read a single gain code.

Readings of 400 µs each (`make settle`) put the trim bench's readings within 0.08 % of their steps, its held sensitivity within 0.18 % and its offsets within 0.04 fF at slow_cold, 1.08 V and −20 °C, before the arrays were drawn. With the drawn core at tt (`signoff sim benches/long.toml settle --corner tt`, trim of commit 91ee54b) they were within 0.15 % of their steps, the held sensitivity within 0.15 % and the offsets within 0.02 fF.

The trim over 30 fixed-seed mismatch samples at tt (`make mismatch` on commit 3991419, OTA and arrays extracted and the rest on schematics, each die trimmed and then held at 1.08 and 1.32 V and at −20 and 85 °C) gave the results below. The sign-off's own mismatch run has 8 samples, in the table above.

| Figure | 30 samples, 4 points each |
|---|---|
| Residual offset, worse of +30 fF and −30 fF | 0.34 to 1.28 fF (limit 2 fF) |
| Residual offset, both dies | mean −0.11 fF, standard deviation 0.66 fF |
| Held sensitivity | 1.960 to 2.022 mV/fF (limit 1.94 to 2.06) |
| Gain code | 12 or 13, none clamped |
| Offset codes | none clamped |
| Transient of a trim point | 0.94 to 1.31 ms |

One die, sample 28, has its gain within 0.04 code of half-way between codes 12 and 13. Its trim read both codes, and its points took 1.31 ms, above the 1.2 ms that a trim point is meant to take. Every other point read one code.

## Start-up and overload

### Power-up

Hold RSTN low while the supply ramps. naicap_ctrl then holds RST high, with the codes at their reset values, until RSTN has been released and PHI1 has run for 6 periods, two through the synchroniser and four more. The start-up bench ramps the supply from 0 V in 20 µs with 25 fF of imbalance and releases RSTN at 50 µs. The output then settles within 1 mV of its final value in the time that the bench reports (`settle_us`), 180 to 270 µs in the sign-off run named above, counted from the start of the ramp.

The bench also releases RSTN at 5 µs, while the supply ramps, and holds the phases low until 100 µs. At every corner RST then stays high until 50 µs after the phases start (`early_rst_release_us`), two periods through the synchroniser and four more, and 0.6 ms after the start the reading is within 0.002 to 0.16 % of a start from the operating point (`early_error_pct`). CSN rising with the supply is refused as a frame without SCLK edges, so it restarts no RST, and it sets REFUSED if RSTN was released first.

The dc feedback conducts more the further its ends are apart, in either direction, so a channel that starts without RST, or with its summing nodes held at 0.49 V, also pulls itself back to its working point. The restart bench shows this with RST driven by a bench source, because naicap_ctrl always asserts it: 0.75 ms after the start, in the sign-off run named above, the start without RST after a 20 µs supply ramp reads within 0.07 to 0.11 % of a start from the operating point (`norst_error_pct`), and the displaced start at full supply within 0.13 to 0.25 % (`displaced_error_pct`), the largest at slow_cold. A slower ramp leaves the summing nodes further from their working point, and after a 100 µs ramp the reading at 0.75 ms misses the 0.5 % of the `startup_norst` row at slow_cold (a single ngspice deck outside the sign-off, with GAIN = 15, the OTA and feedback arrays extracted and the other cells on their schematics; the deck is not in the project). RST at power-up is still required, and with it RSTN low while the supply ramps, because the logic's own state is unknown without it.

### Overload

A shock of ±300 fF, six times full scale, saturates the channel. The dc feedback's odd-symmetric conduction keeps the summing nodes' common mode within 2 to 34 mV through it, and the output returns within 1 % of its reading in the time that the overload bench reports (`recovery_us`, 100 µs shocks of +300 fF and −300 fF from a reading at +25 fF, each followed by 400 µs in which the output must stay in the band and end settled): 117 to 267 µs in the sign-off run named above, the longest at slow_cold −20 °C.

## Area

The macro's area is about 0.134 mm². The OTA and both sides' feedback arrays are drawn, and their areas are the bounding boxes of their layouts. naicap_ctrl's area is the die of its OpenROAD flow. The other cells are still schematics, and their areas are estimates by `make area` (`naicap/area.py`): their MOS devices at the OTA's ratio of drawn area to device area (11.93, guard rings and dummies included), each MIM plate with the margin that the drawn array leaves around its units (1.82 µm a side), and the rhigh resistors and the isolbox at the size of the kit's PCells. A floorplan allowance of 20 % covers the routing between the blocks and the macro's guard ring; it is an assumption, not a drawn figure.

| Block | Instances | Source | Area (µm²) |
|---|---|---|---|
| naicap_ota | 1 | drawn | 19630 |
| naicap_cfarray | 1 (both sides) | drawn | 7415 |
| naicap_dcfb | 2 | estimated | 6704 |
| naicap_inject | 1 (both sides) | estimated | 4139 |
| naicap_demod | 1 | estimated | 420 |
| naicap_lpf | 1 (both sides) | estimated | 44489 |
| naicap_bias | 1 | estimated | 3913 |
| naicap_ctrl | 1 | routed, 282 cells | 24641 |
| Blocks | | 46 % drawn or routed | 111351 |
| Floorplan allowance, 20 % | | assumed | 22270 |
| Macro | | | 133622 |

The figures come from `make area` on commit 6777083, with the layouts and the flow of that tree. The low-pass's capacitors, 2.6 times those of the earlier low-pass for its noise, are a third of the macro.

## Blocks

| Cell | Design | Current |
|---|---|---|
| naicap_ota | NMOS pair 40/0.35 µm at 10.5 µA per side with cascodes gated by VDD, PMOS folding sources, 1.5 µA output branches, CMFB of two NMOS pairs against VCM steering 2.2 µA of each folding current, with a 14 Ω rsil link at its control node where the stability bench breaks the common-mode loop; every branch scales with the 1.5 µA into IB | 31 µA |
| naicap_dcfb | per side six 0.15/2 µm PMOS in series between IN and OUT, gates from a 12-unit replica carrying about 5 nA from a node that a buffer of NMOS series pairs holds at the soft minimum of IN and OUT, reset transmission gate | 46 to 51 nA from IB |
| naicap_cfarray | per side 49 fixed and 16, 8, 4, 2, 1 switched units of 1.14 × 1.15 µm, one instance a unit, switches on the output side only | switching only |
| naicap_inject | Ccm of 25.775 µm square (1 pF), offset units of 1.185 µm square (2.296 fF), one instance a unit, select logic and transmission gates to CARB or VCM | switching only |
| naicap_demod | four transmission gates (PMOS 2/0.13, NMOS 1/0.13 µm), two clock inverters a phase | below 0.04 µA |
| naicap_lpf | per side R1 = R2 = 2.1 MΩ rhigh, C1 = 10.5 pF and C2 = 4.7 pF cap_cmim (18 and 8 units), NMOS follower 8/20 µm in an isolbox with body and well on its source, 2 µA cascoded sink of 2/20 µm devices | 4.0 µA |
| naicap_bias | self-cascoded NMOS reference, PMOS outputs of 50 nA units: 1.5 µA to the OTA, 0.5 µA to the low-pass, 50 nA to each dc feedback | 3.6 µA with IBIAS |
| naicap_ctrl | 11-clock frame with a command bit, bit count, shift register and SDO register on SCLK; frame register, 5-bit Gray count of writes, refusal flag and frame marks on CSN; two-flip-flop synchronisers of the count, of a change of the frame and of RSTN on PHI1; output register and RST counter on PHI1; 68 flip-flops, 282 cells after the flow | included in the supply bench's current |

The OTA's current is its block bench's at the 1.5 µA that naicap_bias gives it (31.3 µA at tt). The other currents in this table come from the block benches (`benches/ota.sp`, `dcfb.sp`, `cfarray.sp`, `inject.sp`, `bias.sp`, `demod.sp`, `lpf.sp`) run with `signoff sim` at the three corners and at −20 and 85 °C while the cells were designed. They are not part of the sign-off run.

### Drawn core

The OTA and both sides' feedback arrays are drawn by the Magic scripts `layout/naicap_ota.tcl` and `layout/naicap_cfarray.tcl` (`make layout`), checked by `signoff run signoff/naicap_ota.toml` and `signoff/naicap_cfarray.toml` (zero errors in the kit's KLayout deck, LVS against the schematics), and simulated extracted, with capacitance only, in every bench of the channel.

| Cell | Area | Matching | Extracted figures |
|---|---|---|---|
| naicap_ota | 19630 µm² | input pair common-centroid over two rows (M1 M2 M2 M1 over M2 M1 M1 M2) with dummies at the ends, CMFB sense devices with dummies at both ends, output sinks, CMFB tails and NMOS output cascodes as single-finger units interleaved ABBA between dummies, folding PMOS single fingers interleaved with dummies, a guard ring around every row | open-loop gain 79.3 dB at tt, 74.7 dB at slow_cold, 80.3 dB at fast_hot |
| naicap_cfarray | 7415 µm² | 18 columns of 10 units, P × 4, dummy, N × 8, dummy, P × 4, every bit point-symmetric about the centre but bit 0, whose N unit sits at column 5 so that both sides' fixed units have their centroids 0.04 columns apart (8.61 and 8.57), a VCM Metal5 grid around every unit, a VCM TopMetal1 column between the sides, a substrate ring | Cf(0) 115.3 fF and Cf(15) 150.8 fF at tt, mean step 2.36 fF |

The areas and extracted figures come from those two sign-off runs in the clean-clone run of commit e0b9da4. The drawn unit of the array carries about 0.21 fF of its own TopMetal1 over its bottom plate, which is why 49 fixed units give the planned Cf. The array's VCM grid puts 118 fF from OUTP and 137 fF from OUTN to VCM, in the array's extracted netlist of that run.

![Layout of the OTA](naicap_ota_layout.png)

![Layout of both sides' feedback arrays](naicap_cfarray_layout.png)

## Plots

The plots are written by `make plots` (`naicap/plots.py`) from the waveforms of the sign-off run named in the performance tables.

![Sensitivity after trim at every corner, supply and temperature point and mismatch sample](trimmed.png)

![Channel output through the five static steps of the linearity bench, tt at 85 °C](staircase.png)

![Start-up from a supply ramp with RSTN released at 50 µs, and at 5 µs with the phases held until 100 µs, against a start from the operating point, tt](startup.png)

## Open items

`signoff/pending` lists what is not met. These limits of this version are known:

- The OTA's gain falls inside the output range that the channel uses at ss and 1.08 V: with an output at 0.65 V or 0.83 V it is 67.8 dB at −20 °C and 54.2 dB at 85 °C, against the plan's 72 dB (row `ota_gain_range`, pending). Resizing the PMOS side did not reach 72 dB at 85 °C, where even the centre of the range reads 69.5 dB. The nonlinearity row is met, but above the aim of 0.4 % at −20 °C.
- The dc feedback cell's own nonlinearity is 0.17 to 0.38 % in its block bench, above the plan's 0.2 % for it, and the largest part of the channel's nonlinearity at fast_hot −20 °C.
- The low-pass's input has no dc path while both chopper switches are open, so the output common mode takes 60 to 130 µs to come up after a start (design review F9).
- The channel's noise misses the aim of 0.35 aF/√Hz at 85 °C, where the amplifier alone gives 0.28 to 0.30 aF/√Hz after the blank.
- Five cells are not drawn, so their areas are estimates.
- naicap_ctrl runs in the channel benches without gate delays. Its timing comes from the flow's static timing at the slow and fast corners.
- The trim, linearity, overload and restart benches drive the codes and RST from bench sources, the first three with naicap_ctrl's timing.
- The model has no flicker noise.
- The sign-off needs more CPU than a 2-core CI machine has in two hours (README).
