dc feedback across one feedback capacitor
.param amp=0 step=0 ileak=0 ibdcfb=50n

* apply supplies and the bias current
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ib vdd ib {ibdcfb}

* hold reset for the first 20 us
vrst rst 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)

* model the amplifier and the feedback capacitor, bench only
eamp outa cm cm in 1e4
vmeas outa out 0
cf in outa 150f

* drive a 100 kHz square for linearity and a small step for the time constant
vsq sq 0 dc 0 ac 1 pulse({-amp} {amp} 0 10n 10n 4.99u 10u)
vstep src sq pwl(0 0 200u 0 200.01u {step})
cin src in 150f
cpar in 0 3p
ileak in 0 {ileak}

* demodulate in windows starting 1 us after each edge
vph1 ph1 0 pulse(0 1 1u 1n 1n 4u 10u)
vph2 ph2 0 pulse(0 1 6u 1n 1n 4u 10u)
bmix mix 0 v = (v(out) - v(in)) * (v(ph1) - v(ph2))
bdif dif 0 v = v(in) - v(out)

vcell vdd vddc 0
x1 in out rst ib vddc 0 naicap_dcfb

.option method=gear reltol=1e-4
.save v(in) v(out) v(mix) v(dif) i(vmeas) i(vcell)

.control
* find the operating point, the cell's own supply current and the dc load on OUT
op
let icell = i(vcell) * 1e9
echo "cell_supply_na = $&icell"
let iout = i(vmeas) * 1e12
echo "out_load_pa = $&iout"
let d0 = (v(in) - v(out)) * 1e3
echo "v_in_out_0pa_mv = $&d0"

* draw gate leakage from IN
alterparam ileak=0.3p
reset
op
let d3 = (v(in) - v(out)) * 1e3
echo "v_in_out_0p3pa_mv = $&d3"
alterparam ileak=1p
reset
op
let d10 = (v(in) - v(out)) * 1e3
echo "v_in_out_1pa_mv = $&d10"
alterparam ileak=0
reset

* find the high-pass corner
ac dec 50 10 10meg
meas ac hf find vdb(out) at=1meg
let target = hf - 3
meas ac fhp when vdb(out)=$&target cross=1
let khz = fhp / 1e3
echo "hp_corner_khz = $&khz"
let tau_ac = 1e6 / (2 * 3.14159265 * fhp)
echo "tau_ac_us = $&tau_ac"

* release reset, then step the output by 5 mV
alterparam step=-5m
reset
tran 20n 600u
meas tran vrst avg v(dif) from=15u to=19u
meas tran vrel find v(out) at=25u
meas tran vpre find v(out) at=19u
meas tran vbase find v(out) at=199u
meas tran vpeak find v(out) at=200.2u
let vdecay = vbase + (vpeak - vbase) / 2.71828
meas tran tdecay when v(out)=$&vdecay fall=1 from=200.2u
let rst_mv = vrst * 1e3
echo "v_in_out_reset_mv = $&rst_mv"
let inj_mv = (vrel - vpre) * 1e3
echo "release_step_mv = $&inj_mv"
let tau = (tdecay - 200u) * 1e6
echo "tau_us = $&tau"

* demodulate half and full scale, 52 mV at the output
alterparam step=0
alterparam amp=26m
reset
tran 20n 800u
meas tran y1 integ v(mix) from=700u to=800u
set y1v = $&y1
alterparam amp=52m
reset
tran 20n 800u
meas tran y2 integ v(mix) from=700u to=800u
meas tran dcfs avg v(dif) from=700u to=800u
meas tran dc100 avg v(dif) from=110u to=120u
meas tran dc200 avg v(dif) from=210u to=220u
set dcfsv = $&dcfs
set dc100v = $&dc100
set dc200v = $&dc200
let b = (0.5 * $y1v + y2) / 1.25
let r1 = abs($y1v - 0.5 * b)
let r2 = abs(y2 - b)
let nl = 100 * r1 / abs(b)
if r2 > r1
  let nl = 100 * r2 / abs(b)
end
echo "nl_pct = $&nl"
let gain = abs(b) / (0.052 * 80u)
echo "demod_gain = $&gain"
let dcfs_mv = dcfs * 1e3
echo "v_in_out_fs_mv = $&dcfs_mv"

* repeat with the output stepping to the other side after reset
alterparam amp=-52m
reset
tran 20n 800u
meas tran dcfsn avg v(dif) from=700u to=800u
meas tran dc100n avg v(dif) from=110u to=120u
meas tran dc200n avg v(dif) from=210u to=220u
let e100 = 1e3 * abs($dc100v - $dcfsv)
let e100n = 1e3 * abs(dc100n - dcfsn)
if e100n > e100
  let e100 = e100n
end
let e200 = 1e3 * abs($dc200v - $dcfsv)
let e200n = 1e3 * abs(dc200n - dcfsn)
if e200n > e200
  let e200 = e200n
end
echo "recentre_100us_mv = $&e100"
echo "recentre_200us_mv = $&e200"
.endc
.end
