naicap charge amplifier phase and high-pass corner
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice

* reset open, PHI1 held high so the low-pass loads the amplifier,
* 0.3 V ac carrier and 10 fF of imbalance
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=10 rsthi=0 p1lo={vdd} swing=0 acar=0.3

* the reset is open, so the operating point needs a start near its answer
.nodeset v(inp)=0.75 v(inn)=0.75 v(x1.xdut.cap)=0.75 v(x1.xdut.can)=0.75

.control
op
let dinp = (v(inp) - v(x1.xdut.can)) * 1e3
let dinn = (v(inn) - v(x1.xdut.cap)) * 1e3
echo "v_in_out_p_mv = $&dinp"
echo "v_in_out_n_mv = $&dinn"

ac dec 40 100 10meg
let h = v(x1.xdut.cap) - v(x1.xdut.can)
let hmag = mag(h)
let hph = cph(h) * 180 / pi
meas ac mid find hmag at=100k
meas ac phmid find hph at=100k
let corner = mid / sqrt(2)
meas ac fhp when hmag=corner cross=1
let fk = fhp / 1e3
let phabs = abs(phmid)
let ideal = 10e-15 * 0.3 / 150.5e-15
let gainerr = (mid / ideal - 1) * 100
echo "phase_deg = $&phabs"
echo "phase_signed_deg = $&phmid"
echo "hp_corner_khz = $&fk"
echo "ca_gain_error_pct = $&gainerr"
.endc
.end
