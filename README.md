# naicap

naicap is an always-on readout channel for a capacitive MEMS accelerometer, built as a hard analog macro on IHP SG13G2 for a microcontroller platform. It turns the difference of two sensor capacitances into a differential dc voltage of 2 mV/fF and draws under 60 µA from a 1.08 to 1.32 V supply. A gain and an offset code, chosen once in production by the trim in `naicap/trim.py`, make every die read alike.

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
             IBIAS 1 uA -> naicap_bias -> OTA, dc feedback, low-pass     VCM 0.75 V -> CMFB
```

The charge amplifier's feedback capacitor (Cf = 118.3 fF + 2.15 fF × GAIN) sets the gain, and MOSFETs in deep subthreshold across it, biased by a replica from the bias current, hold its dc point with a high-pass corner of 2 to 3 kHz. A 1 pF capacitor from the inverted carrier to each input cancels the carrier's common mode. The chopper demodulates the 100 kHz square wave, and a 10 kHz Sallen-Key low-pass leaves the dc level. The datasheet in `doc/datasheet.md` has the ports, conditions and block details.

## Results

<!-- results: written by python3 -m naicap.report from a sign-off run -->
<!-- end of results -->

Every figure comes from ngspice on the schematic netlists of the leaf cells (xschem, netlisted by the Makefile) and the SPICE levels above them. No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not written yet. The rows that are still open are listed in `signoff/pending`.

## Quick start

Run the channel at the typical corner (this netlists the leaf cells first):

```
make typical
```

Run the tests that CI runs:

```
make test
```

CI (`.ci/run`) installs the Python packages, netlists the cells, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. A whole sign-off takes about 45 minutes on 8 cores.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification. Only its verdict SIGNOFF PASS is signed off; while rows stand in `signoff/pending` it ends SIGNOFF OPEN. |
| ngspice 45 | all circuit simulation, one thread a run |
| xschem | netlisting of the leaf cells, with the kit's xschemrc |
| IHP SG13G2 kit under `PDK_ROOT` | sg13_lv devices, cap_cmim, rhigh, isolbox |
| Python 3 with numpy, scipy, pytest, matplotlib | the trim, the measurements, the tests and the plots |

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: naicap_ota, naicap_dcfb, naicap_cfarray, naicap_inject, naicap_demod, naicap_lpf, naicap_bias |
| `spice/` | naicap_ca (charge amplifier) and naicap (channel) |
| `benches/` | ngspice decks and the bench fixture `naicap_tb.spice` |
| `naicap/` | trim, measurements, the command benches (trim, linearity) and the report generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design failures |
