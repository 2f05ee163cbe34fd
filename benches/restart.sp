naicap starts with the reset never asserted, from a ramp and from a displaced dc state
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_sources.spice
.option method=gear reltol=1e-4 chgtol=1e-12
* chgtol 1e-12 with steps of up to 1 us keeps the readings within 0.02 %
* of reltol 1e-4 alone at slow_cold. At reltol 1e-3 the start without
* reset read 0.95 % at slow_cold against 0.10 % at 1e-4, so 1e-4 stays.

* Take the full supply from the point's parameter. An op at t = 0, where
* the ramp holds VDD at 0 V, does not solve at slow_cold.
.csparam vsup = {vdd}

* supply ramps from 0 V in 20 us; reset held until 50 us
vdd vdd 0 pwl(0 0 20u {vdd})
x1 vdd outp outn car inp inn naicap_tb dc=25 trst=50u
.save v(outp) v(outn) v(inp) v(inn)

* bench clamp that holds both summing nodes at 0.49 V until a run starts
.model clamp sw(vt=0.5 vh=0.1 ron=1k roff=1e14)
vdisp disp 0 0.49
sdp inp disp hold 0 clamp
sdn inn disp hold 0 clamp
vhold hold 0 pwl(0 0 10n 0 20n 0)

.control
set wr_singlescale
set wr_vecnames
* start from the operating point at full supply
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 200n 400u 0 1u
wrdata normal.txt v(outp) v(outn)

* start from the ramp with reset never asserted
alter @vdd[pwl] = [ 0 0 20u $&vsup ]
alter @v.x1.xdrive.vrst[pwl] = [ 0 0 1 0 ]
tran 200n 750u 0 1u
wrdata norst.txt v(outp) v(outn)

* start at full supply from the clamped state, reset never asserted
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vhold[pwl] = [ 0 1 10n 1 20n 0 ]
tran 200n 750u 0 1u
wrdata displaced.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
