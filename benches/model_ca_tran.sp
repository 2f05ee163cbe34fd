naicap charge amplifier square-wave gain for the model
.include spice/naicap_ca.spice
.option method=gear reltol=1e-3 chgtol=1e-12
* chgtol 1e-12 with steps of at most 100 ns reads the windows within 0.01 %
* of 20 ns steps at the default chgtol, in under half the CPU.

* supply, bias block and reference as in the channel
vdd vdd 0 {vdd}
ibias vdd ibias 1u
cibias ibias 0 1p
xbias ibias ib_ota ib_dcfbp ib_dcfbn ib_lpf vdd 0 naicap_bias
vlpf ib_lpf 0 0.4
vvcm vcm0 0 {vcm}
rvcm vcm0 vcm 1k

* carrier and its inverse through 1 kohm, 10 ns edges, 100 kHz
vcar car0 0 pulse({vcm-vcar/2} {vcm+vcar/2} 0 10n 10n 4.99u 10u)
rcar car0 car 1k
vcarb carb0 0 pulse({vcm+vcar/2} {vcm-vcar/2} 0 10n 10n 4.99u 10u)
rcarb carb0 carb 1k

* sensor at +25 fF, then -25 fF, with 1 pF parasitics
c1 car inp 1.0125p
c2 car inn 0.9875p
cp1 inp 0 1p
cp2 inn 0 1p

* gain code from five sources, mid code first, offset off, reset released
* at 10 us
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vrst rst0 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rrst rst0 rst 1k
xca inp inn cap can carb vcm ib_ota ib_dcfbp ib_dcfbn
+ g4 g3 g2 g1 g0 0 0 0 0 0 rst vdd 0 naicap_ca

* chopper and low-pass inputs with their wiring
clp cap 0 0.3p
cln can 0 0.3p
.save v(cap) v(can) v(inp) v(inn) v(vcm)
.csparam vsup = {vdd}

.control
* Read the windows that the chopper passes, high, low and high again, so
* that the output's recentring after the reset cancels to first order.
* Both signs are run, so that the difference is the gain alone and the sum
* the amplifier's own offset. The gain codes 0 and 31 give the fixed part
* of the feedback as the whole amplifier sees it, wiring and the dc
* feedback's own capacitance included, which the array bench leaves out.
foreach code 15 0 31
  if $code = 0
    alter vg3 dc = 0
    alter vg2 dc = 0
    alter vg1 dc = 0
    alter vg0 dc = 0
  end
  if $code = 31
    alter vg4 dc = $&vsup
    alter vg3 dc = $&vsup
    alter vg2 dc = $&vsup
    alter vg1 dc = $&vsup
    alter vg0 dc = $&vsup
  end
  set sign = 1
  foreach level 1.0125p 0.9875p
    alter c1 = $level
    if $sign = 1
      alter c2 = 0.9875p
    else
      alter c2 = 1.0125p
    end
    tran 20n 41u 0 100n
    let vd = v(cap) - v(can)
    meas tran high1 avg vd from=21u to=24.95u
    meas tran low avg vd from=26u to=29.95u
    meas tran high2 avg vd from=31u to=34.95u
    meas tran incm avg v(inp) from=30u to=40u
    meas tran vcmref avg v(vcm) from=30u to=40u
    let amplitude = ((high1 + high2) / 2 - low) / 2
    let summing = (incm - vcmref) * 1e3
    if $sign = 1
      set positive = $&amplitude
    else
      set negative = $&amplitude
    end
    echo "summing_mv = $&summing"
    set sign = 0
  end
  let window = ($positive - $negative) / 2
  let offset = ($positive + $negative) / 2
  if $code = 15
    echo "ca_window_v = $&window"
    echo "ca_offset_v = $&offset"
  end
  if $code = 0
    echo "ca_window_g0_v = $&window"
  end
  if $code = 31
    echo "ca_window_g31_v = $&window"
  end
end
echo "ca_imbalance_ff = 25"
.endc
.end
