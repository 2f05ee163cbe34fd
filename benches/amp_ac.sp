naicap charge amplifier phase and high-pass corner
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice

* PHI1 held high so the low-pass loads the amplifier,
* 0.3 V ac carrier and 10 fF of imbalance
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=10 p1lo={vdd} swing=0 acar=0.3

* start near the working point, away from the latched one
.nodeset v(inp)=0.75 v(inn)=0.75 v(x1.xdut.cap)=0.75 v(x1.xdut.can)=0.75

.control
* Solve with the reset closed, then open it. With the reset open the summing
* nodes also have a latched solution (outputs at VDD, feedback cut off), and
* gmin stepping lands there at fast_hot and -20 C. The looser tolerance lets
* Newton stay at the working point; the small-signal runs are linear.
option reltol=1e-2
op
alter @v.x1.vrst[pulse] = [ 0 0 20u 10n 10n 1 2 ]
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
