naicap recovery from a +300 fF and a -300 fF sensor shock
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_sources.spice
.option method=gear reltol=1e-4 chgtol=1e-13
* At -20 C and reltol 1e-3, or with chgtol 1e-12, ngspice stopped during
* the shocks with "timestep too small" in the low-pass's isolation diode
* (fast_hot even with 100 ns steps). reltol 1e-4 with chgtol 1e-13 and
* steps of at most 100 ns runs through in three quarters of the CPU of
* reltol 1e-4 alone, with the same recovery at slow_cold -20 C.

* The sensor reads +25 fF, then +300 fF from 300 to 400 us and -300 fF from
* 810 to 910 us. Each shock is followed by 400 us, so that a return at the
* 300 us limit is still seen to stay for 100 us. The reading before the
* shocks is taken at 260 to 300 us, when the channel has settled from
* power-up at slow_cold and -20 C too. C1 + C2 stays 2 pF: each electrode keeps 850 fF in the
* fixture and the rest as switched units below.
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=0 csw=300

* Each unit is split in halves switched 5 us apart, one in each carrier
* phase, and an open half is shorted to the carrier. A moving electrode
* carries no charge of its own, and this way the switched units add none
* either (a precharged floating plate would inject a dc step).
.model closehigh sw(vt=0.6 vh=0.1 ron=1 roff=1e14)
.model closelow sw(vt=-0.4 vh=0.1 ron=1 roff=1e14)

* shock controls, edges at the middle of a carrier half period
vpa ctlpa 0 pwl(0 0 302.5u 0 302.6u 1 402.5u 1 402.6u 0)
vpb ctlpb 0 pwl(0 0 307.5u 0 307.6u 1 407.5u 1 407.6u 0)
vna ctlna 0 pwl(0 0 812.5u 0 812.6u 1 912.5u 1 912.6u 0)
vnb ctlnb 0 pwl(0 0 817.5u 0 817.6u 1 917.5u 1 917.6u 0)

* C1: 162.5 fF closed except in the negative shock
c1a car s1a 81.25f
s1am s1a inp 0 ctlna closelow
s1as s1a car ctlna 0 closehigh
c1b car s1b 81.25f
s1bm s1b inp 0 ctlnb closelow
s1bs s1b car ctlnb 0 closehigh

* C1: 137.5 fF added in the positive shock
c2a car s2a 68.75f
s2am s2a inp ctlpa 0 closehigh
s2as s2a car 0 ctlpa closelow
c2b car s2b 68.75f
s2bm s2b inp ctlpb 0 closehigh
s2bs s2b car 0 ctlpb closelow

* C2: 137.5 fF closed except in the positive shock
c3a car s3a 68.75f
s3am s3a inn 0 ctlpa closelow
s3as s3a car ctlpa 0 closehigh
c3b car s3b 68.75f
s3bm s3b inn 0 ctlpb closelow
s3bs s3b car ctlpb 0 closehigh

* C2: 162.5 fF added in the negative shock
c4a car s4a 81.25f
s4am s4a inn ctlna 0 closehigh
s4as s4a car 0 ctlna closelow
c4b car s4b 81.25f
s4bm s4b inn ctlnb 0 closehigh
s4bs s4b car 0 ctlnb closelow

.save v(outp) v(outn) v(inp) v(inn) v(ctlpa) v(ctlna)

.control
set wr_singlescale
set wr_vecnames
tran 200n 1.32m 0 100n
wrdata overload.txt v(outp) v(outn) v(inp) v(inn) v(ctlpa) v(ctlna)
.endc
.end
