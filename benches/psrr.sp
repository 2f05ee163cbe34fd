naicap supply ripple referred to the input, with naicap_ctrl clocking
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_ctrl.spice
.include build/flow/naicap_ctrl.spice
.option method=gear reltol=1e-3 chgtol=1e-12

* One ripple a run, chosen by psrrrun: 0 a 10 mV sine at the carrier in
* phase with CAR, 1 a 10 mV dip of 20 ns at each edge of PHI1 and PHI2,
* 2 a 10 mV sine at 1 kHz. Each starts at 300 us, after the reading
* without ripple. The co-simulated logic runs once in an ngspice session,
* so the psrr bench runs this deck once for each ripple.
.param psrrrun=0
.param acarrier={psrrrun == 0 ? 10m : 0}
.param aedge={psrrrun == 1 ? 10m : 0}
.param aslow={psrrrun == 2 ? 10m : 0}
.csparam run = {psrrrun}

* supply with the ripple sources in series; the sensor reads +25 fF
vdd vdd1 0 {vdd}
vcarrier vdd2 vdd1 sin(0 {acarrier} 100k 300u 0 0)
vslow vdd3 vdd2 sin(0 {aslow} 1k 300u 0 0)
ve1 vdd4 vdd3 pulse(0 {-aedge} 301u 10n 10n 0 10u)
ve2 vdd5 vdd4 pulse(0 {-aedge} 304.94u 10n 10n 0 10u)
ve3 vdd6 vdd5 pulse(0 {-aedge} 306u 10n 10n 0 10u)
ve4 vdd vdd6 pulse(0 {-aedge} 309.94u 10n 10n 0 10u)
x1 vdd outp outn car inp inn naicap_tb dc=25
.save v(outp) v(outn) v(vdd)

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
if run = 0
  tran 200n 600u
  wrdata carrier.txt v(outp) v(outn) v(vdd)
end
if run = 1
  tran 200n 600u
  wrdata edges.txt v(outp) v(outn) v(vdd)
end
if run = 2
  tran 200n 1300u
  wrdata slow.txt v(outp) v(outn) v(vdd)
end
.endc
.end
