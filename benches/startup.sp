naicap start-up with naicap_ctrl, from a reset and with RSTN released early
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_ctrl.spice
.include build/flow/naicap_ctrl.spice
.option method=gear reltol=1e-4 chgtol=1e-12
* chgtol 1e-12 takes under half the CPU of reltol 1e-4 alone, with the
* same figures at every corner. At reltol 1e-3, or with steps of up to
* 1 us, the early start stopped at slow_cold with "timestep too small" in
* the low-pass's isolation diode.

* One start a run, chosen by startrun: the co-simulated logic runs once in
* an ngspice session, so the start-up bench runs this deck three times.
* Take the full supply from the point's parameter. An op at t = 0, where
* the ramp holds VDD at 0 V, does not solve at slow_cold.
.param startrun=0
.csparam run = {startrun}
.csparam vsup = {vdd}

* supply ramps from 0 V in 20 us; the codes stay at the reset frame
vdd vdd 0 pwl(0 0 20u {vdd})
x1 vdd outp outn car inp inn naicap_tb dc=25 trstn=50u tframe=1
.save v(outp) v(outn) v(x1.rst) v(x1.phi1)

.control
* Keep the plain benches' time-step control: ngspice cuts trtol from 7 to 1
* for the whole circuit once it holds XSPICE devices, which nearly tripled
* the CPU time of the channel run and moved its sensitivity by 0.05 %.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* start from the operating point at full supply, RSTN released at 2 us
if run = 0
  alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
  alter @v.x1.xdrive.vrstn[pwl] = [ 0 0 2u 0 2.01u $&vsup ]
  tran 200n 400u
  wrdata normal.txt v(outp) v(outn)
end

* start from the ramp, RSTN released at 50 us
if run = 1
  tran 200n 500u
  wrdata ramp.txt v(outp) v(outn)
end

* RSTN released at 5 us, during the ramp, and the chopper phases held
* low until 100 us
if run = 2
  alter @v.x1.xdrive.vrstn[pwl] = [ 0 0 5u 0 5.01u $&vsup ]
  alter @v.x1.vphi1[pulse] = [ 0 $&vsup 101u 10n 10n 3.93u 10u ]
  alter @v.x1.vphi2[pulse] = [ 0 $&vsup 106u 10n 10n 3.93u 10u ]
  tran 200n 600u
  wrdata early.txt v(outp) v(outn) v(x1.rst) v(x1.phi1)
end
.endc
.end
