naicap_lpf response, gain, bias and noise

* power the cell and feed IB from the bias block's share
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 0.5u

* drive differentially on the common mode through the chopper's resistance
vcm cm 0 {vcm}
vd d 0 dc 0 ac 1
ep inps cm d 0 0.5
en inns cm d 0 -0.5
rsp inps inp 5k
rsn inns inn 5k

* load each output with the bench's 2 pF
x1 inp inn outp outn ib vdd 0 naicap_lpf
cloadp outp 0 2p
cloadn outn 0 2p

* second copy with both inputs open, as in the chopper's blank, on a supply of its own
vdd2 vdd2 0 {vdd}
iib2 vbias ib2 0.5u
x2 fp fn o2p o2n ib2 vdd2 0 naicap_lpf
cfp fp 0 10f
cfn fn 0 10f
cload2p o2p 0 2p
cload2n o2n 0 2p

.option method=gear reltol=1e-4

.control
set num_threads=1

* output level with the inputs open
op
let open_cm = (v(o2p) + v(o2n)) / 2
echo "open_out_cm_v = $&open_cm"

* sweep the full output range first
* A dc sweep after a transient in the same session reads stale charge from the
* isolbox diodes, so the transient comes last.
save all
dc vd -0.1 0.1 0.1
let vout = v(outp)-v(outn)
let gain_full = (vout[2]-vout[0])/0.2
echo "dc_gain_full_range = $&gain_full"

* find f0 at -90 degrees and Q from the gain there
ac dec 100 10 1meg
let hd = v(outp)-v(outn)
let mag = abs(hd)
let phase = cph(hd)*180/pi
meas ac f0 when phase=-90 > meas.log
meas ac mag0 find mag at=10 > meas.log
meas ac magf0 find mag at=f0 > meas.log
let f0k = f0/1e3
let q = magf0/mag0
echo "f0_khz = $&f0k"
echo "q = $&q"
echo "dc_gain = $&mag0"

* integrate the differential output noise up to 1 MHz
noise v(outp,outn) vd dec 20 1 1meg
setplot noise2
let noise_uv = onoise_total*1e6
echo "out_noise_uv = $&noise_uv"

* mean output noise density from 100 Hz to 1 kHz
noise v(outp,outn) vd lin 19 100 1k
setplot previous
let baseband_nv = sqrt(mean(onoise_spectrum^2))*1e9
echo "baseband_noise_nv = $&baseband_nv"

* take current, levels and offset from a transient
save v(outp) v(outn) v(ib) i(vdd)
tran 0.1u 40u
meas tran iavg avg i(vdd) from=30u to=40u > meas.log
meas tran vop find v(outp) at=40u > meas.log
meas tran von find v(outn) at=40u > meas.log
meas tran vib find v(ib) at=40u > meas.log
let idd = -iavg*1e6
let outcm = (vop+von)/2
let offset = (vop-von)*1e3
echo "idd_ua = $&idd"
echo "out_cm_v = $&outcm"
echo "ib_pin_v = $&vib"
echo "out_offset_mv = $&offset"
.endc
.end
