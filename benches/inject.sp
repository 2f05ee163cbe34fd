offset and common-mode capacitor array
.param os=0 of=0

* apply supplies and the reference
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* drive the carrier through 1 kohm with 10 ns edges, set the sign and offset code
vcar carsrc 0 dc {vcm} ac 1 pulse({vcm - vcar / 2} {vcm + vcar / 2} 1u 10n 10n 4.99u 10u)
rcar carsrc carb 1k
vos osign 0 {os * vdd}
vo3 ofs3 0 {floor(of / 8) * vdd}
vo2 ofs2 0 {(floor(of / 4) - 2 * floor(of / 8)) * vdd}
vo1 ofs1 0 {(floor(of / 2) - 2 * floor(of / 4)) * vdd}
vo0 ofs0 0 {(of - 2 * floor(of / 2)) * vdd}

* hold the offset summing nodes with ideal charge amplifiers, bench only
eqp qp vcm vcm sump 1e6
cqp sump qp 1p
rqp sump qp 1e12
eqn qn vcm vcm sumn 1e6
cqn sumn qn 1p
rqn sumn qn 1e12

x2 sump sumn carb vcm osign ofs3 ofs2 ofs1 ofs0 vdd 0 naicap_inject
.csparam swing = {vcar}

.control
* measure the common-mode capacitors and offset units from the charge of one carrier edge
alterparam os = 0
alterparam of = 0
reset
tran 2n 6u 0 2n
meas tran qp0a find v(qp) at=0.9u
meas tran qp0 find v(qp) at=5.9u
let qp0 = (qp0 - qp0a) * 1p
meas tran qn0a find v(qn) at=0.9u
meas tran qn0 find v(qn) at=5.9u
let qn0 = (qn0 - qn0a) * 1p
set qp0v = $&qp0
set qn0v = $&qn0
let ccmp = abs(qp0) / swing * 1e15
let ccmn = abs(qn0) / swing * 1e15
echo "ccm_p_ff = $&ccmp"
echo "ccm_n_ff = $&ccmn"
alterparam of = 15
reset
tran 2n 6u 0 2n
meas tran qp15a find v(qp) at=0.9u
meas tran qp15 find v(qp) at=5.9u
let qp15 = (qp15 - qp15a) * 1p
meas tran qn15a find v(qn) at=0.9u
meas tran qn15 find v(qn) at=5.9u
let qn15 = (qn15 - qn15a) * 1p
meas tran vfinal find v(x2.on3) at=5.9u
let vlow = vfinal - 0.6m
meas tran tset when v(x2.on3)=$&vlow rise=1
let unitn = abs(qn15 - $qn0v) / 15 / swing * 1e15
let idle = abs(qp15 - $qp0v) / swing * 1e15
let settle = (tset - 1u) * 1e9
echo "ofs_unit_n_ff = $&unitn"
echo "settle_ns = $&settle"
set idlev = $&idle
alterparam os = 1
reset
tran 2n 6u 0 2n
meas tran qp15ba find v(qp) at=0.9u
meas tran qp15b find v(qp) at=5.9u
let qp15b = (qp15b - qp15ba) * 1p
meas tran qn15ba find v(qn) at=0.9u
meas tran qn15b find v(qn) at=5.9u
let qn15b = (qn15b - qn15ba) * 1p
let unitp = abs(qp15b - $qp0v) / 15 / swing * 1e15
let idle = abs(qn15b - $qn0v) / swing * 1e15
if $idlev > idle
  let idle = $idlev
end
echo "ofs_unit_p_ff = $&unitp"
echo "ofs_idle_side_ff = $&idle"
.endc
.end
