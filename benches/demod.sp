naicap_demod on-resistance, injection, supply current and gain into the low-pass

* power the cells
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vbias vbias 0 {vdd}

* hold each switch pair on and force its outputs 10 mV above the input
vin1 in1 0 0.6
vin2 in2 0 0.75
vin3 in3 0 0.9
vo11p o11p 0 0.61
vo11n o11n 0 0.61
vo12p o12p 0 0.61
vo12n o12n 0 0.61
vo21p o21p 0 0.76
vo21n o21n 0 0.76
vo22p o22p 0 0.76
vo22n o22n 0 0.76
vo31p o31p 0 0.91
vo31n o31n 0 0.91
vo32p o32p 0 0.91
vo32n o32n 0 0.91
xr11 in1 in1 o11p o11n vdd 0 vdd 0 naicap_demod
xr12 in1 in1 o12p o12n 0 vdd vdd 0 naicap_demod
xr21 in2 in2 o21p o21n vdd 0 vdd 0 naicap_demod
xr22 in2 in2 o22p o22n 0 vdd vdd 0 naicap_demod
xr31 in3 in3 o31p o31n vdd 0 vdd 0 naicap_demod
xr32 in3 in3 o32p o32n 0 vdd vdd 0 naicap_demod

* clock at 100 kHz with a 1 us blank after each carrier edge, 10 ns edges through 1 kohm
* PHI1 starts high, so the operating point already holds the settled low-pass
vphi1 phi1s 0 pulse({vdd} 0 5u 10n 10n 5.99u 10u)
vphi2 phi2s 0 pulse(0 {vdd} 6u 10n 10n 3.99u 10u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* load one chopper with 100 fF per side at zero signal
vcm cm 0 {vcm}
rinp cm inp 5k
rinn cm inn 5k
xc inp inn outp outn phi1 phi2 vddc 0 naicap_demod
cloadp outp 0 100f
cloadn outn 0 100f

* model the charge amplifier outputs: 50 mV square per side, carrier edges through 94 ns
vsp sps 0 pulse({vcm+0.05} {vcm-0.05} 5u 10n 10n 4.99u 10u)
vsn sns 0 pulse({vcm-0.05} {vcm+0.05} 5u 10n 10n 4.99u 10u)
rsp sps sp 5k
rsn sns sn 5k
csp sp 0 18.8p
csn sn 0 18.8p

* chop into the low-pass, next to a low-pass fed the ideal demodulated level
xd sp sn dp dn phi1 phi2 vdd 0 naicap_demod
iib vbias ib 0.5u
xl dp dn lpfp lpfn ib vdd 0 naicap_lpf
cllp lpfp 0 2p
clln lpfn 0 2p
vrp rp 0 {vcm+0.05}
vrn rn 0 {vcm-0.05}
iibr vbias ibr 0.5u
xlr rp rn refp refn ibr vdd 0 naicap_lpf
clrp refp 0 2p
clrn refn 0 2p

.option method=gear reltol=1e-4
.save i(vddc) v(outp) v(outn) v(lpfp) v(lpfn) v(refp) v(refn)
.save i(vo11p) i(vo11n) i(vo12p) i(vo12n) i(vo21p) i(vo21n) i(vo22p) i(vo22n) i(vo31p) i(vo31n) i(vo32p) i(vo32n)

.control
set num_threads=1
tran 20n 120u
let last = length(time)-1

* take the worst of the four switch paths at each level
let r1 = vector(4)
let r1[0] = abs(0.01/i(vo11p)[last])
let r1[1] = abs(0.01/i(vo11n)[last])
let r1[2] = abs(0.01/i(vo12p)[last])
let r1[3] = abs(0.01/i(vo12n)[last])
let r2 = vector(4)
let r2[0] = abs(0.01/i(vo21p)[last])
let r2[1] = abs(0.01/i(vo21n)[last])
let r2[2] = abs(0.01/i(vo22p)[last])
let r2[3] = abs(0.01/i(vo22n)[last])
let r3 = vector(4)
let r3[0] = abs(0.01/i(vo31p)[last])
let r3[1] = abs(0.01/i(vo31n)[last])
let r3[2] = abs(0.01/i(vo32p)[last])
let r3[3] = abs(0.01/i(vo32n)[last])
let ron_low = vecmax(r1)/1e3
let ron_mid = vecmax(r2)/1e3
let ron_high = vecmax(r3)/1e3
echo "ron_0v6_kohm = $&ron_low"
echo "ron_0v75_kohm = $&ron_mid"
echo "ron_0v9_kohm = $&ron_high"

* read the held step 100 ns after each turn-off edge, inside the blank
meas tran p1b find v(outp) at=14.9u > meas.log
meas tran p1a find v(outp) at=15.1u > meas.log
meas tran n1b find v(outn) at=14.9u > meas.log
meas tran n1a find v(outn) at=15.1u > meas.log
meas tran p2b find v(outp) at=19.9u > meas.log
meas tran p2a find v(outp) at=20.1u > meas.log
meas tran n2b find v(outn) at=19.9u > meas.log
meas tran n2a find v(outn) at=20.1u > meas.log
let q1p = (p1a-p1b)*100
let q1n = (n1a-n1b)*100
let q2p = (p2a-p2b)*100
let q2n = (n2a-n2b)*100
let qd = vector(2)
let qd[0] = abs(q1p-q1n)
let qd[1] = abs(q2p-q2n)
let qdiff = vecmax(qd)
echo "q_phi1_outp_fc = $&q1p"
echo "q_phi1_outn_fc = $&q1n"
echo "q_phi2_outp_fc = $&q2p"
echo "q_phi2_outn_fc = $&q2n"
echo "q_mismatch_fc = $&qdiff"

* average the supply current over one clock period
meas tran iavg avg i(vddc) from=10u to=20u > meas.log
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* compare the chopped low-pass with the reference over the last two periods
let vchop = v(lpfp)-v(lpfn)
let vref = v(refp)-v(refn)
meas tran chop avg vchop from=100u to=120u > meas.log
meas tran ref avg vref from=100u to=120u > meas.log
let chop_gain = chop/0.1
let chop_loss = 100*(1-chop/ref)
echo "chop_gain = $&chop_gain"
echo "chop_loss_pct = $&chop_loss"
.endc
.end
