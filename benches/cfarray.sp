feedback capacitor array
.param g4=0 g3=0 g2=0 g1=0 g0=0 vout=0.75
.param os=0 of=0

* apply supplies and the reference
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* set the gain code
vg4 gain4 0 {g4 * vdd}
vg3 gain3 0 {g3 * vdd}
vg2 gain2 0 {g2 * vdd}
vg1 gain1 0 {g1 * vdd}
vg0 gain0 0 {g0 * vdd}

* hold the summing nodes at VCM and drive the outputs
vinp inp vcm 0
vinn inn vcm 0
voutp outp 0 dc {vout} ac 1
voutn outn 0 dc {vout} ac 1

x1 inp inn outp outn vcm gain4 gain3 gain2 gain1 gain0 vdd 0 naicap_cfarray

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
* measure each side at every code from its current at 100 kHz
set stepmin = 1e3
set stepmax = 0
set mismatch = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b4 = floor(c / 16)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b0 = c - 2 * floor(c / 2)
  alterparam g4 = $&b4
  alterparam g3 = $&b3
  alterparam g2 = $&b2
  alterparam g1 = $&b1
  alterparam g0 = $&b0
  reset
  ac lin 1 100k 100k
  let cp = abs(imag(i(vinp))) / (2 * 3.14159265 * 1e5) * 1e15
  let cn = abs(imag(i(vinn))) / (2 * 3.14159265 * 1e5) * 1e15
  echo "cf_p_g{$code}_ff = $&cp"
  echo "cf_n_g{$code}_ff = $&cn"
  let dpn = abs(cp - cn)
  if dpn > $mismatch
    set mismatch = $&dpn
  end
  if $code > 0
    let sp = cp - $prevp
    let sn = cn - $prevn
    if sp < $stepmin
      set stepmin = $&sp
    end
    if sn < $stepmin
      set stepmin = $&sn
    end
    if sp > $stepmax
      set stepmax = $&sp
    end
    if sn > $stepmax
      set stepmax = $&sn
    end
  end
  set prevp = $&cp
  set prevn = $&cn
end
echo "step_min_ff = $stepmin"
echo "step_max_ff = $stepmax"
echo "side_mismatch_ff = $mismatch"

* estimate the bit 4 output switch resistance from its branch at 10 MHz
set ronmax = 0
foreach level 0.6 0.75 0.9
  alterparam vout = $level
  alterparam g4 = 0
  alterparam g3 = 0
  alterparam g2 = 0
  alterparam g1 = 0
  alterparam g0 = 0
  reset
  ac lin 1 10meg 10meg
  let re = real(i(vinn))
  let im = imag(i(vinn))
  set re0 = $&re
  set im0 = $&im
  alterparam g4 = 1
  reset
  ac lin 1 10meg 10meg
  let dre = real(i(vinn)) - $re0
  let dim = imag(i(vinn)) - $im0
  let ron = abs(dre / (dre * dre + dim * dim)) / 1e3
  if ron > $ronmax
    set ronmax = $&ron
  end
end
echo "ron_kohm = $ronmax"

* measure the common-mode capacitors and offset units from the charge of one carrier edge
alterparam vout = 0.75
alterparam g4 = 0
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
