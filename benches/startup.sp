naicap start-up from a supply ramp with 25 fF of imbalance
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.option method=gear reltol=1e-3

* supply ramps from 0 V in 20 us; reset held until 50 us
vdd vdd 0 pwl(0 0 20u {vdd})
vref vref 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=25 trst=50u
.save v(outp) v(outn) v(vref)

.control
set wr_singlescale
set wr_vecnames
op
let vs = v(vref)
set vsup = "$&vs"

* start from the ramp
tran 200n 1m
wrdata ramp.txt v(outp) v(outn)

* the same channel started from its operating point at full supply
alter @vdd[pwl] = [ 0 $vsup 1 $vsup ]
tran 200n 1m
wrdata normal.txt v(outp) v(outn)
.endc
.end
