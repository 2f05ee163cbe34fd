naicap channel sensitivity at mid trim codes
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.option method=gear reltol=1e-3

.param imbalance=25
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc={imbalance}
.save v(outp) v(outn) v(inp) v(inn)

.control
* run at +25 fF, keep the figures as variables across the two runs
tran 200n 300u
let vd = v(outp) - v(outn)
let vc = (v(inp) + v(inn)) / 2
meas tran vpos avg vd from=250u to=300u
meas tran cmout avg v(outp) from=250u to=300u
meas tran cmhi avg vc from=281u to=284.9u
meas tran cmlo avg vc from=286u to=289.9u
let cmswing = (cmhi - cmlo) * 1e3
set vpos = "$&vpos"
set cmswing = "$&cmswing"
set cmout = "$&cmout"

* run at -25 fF
alterparam imbalance=-25
reset
tran 200n 300u
let vd = v(outp) - v(outn)
meas tran vneg avg vd from=250u to=300u

* sensitivity over the 50 fF between the runs
let sens = ($vpos - vneg) / 50 * 1e3
let vposm = $vpos * 1e3
let vnegm = vneg * 1e3
echo "sensitivity_mv_per_ff = $&sens"
echo "out_pos_mv = $&vposm"
echo "out_neg_mv = $&vnegm"
echo "in_cm_swing_mv = $cmswing"
echo "out_level_v = $cmout"
.endc
.end
