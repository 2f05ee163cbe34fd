naicap charge amplifier input-referred noise, an estimate from .noise
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice

* reset open, PHI1 held high; 0.3 V ac carrier and 10 fF give the
* amplifier's own sensitivity
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=10 rsthi=0 p1lo={vdd} swing=0 acar=0.3

* the reset is open, so the operating point needs a start near its answer
.nodeset v(inp)=0.75 v(inn)=0.75 v(x1.xdut.cap)=0.75 v(x1.xdut.can)=0.75

.control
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
