# naicap

naicap is an always-on readout channel for a capacitive MEMS accelerometer, built as a hard analog macro on IHP SG13G2 for a microcontroller platform. It turns the difference of two sensor capacitances into a differential dc voltage of 2 mV/fF with an input-referred noise of 0.27 to 0.40 aF/√Hz at baseband (an estimate from .noise, in the sign-off run named below), and draws under 60 µA from a 1.08 to 1.32 V supply. A gain and an offset code, chosen once in production by the trim in `naicap/trim.py`, make every die read alike.

```
           CAR 100 kHz, 0.45/1.05 V                         PHI1 PHI2
               |                                                |
   C1 ====+====+====+==== C2     +-----------------------+      |    +---------+    +------------+
  (1 pF)  |         |  (1 pF)    | charge amplifier      | CAP  +--->| chopper |--->| Sallen-Key |---> OUTP
          Cp        Cp     INP ->| folded-cascode OTA,   |---------->| 4 TGs   |--->| 10 kHz,    |---> OUTN
                           INN ->| Cf arrays, subthresh. | CAN       +---------+    | NMOS       |
                          CARB ->| dc feedback, reset,   |                          | followers  |
                                 | Ccm and offset array  |<- GAIN[4:0] OSIGN        +------------+
                                 +-----------------------+   OFS[3:0] RST
                                                                  ^
             RSTN, SCLK, SDI, CSN, PHI1 ---------------------> naicap_ctrl ---> SDO
             IBIAS 1 uA -> naicap_bias -> OTA, dc feedback, low-pass     VCM 0.75 V -> CMFB
```

The charge amplifier's feedback capacitor (Cf = 115.3 fF + 2.36 fF × GAIN at tt, extracted, in the naicap_cfarray sign-off of the clean-clone run named below) sets the gain, and MOSFETs in deep subthreshold across it hold its dc point. Their gates are biased by a replica from the bias current, referred to the soft minimum of the two ends, so the feedback conducts alike in both directions and the channel recovers from an overload in a few hundred microseconds. A 1 pF capacitor from the inverted carrier to each input cancels the carrier's common mode. The chopper demodulates the 100 kHz square wave, and a 10 kHz Sallen-Key low-pass leaves the dc level. The control logic naicap_ctrl (`rtl/naicap_ctrl.sv`) takes the codes as an 11-bit serial write frame that begins with a command bit, refuses a write of any other length with a flag, reads the codes in use and the flag back on SDO, carries the codes into the chopper clock's domain, and holds the channel's reset from power-up and for 4 carrier periods after each new write. The datasheet in `doc/datasheet.md` has the pins, conditions, serial timing and block details.

The noise figure is an estimate from `.noise`, because ngspice cannot run the chopper in a noise analysis: the amplifier's noise at the carrier, raised by 1.100 to 1.103 in the sign-off run named below because the 1 µs blank after each carrier edge leaves the chopper closed for 78.8 % of each period, and the low-pass's noise at baseband, in quadrature (`benches/channel_noise.sp`). The model's 100 ms records over four fixed pairs of seeds agree with it within 0.97 to 1.02, and the seeds of one corner scatter by about 6 % (standard deviation, `make model-noise` on commit e8e1470, parameters from block runs with the OTA and arrays extracted). Supply ripple at the carrier in phase with CAR moves the reading by −5.8 aF per mV, dips at the phase edges by −2.1 aF per mV, and ripple at 1 kHz appears at 0.50 aF per mV (`make psrr` at tt on commit 6777083, OTA and arrays extracted, the other cells on their schematics). The serial interface takes an 11-clock write that begins with a command bit, refuses any other length with a flag, and reads the codes in use back on SDO in a 12-clock read, at up to 10 MHz; the datasheet gives its complete timing.

## Results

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

The circuit figures come from ngspice. The OTA and both feedback arrays are drawn (`layout/`, Magic scripts) and simulated from their extracted layouts, capacitance only; the other leaf cells are xschem schematics, and the levels above them SPICE. naicap_ctrl goes through the kit's stock OpenROAD flow (`flow/`), and its routed netlist runs in the channel, start-up and supply benches, event-driven in Icarus inside ngspice, with its routed input and output cells in transistors. The logic bench runs naicap_ctrl in Icarus around the real-number model (`model/naicap_model.sv`), whose parameters come from block runs, and the model bench compares that model with the transistors at every corner. Rows that are still open are listed in `signoff/pending`.

## Quick start

Run the channel at the typical corner (this installs the Python packages, netlists the leaf cells and draws the OTA and arrays first):

```
make typical
```

Run the tests that CI runs:

```
make test
```

CI (`.ci/run`) installs what it uses, netlists and draws the cells, runs naicap_ctrl through its flow and compiles its routed netlist for the channel benches (`make gates`), runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its own CPU time.

The sign-off's cost is counted in CPU, because CI's machine may have only 2 cores and 120 minutes. The clean-clone run named above printed 150 CPU-minutes for the whole of `.ci/run` (148.6 user and 1.7 system), with 1579 s of wall time for `signoff/naicap.toml` on 8 cores. In the clean-clone run of commit 6777083, 170 CPU-minutes, the trim's 44 points alone took about 71. Clean-clone runs of the same benches on other days printed 205 CPU-minutes (commit 8d4fe4d), 300 (07533d9) and 278 (3d24cb9), so the machine's own speed moves the count by up to a factor of two. That is more than the 120 CPU-minutes within which a 2-core machine would finish in CI's two hours, so the sign-off does not fit a 2-core CI yet. The same content took 228 to 263 CPU-minutes before the settings below. The settings of each bench were chosen from measured runs against runs at tight tolerances, and the profile is in the design review (Cost of the sign-off). Long records are make targets outside CI: `make creep` (4 ms at full scale), `make settle` (the trim's readings against 400 µs ones), `make mismatch` (the trim over 30 mismatch samples), `make gaincode` (the sensitivity over the gain code), `make crossed` (the blocks and the channel at crossed corners), `make model-noise` and `make model-linearity` (100 ms noise records over four seeds and a ±50 fF sweep on the model), `make psrr` (supply ripple referred to the input) and `make area` (the macro's area).

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification. Only its verdict SIGNOFF PASS is signed off; while rows stand in `signoff/pending` it ends SIGNOFF OPEN. |
| ngspice 45 | all circuit simulation, one thread a run |
| xschem | netlisting of the leaf cells, with the kit's xschemrc |
| Magic | drawing the OTA and the feedback arrays from their scripts |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| IHP SG13G2 kit under `PDK_ROOT` | sg13_lv devices, cap_cmim, rhigh, isolbox |
| Python 3 with numpy, scipy, pytest, matplotlib | the trim, the measurements, the tests and the plots |
| Icarus Verilog 13 | the real-number model, the logic bench and reset test, and naicap_ctrl inside ngspice (d_cosim) |
| Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` | synthesis, place and route and timing of naicap_ctrl |

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: naicap_ota, naicap_dcfb, naicap_cfarray, naicap_inject, naicap_demod, naicap_lpf, naicap_bias, and the bit slices naicap_cfslice and naicap_ofsslice |
| `spice/` | naicap_ca (charge amplifier) and naicap (channel) |
| `layout/` | Magic scripts of the drawn cells (naicap_ota, naicap_cfarray) and the script of their pictures |
| `rtl/` | naicap_ctrl, the trim register and reset sequencer |
| `model/` | the real-number model of the channel and its Icarus bench |
| `flow/` | configuration, constraints and script of naicap_ctrl's OpenROAD flow |
| `benches/` | ngspice decks, the bench fixture `naicap_tb.spice` with its two drives of the codes (`drive_sources.spice`, `drive_ctrl.spice`), and the Icarus benches of the logic |
| `naicap/` | trim, ngspice sessions, measurements, the command benches (trim, linearity, start-up, settle, model, logic, flow), the co-simulation and area scripts and the report generator |
| `signoff/` | sign-off configurations (the channel, and the drawn OTA and arrays each alone), the locked limits and the pending list |
| `tests/` | pytest, with planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design failures |
