naicap_ota block testbench

* supplies, reference and bias currents
vdda vdda 0 {vdd}
vddi vddi 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}
ibia vddi iba dc 1.5u
ibib vddb ibb dc 1.5u

* OTA in the charge amplifier loop
x1 vdda 0 ina inb oa_p oa_n vcm iba naicap_ota
vgp sump ina 0
vgn sumn inb 0

* loop-gain probes
vtp lp oa_p dc 0 ac 0
vtn ln oa_n dc 0 ac 0
itp 0 lp dc 0 ac 0
itn 0 ln dc 0 ac 0

* common-mode probes across the link between the CMFB diode and the MPC gates
vcmy x1.cmy_diode x1.cmy dc 0 ac 0
icmy 0 x1.cmy dc 0 ac 0

* demodulator, low-pass input and wiring
clp lp 0 0.3p
cln ln 0 0.3p

* feedback capacitors
cfp lp sumn 150f
cfn ln sump 150f

* dc feedback stand-in
* It opens before the step, so the settling run sees no droop and no leakage offset.
sdp lp sumn ctl 0 swdc
sdn ln sump ctl 0 swdc
vctl ctl 0 pwl(0 1 0.4u 1 0.5u 0)
.model swdc sw vt=0.5 vh=0.1 ron=1g roff=1e18

* sensor through 1 kohm, parasitic, injection and offset array
csp sump sp1 1p
rsp sp1 sp2 1k
vsp sp2 0 dc {vcm} ac 0 pulse({vcm} {vcm+3.75m} 1u 10n 10n 10u 20u)
csn sumn sn1 1p
rsn sn1 sn2 1k
vsn sn2 0 dc {vcm} ac 0 pulse({vcm} {vcm-3.75m} 1u 10n 10n 10u 20u)
cgp sump 0 2.3p
cgn sumn 0 2.3p

* open-loop OTA with the closed-loop output load
x2 vddb 0 ip2 in2 op2 on2 vcm ibb naicap_ota
vid vid 0 dc 0 ac 1
eip ip2 vcm vid 0 0.5
ein in2 vcm vid 0 -0.5
clop op2 0 0.444p
clon on2 0 0.444p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(oa_p) v(oa_n) v(lp) v(iba) i(vtp) i(vgp) i(vgn) i(vdda) i(vddi) v(op2) v(on2)
save v(x1.cmy_diode) v(x1.cmy) i(vcmy)

* measure output common mode, IB pin and gate currents
op
let out_cm = (v(oa_p) + v(oa_n))/2
let ib_v = v(iba)
let igp = i(vgp)*1e12
let ign = i(vgn)*1e12
let igsum = abs(igp) + abs(ign)
echo "out_cm_v = $&out_cm"
echo "ib_v = $&ib_v"
echo "ig_p_pa = $&igp"
echo "ig_n_pa = $&ign"
echo "ig_pa = $&igsum"

* inject a differential voltage, then a current
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 40 1k 1g
set vrun = $curplot
let tv = -v(oa_p)/v(lp)
let aol = v(op2) - v(on2)
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 40 1k 1g
alter itp acmag = 0
alter itn acmag = 0

* combine both runs into the differential loop gain
let ti = i(vtp)/(1 - i(vtp))
let tdm = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fc_hz when tdm_db=0 fall=1
meas ac ph_fc find tdm_ph at=fc_hz
let pm_dm = 180 + ph_fc
let fc_mhz = fc_hz/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_diff_deg = $&pm_dm"

* take GBW and beta at 1 MHz
let aol_1m = mag({$vrun}.aol[120])
let gbw = aol_1m*{$vrun}.frequency[120]/1e6
let beta = mag(tdm[120])/aol_1m
echo "gbw_mhz = $&gbw"
echo "beta = $&beta"

* break the common-mode loop at the CMFB control node
alter vcmy acmag = 1
ac dec 40 1k 1g
set cvrun = $curplot
let tcv = -v(x1.cmy_diode)/v(x1.cmy)
alter vcmy acmag = 0
alter icmy acmag = 1
ac dec 40 1k 1g
alter icmy acmag = 0
let tci = -i(vcmy)/(1 + i(vcmy))
let tcm = ({$cvrun}.tcv*tci - 1)/({$cvrun}.tcv + tci + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm_hz when tcm_db=0 fall=1
meas ac ph_fcm find tcm_ph at=fcm_hz
let pm_cm = 180 + ph_fcm
let fcm_mhz = fcm_hz/1e6
let tcm_lf_db = tcm_db[0]
echo "fcm_mhz = $&fcm_mhz"
echo "loop_gain_cm_db = $&tcm_lf_db"
echo "pm_cm_deg = $&pm_cm"

* find the closed-loop bandwidth from the sensor sources
alter vsp acmag = 0.5
alter vsn acmag = 0.5
alter vsn acphase = 180
ac dec 40 1k 1g
alter vsp acmag = 0
alter vsn acmag = 0
let hcl = db(v(oa_p) - v(oa_n))
let hcl3 = hcl[40] - 3
meas ac bw_hz when hcl=$&hcl3 fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"

* step the sensors and time the 0.1 % settling
tran 1n 2.6u
let vod = v(oa_p) - v(oa_n)
meas tran vod_final avg vod from=2.4u to=2.6u
meas tran vod_start avg vod from=0.8u to=0.99u
let vod_err = abs(vod - vod_final)
meas tran t_last when vod_err=50u fall=last
let settle_ns = (t_last - 1u)*1e9
let step_mv = (vod_final - vod_start)*1e3
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"

* average the supply current over the same run
meas tran idd avg i(vdda) from=0 to=2.6u
meas tran iib avg i(vddi) from=0 to=2.6u
let idd_ua = -idd*1e6
let itot_ua = -(idd + iib)*1e6
echo "idd_ua = $&idd_ua"
echo "itot_ua = $&itot_ua"

* sweep the open-loop input and keep the lowest gain in range
dc vid -3m 3m 2u
let vod2 = v(op2) - v(on2)
let gain = deriv(vod2)
let in_range = abs(vod2) le 0.12
let in_wide = abs(vod2) le 0.24
let a0 = vecmin(gain*in_range + 1e9*(1 - in_range))
let a0w = vecmin(gain*in_wide + 1e9*(1 - in_wide))
let a0_db = db(a0)
let a0w_db = db(a0w)
echo "a0_db = $&a0_db"
echo "a0_wide_db = $&a0w_db"

* read the gain at the ends of the channel's output range
* The linearity bench at slow_cold sees the outputs between 0.65 V and 0.83 V.
* OUTN mirrors OUTP about VCM here, so the bottom reading has OUTN near 0.85 V.
let outp2 = v(op2)
meas dc gain_top find gain when outp2=0.83
meas dc gain_bottom find gain when outp2=0.65
let a0_top_db = db(gain_top)
let a0_bottom_db = db(gain_bottom)
let a0_ends_db = a0_top_db
if a0_bottom_db < a0_top_db
  let a0_ends_db = a0_bottom_db
end
echo "a0_top_db = $&a0_top_db"
echo "a0_bottom_db = $&a0_bottom_db"
echo "a0_ends_db = $&a0_ends_db"

* read the input-referred noise at 100 kHz
* The noise analysis needs every vector saved.
save all
noise v(op2, on2) vid dec 10 1k 10meg
setplot previous
let noise_nv = inoise_spectrum[20]*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
