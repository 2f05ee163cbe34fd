naicap supply current in operation
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.option method=gear reltol=1e-3

* the bias current comes from the same supply inside the fixture
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=25
.save i(vdd) v(vdd)

.control
tran 20n 100u
meas tran iavg avg i(vdd) from=60u to=100u
meas tran vavg avg v(vdd) from=60u to=100u
let idd = -iavg * 1e6
let pwr = idd * vavg
echo "idd_ua = $&idd"
echo "power_uw = $&pwr"
.endc
.end
