naicap channel input-referred noise at baseband, an estimate from .noise
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_sources.spice

* channel for the amplifier's part, as amp_noise: PHI1 held high, 0.3 V ac
* carrier and 10 fF give the amplifier's own sensitivity
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=10 p1lo={vdd} swing=0 acar=0.3
.nodeset v(inp)=0.75 v(inn)=0.75 v(x1.xdut.cap)=0.75 v(x1.xdut.can)=0.75

* low-pass for its own part, fed through a closed chopper from the
* amplifier's common mode, with the bias block's share of IB
vcm2 cm2 0 {vcm}
vd d 0 dc 0 ac 1
ep sp cm2 d 0 0.5
en sn cm2 d 0 -0.5
vhi hi 0 {vdd}
x2dem sp sn dp dn hi 0 vdd 0 naicap_demod
cwdp dp 0 10f
cwdn dn 0 10f
iib vdd lib 0.5u
cwib lib 0 5f
x2 dp dn lp ln lib vdd 0 naicap_lpf
cl2p lp 0 2p
cl2n ln 0 2p

* one low-pass resistor alone for the 4kTR check, and the temperature in kelvin
xrt rt 0 0 rhigh w=0.5e-6 l=40e-6 b=15 m=1
irt 0 rt dc 0 ac 1
btemp tk 0 v=temper+273.15

.control
* Each analysis solves its own operating point, and with the reset open the
* summing nodes also have a latched solution. keepopinfo keeps the point that
* each analysis used, and a figure from any other point is failed.
option reltol=1e-2 keepopinfo
alter @v.x1.xdrive.vrst[pwl] = [ 0 0 1 0 ]
set wrong = 0

* blank factor from the bench's phase timing
* A switch conducts from the middle of its phase's rising edge to the middle
* of the falling one. The chopper then weights the amplifier's output with
* +1, 0 (blank) and -1, whose odd harmonics k carry
* |c_k|^2 = (2 / (pi k))^2 sin^2(pi k tau / T) each side of zero.
let phase = @v.x1.vphi1[pulse]
let period = phase[6]
let tau = phase[5] + (phase[3] + phase[4]) / 2
let duty = 2 * tau / period
let fc = 1 / period
let fmax = 49 * fc
let fck = fc / 1e3
echo "carrier_khz = $&fck"
echo "closed_fraction = $&duty"
if duty < 0.5
  set wrong = 1
end
if duty > 1
  set wrong = 1
end

* amplifier's sensitivity at the carrier
ac lin 1 $&fc $&fc
let vperaf = mag(v(x1.xdut.cap) - v(x1.xdut.can)) / 10e3
set vperaf = "$&vperaf"
setplot previous
let opin = ((v(inp) + v(inn)) / 2 - v(x1.vcm)) * 1e3
if abs(opin) > 50
  set wrong = 1
end

* amplifier's output noise at the odd harmonics up to the 49th
noise v(x1.xdut.cap, x1.xdut.can) v.x1.vcar lin 25 $&fc $&fmax
setplot previous
set ampplot = $curplot
setplot previous
let opin = ((v(inp) + v(inn)) / 2 - v(x1.vcm)) * 1e3
echo "op_in_cm_mv = $&opin"
if abs(opin) > 50
  set wrong = 1
end
setplot $ampplot
let harmonic = frequency / fc
let weight = 2 * (2 / (pi * harmonic))^2 * sin(pi * harmonic * tau / period)^2
let power = onoise_spectrum^2
let counted = mean(weight * power) * length(power)

* Beyond the 49th the amplifier's noise falls with its closed loop, so the
* rest of the weight is taken at the 49th's density, which overstates it.
let rest = (duty - mean(weight) * length(weight)) * power[24]
let demod = sqrt((counted + rest) / duty^2)
let amp_carrier_af = onoise_spectrum[0] / $vperaf
let amp_af = demod / $vperaf
let blank_factor = amp_af / amp_carrier_af
echo "amp_carrier_af = $&amp_carrier_af"
echo "blank_factor = $&blank_factor"
echo "amp_af = $&amp_af"
set amp_af = "$&amp_af"

* low-pass and followers from 100 Hz to 1 kHz, mean density
noise v(lp, ln) vd lin 19 100 1k 1
setplot previous
set lpfplot = $curplot
setplot previous
let opout = (v(lp) + v(ln)) / 2
let opdp = (v(dp) + v(dn)) / 2 - v(cm2)
echo "lpf_out_cm_v = $&opout"
if abs(opdp) > 0.01
  set wrong = 1
end
if opout < 0.3
  set wrong = 1
end
if opout > 0.6
  set wrong = 1
end
setplot $lpfplot
let lpf_gain = mean(onoise_spectrum / inoise_spectrum)

* Both switches are open in the blank, so the input resistor's noise current
* flows only for the closed fraction, while the signal's dc level is kept:
* its share of the output noise power grows by 1 / duty.
let r1 = mean(onoise_n.x2.xr1p.nr1^2 + onoise_n.x2.xr1n.nr1^2)
let lpf_power = mean(onoise_spectrum^2) + (1 / duty - 1) * r1
let sensitivity = $vperaf * lpf_gain * 1e6
let lpf_af = sqrt(lpf_power) / $vperaf / lpf_gain
let lpf_out_nv = sqrt(lpf_power) * 1e9
echo "lpf_gain = $&lpf_gain"
echo "lpf_out_nv = $&lpf_out_nv"
echo "lpf_af = $&lpf_af"
set lpf_af = "$&lpf_af"
echo "sensitivity_mv_per_ff = $&sensitivity"

* 4kTR of one low-pass resistor at 1 kHz
noise v(rt) irt lin 2 1k 2k
setplot previous
set rplot = $curplot
setplot previous
let kelvin = v(tk)
setplot $rplot
let rohm = onoise_spectrum / inoise_spectrum
let rhigh_mohm = rohm[0] / 1e6
let rhigh_4ktr = onoise_spectrum[0] / sqrt(4 * boltz * kelvin * rohm[0])
echo "rhigh_mohm = $&rhigh_mohm"
echo "rhigh_4ktr_ratio = $&rhigh_4ktr"
if abs(rhigh_4ktr - 1) > 0.05
  echo "channel_noise: rhigh's noise is not 4kTR"
  set wrong = 1
end

let noise_af = sqrt($amp_af^2 + $lpf_af^2)
if $wrong > 0
  echo "channel_noise: an analysis started from a point off the working one"
  let noise_af = 1e3
end
echo "noise_af = $&noise_af"
.endc
.end
