bias mirrors
.param vpin=0.3

* hold every output pin at one level
vdd1 vdd1 0 {vdd}
ibias1 vdd1 ibias1 1u
vota1 ota1 0 {vpin}
vlpf1 lpf1 0 {vpin}
vdcp1 dcp1 0 {vpin}
vdcn1 dcn1 0 {vpin}
x1 ibias1 ota1 dcp1 dcn1 lpf1 vdd1 0 naicap_bias

* load a second copy with diodes for the OTA and LPF and with the dc feedback cells
vdd2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 1u
vota2 ota2 ota2d 0
vlpf2 lpf2 lpf2d 0
vdcp2 dcp2 dcp2d 0
vdcn2 dcn2 dcn2d 0
x2 ibias2 ota2 dcp2 dcn2 lpf2 vdd2 0 naicap_bias
xota ota2d ota2d 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xlpf lpf2d lpf2d 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
vdd3 vdd3 0 {vdd}
vfb fb 0 {vcm}
vrst rst 0 0
xfbp fb fb rst dcp2d vdd3 0 naicap_dcfb
xfbn fb fb rst dcn2d vdd3 0 naicap_dcfb

.control
* measure the outputs with every pin at 0.3 V and at 0.65 V
foreach level 0.3 0.65
  alterparam vpin = $level
  reset
  op
  let iota = i(vota1) * 1e6
  let ilpf = i(vlpf1) * 1e6
  let idcp = i(vdcp1) * 1e9
  let idcn = i(vdcn1) * 1e9
  set tag = "lo"
  if $level > 0.5
    set tag = "hi"
  end
  echo "ib_ota_{$tag}_ua = $&iota"
  echo "ib_lpf_{$tag}_ua = $&ilpf"
  echo "ib_dcfbp_{$tag}_na = $&idcp"
  echo "ib_dcfbn_{$tag}_na = $&idcn"
end

* take the loaded currents and the supply current, IBIAS included, from a transient
tran 0.1u 20u
meas tran iota avg i(vota2) from=10u to=20u
meas tran idcp avg i(vdcp2) from=10u to=20u
meas tran pdcp avg v(dcp2) from=10u to=20u
meas tran pota avg v(ota2) from=10u to=20u
meas tran idd avg i(vdd2) from=10u to=20u
let iota_ua = iota * 1e6
let idcp_na = idcp * 1e9
let itotal = -idd * 1e6
echo "ib_ota_load_ua = $&iota_ua"
echo "ib_dcfbp_load_na = $&idcp_na"
echo "pin_dcfb_v = $&pdcp"
echo "pin_ota_v = $&pota"
echo "supply_ua = $&itotal"
.endc
.end
