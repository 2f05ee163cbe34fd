naicap charge amplifier input-referred noise, an estimate from .noise
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice

* PHI1 held high; 0.3 V ac carrier and 10 fF give the amplifier's own sensitivity
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=10 p1lo={vdd} acar=0.3

.control
ac lin 1 100k 100k
let h = mag(v(x1.xdut.cap) - v(x1.xdut.can))
let vperaf = h[0] / 10e3
noise v(x1.xdut.cap, x1.xdut.can) v.x1.vcar dec 20 10k 1meg
setplot noise1
meas noise vn find onoise_spectrum at=100k
let naf = vn / vperaf
let nnv = vn * 1e9
echo "noise_af = $&naf"
echo "out_noise_nv = $&nnv"
.endc
.end
