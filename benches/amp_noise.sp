naicap charge amplifier input-referred noise, an estimate from .noise
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice

* PHI1 held high; 0.3 V ac carrier and 10 fF give the
* amplifier's own sensitivity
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
ac lin 1 100k 100k
let vperaf = mag(v(x1.xdut.cap) - v(x1.xdut.can)) / 10e3
set vperaf = "$&vperaf"
noise v(x1.xdut.cap, x1.xdut.can) v.x1.vcar lin 1 100k 100k
setplot noise1
let vn = onoise_spectrum
let naf = vn / $vperaf
let nnv = vn * 1e9
echo "noise_af = $&naf"
echo "out_noise_nv = $&nnv"
.endc
.end
