naicap channel sensitivity at mid trim codes, and codes loaded through naicap_ctrl
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_ctrl.spice
.include build/flow/naicap_ctrl.spice
.option method=gear reltol=1e-3 chgtol=1e-12

* naicap_ctrl releases RST near 60 us with its reset frame, the mid codes.
* The sensor reads +25 fF, then -25 fF from 370 us. At 620 us a frame of
* GAIN = 14, OSIGN = 1, OFS = 5 is loaded, which restarts RST, the codes in
* use are read back through SDO at 700 us, and the sensor steps back to
* +25 fF at 980 us. The switches change in the middle of a carrier edge.
* Of the two 25 fF capacitors one is switched in at a time, and the one
* that is out has its plate shorted to the carrier, so it carries no charge.
.param tread=700u
.csparam tread = {tread}
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=0 csw=25 tframe=620u tread={tread}
+ g4=0 g3=1 g2=1 g1=1 g0=0 os=1 o3=0 o2=1 o1=0 o0=1
.model sensorswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)
.model sensorshort sw(vt=-0.4 vh=0.1 ron=1 roff=1e14)
csp car ssp 25f
sp ssp inp ctlp 0 sensorswitch
sps ssp car 0 ctlp sensorshort
vp ctlp 0 pwl(0 1 370u 1 370.01u 0 980u 0 980.01u 1)
csn car ssn 25f
sn ssn inn ctln 0 sensorswitch
sns ssn car 0 ctln sensorshort
vn ctln 0 pwl(0 0 370u 0 370.01u 1 980u 1 980.01u 0)
.save v(x1.rst) v(x1.g4) v(x1.g0) v(x1.osn) v(x1.on0) v(x1.xdrive.xctrl.unknown) v(x1.xdrive.sdo)
+ v(outp) v(outn)
+ v(inp) v(inn) v(x1.xdut.cap) v(x1.xdut.can) v(x1.vcm) v(vdd)

.control
* Keep the plain benches' time-step control: ngspice cuts trtol from 7 to 1
* for the whole circuit once it holds XSPICE devices, which nearly tripled
* the CPU time of the channel run and moved its sensitivity by 0.05 %.
set xtrtol=7
tran 200n 1230u 0 1u

* state limits of a working channel: the datasheet's output common mode
* and the OTA's linear output range
let outcmlo = 0.36
let outcmhi = 0.48
let otalo = 0.63
let otahi = 0.87
let vd = v(outp) - v(outn)
let vc = (v(inp) + v(inn)) / 2

* last two carrier periods of each reading
meas tran vpos avg vd from=360u to=370u
meas tran vpos1 avg vd from=350u to=360u
meas tran vneg avg vd from=610u to=620u
meas tran vneg1 avg vd from=600u to=610u
meas tran aneg avg vd from=970u to=980u
meas tran aneg1 avg vd from=960u to=970u
meas tran apos avg vd from=1220u to=1230u
meas tran apos1 avg vd from=1210u to=1220u
meas tran cmout avg v(outp) from=610u to=620u
meas tran cmhi avg vc from=351u to=354.9u
meas tran cmlo avg vc from=356u to=359.9u

* state: output level, OTA outputs, summing nodes near VCM
let vcm = v(x1.vcm)
let cmo = (v(outp) + v(outn)) / 2
meas tran cmoend avg cmo from=1220u to=1230u
meas tran cmomid avg cmo from=610u to=620u
meas tran sumend avg vc from=1220u to=1230u
meas tran vcmend avg vcm from=1220u to=1230u
meas tran otahi1 max v(x1.xdut.cap) from=100u to=610u
meas tran otahi2 max v(x1.xdut.can) from=100u to=610u
meas tran otahi3 max v(x1.xdut.cap) from=720u to=1230u
meas tran otahi4 max v(x1.xdut.can) from=720u to=1230u
meas tran otalo1 min v(x1.xdut.cap) from=100u to=610u
meas tran otalo2 min v(x1.xdut.can) from=100u to=610u
meas tran otalo3 min v(x1.xdut.cap) from=720u to=1230u
meas tran otalo4 min v(x1.xdut.can) from=720u to=1230u

* codes and RST from naicap_ctrl: mid codes after the reset, then the frame
let half = v(vdd)[0] / 2
meas tran rstmid max v(x1.rst) from=100u to=620u
meas tran rstend max v(x1.rst) from=720u to=1230u
let rstfall = 0
let rstfall2 = 0
meas tran rstfall when v(x1.rst)=$&half fall=1
meas tran rstfall2 when v(x1.rst)=$&half fall=2
meas tran midg0 max v(x1.g0) from=100u to=620u
meas tran midg4 max v(x1.g4) from=100u to=620u
meas tran midos max v(x1.osn) from=100u to=620u
meas tran endg0 max v(x1.g0) from=720u to=1230u
meas tran endg0lo min v(x1.g0) from=720u to=1230u
meas tran endos min v(x1.osn) from=720u to=1230u
meas tran endo0 min v(x1.on0) from=720u to=1230u
meas tran unknown max v(x1.xdrive.xctrl.unknown) from=5n to=1230u

let sens = (vpos - vneg) / 50 * 1e3
let sensa = (apos - aneg) / 50 * 1e3
let ratio = sensa / sens
let offmid = (vpos + vneg) / 2 * 1e3 / sens
let offa = (apos + aneg) / 2 * 1e3 / sensa
let shift = offa - offmid
let summing = (sumend - vcmend) * 1e3
let fail = 0

* Each reading must have settled: its last two periods agree within 0.3 %
* of the step into it, or 0.1 mV, as the trim's readings must.
let moved = vector(4) * 0
let allowed = vector(4) * 0
let moved[0] = abs(vpos - vpos1)
let allowed[0] = 3e-3 * abs(vpos)
let moved[1] = abs(vneg - vneg1)
let allowed[1] = 3e-3 * abs(vneg - vpos)
let moved[2] = abs(aneg - aneg1)
let allowed[2] = 3e-3 * abs(aneg)
let moved[3] = abs(apos - apos1)
let allowed[3] = 3e-3 * abs(apos - aneg)
let unsettled = 0
foreach index 0 1 2 3
  if moved[$index] > 1e-4 & moved[$index] > allowed[$index]
    let unsettled = unsettled + 1
  end
end
let movedmax = maximum(moved) * 1e3
if unsettled > 0
  echo "channel: $&unsettled readings still move in their last carrier period"
  let fail = 1
end
if cmomid < outcmlo | cmomid > outcmhi | cmoend < outcmlo | cmoend > outcmhi
  echo "channel: output common mode $&cmomid V, $&cmoend V outside the datasheet's range"
  let fail = 1
end
let otalows = vector(4) * 0
let otahighs = vector(4) * 0
let otalows[0] = otalo1
let otalows[1] = otalo2
let otalows[2] = otalo3
let otalows[3] = otalo4
let otahighs[0] = otahi1
let otahighs[1] = otahi2
let otahighs[2] = otahi3
let otahighs[3] = otahi4
let otamin = minimum(otalows)
let otamax = maximum(otahighs)
if otamin < otalo | otamax > otahi
  echo "channel: OTA outputs reach $&otamin to $&otamax V, outside its linear range"
  let fail = 1
end
if abs(summing) > 50
  echo "channel: summing nodes $&summing mV from VCM"
  let fail = 1
end
if rstmid > half | rstend > half | rstfall2 < 620u | unknown > half
  echo "channel: naicap_ctrl did not release RST after its reset and after the frame, or an output was unknown"
  let fail = 1
end
if midg0 < half | midg4 > half | midos > half | endg0 > half | endos < half | endo0 < half
  echo "channel: naicap_ctrl did not drive the mid codes and then the loaded frame"
  let fail = 1
end

* The frame's codes must give their gain and offset: Cf at code 15 over
* Cf at code 14 is 1 + one step over Cf, about 1.016, while any one wrong
* gain bit moves the ratio to 1.0 or beyond 1.04; five offset units of
* 2.3 fF on INP read as -11.5 fF, within their MIM corners and the input
* common mode's weighting of 10 %, and one unit more or less is 2.3 fF.
if ratio < 1.008 | ratio > 1.024
  echo "channel: sensitivity at GAIN = 14 is $&ratio of that at the mid code"
  let fail = 1
end
if shift > -9.5 | shift < -13.5
  echo "channel: OSIGN = 1, OFS = 5 moved the offset by $&shift fF"
  let fail = 1
end

* codes in use and the refusal flag read back through SDO, ahead of SCLK
* rising edges 2 to 12 of the read: GAIN = 14, OSIGN = 1, OFS = 5, no flag
compose expected values 0 1 1 1 0 1 0 1 0 1 0
let readback_errors = 0
let bitno = 0
while bitno < 11
  let bit = expected[bitno]
  let sample = tread + 50n + (bitno + 1) * 100n
  let level = half
  meas tran level find v(x1.xdrive.sdo) at=$&sample
  if (bit = 1 & level < 0.9 * v(vdd)[0]) | (bit = 0 & level > 0.1 * v(vdd)[0])
    echo "channel: bit $&bitno read back through SDO is $&level V"
    let readback_errors = readback_errors + 1
  end
  let bitno = bitno + 1
end
if readback_errors > 0
  let fail = 1
end

let sensout = sens
if fail > 0
  let sensout = 0
end
let vposm = vpos * 1e3
let vnegm = vneg * 1e3
let cmswing = (cmhi - cmlo) * 1e3
let rstus = rstfall * 1e6
let rstus2 = rstfall2 * 1e6
echo "sensitivity_mv_per_ff = $&sensout"
echo "rst_release_us = $&rstus"
echo "frame_rst_release_us = $&rstus2"
echo "readback_errors = $&readback_errors"
echo "out_pos_mv = $&vposm"
echo "out_neg_mv = $&vnegm"
echo "frame_sensitivity_mv_per_ff = $&sensa"
echo "frame_gain_ratio = $&ratio"
echo "offset_mid_ff = $&offmid"
echo "frame_offset_shift_ff = $&shift"
echo "in_cm_swing_mv = $&cmswing"
echo "out_level_v = $&cmout"
echo "ota_min_v = $&otamin"
echo "ota_max_v = $&otamax"
echo "summing_cm_mv = $&summing"
echo "settle_change_mv = $&movedmax"
.endc
.end
