naicap supply current in operation
.include spice/naicap_ca.spice
.include spice/naicap.spice
.include benches/naicap_tb.spice
.include benches/drive_ctrl.spice
.include build/flow/naicap_ctrl.spice
.option method=gear reltol=1e-3

* the bias current comes from the same supply inside the fixture; RSTN
* released at 2 us, so that naicap_ctrl releases RST near 60 us
vdd vdd 0 {vdd}
x1 vdd outp outn car inp inn naicap_tb dc=25 tframe=1
.save i(vdd) v(vdd) v(outp) v(outn) v(inp) v(inn) v(x1.xdut.cap) v(x1.xdut.can) v(x1.vcm) v(x1.rst)

.control
* Keep the plain benches' time-step control: ngspice cuts trtol from 7 to 1
* for the whole circuit once it holds XSPICE devices, which nearly tripled
* the CPU time of the channel run and moved its sensitivity by 0.05 %.
set xtrtol=7
tran 20n 120u
meas tran iavg avg i(vdd) from=80u to=120u
meas tran vavg avg v(vdd) from=80u to=120u
let idd = -iavg * 1e6
let pwr = idd * vavg

* a current drawn in another state than the working one says nothing: the
* output common mode within the datasheet's range, the OTA outputs within
* their linear range
let cmo = (v(outp) + v(outn)) / 2
let sum = (v(inp) + v(inn)) / 2 - v(x1.vcm)
meas tran cmoend avg cmo from=110u to=120u
meas tran sumend avg sum from=110u to=120u
meas tran otahi max v(x1.xdut.cap) from=70u to=120u
meas tran otahi2 max v(x1.xdut.can) from=70u to=120u
meas tran otalo min v(x1.xdut.cap) from=70u to=120u
meas tran otalo2 min v(x1.xdut.can) from=70u to=120u
meas tran rstend max v(x1.rst) from=70u to=120u
let summing = sumend * 1e3
if rstend > vavg / 2
  echo "supply: RST still high in the measured window"
  let idd = 1e3
  let pwr = 1e3
end
if cmoend < 0.36 | cmoend > 0.48 | abs(summing) > 50
  echo "supply: channel off its working point (output level $&cmoend V, summing nodes $&summing mV from VCM)"
  let idd = 1e3
  let pwr = 1e3
end
if otalo < 0.63 | otalo2 < 0.63 | otahi > 0.87 | otahi2 > 0.87
  echo "supply: an OTA output leaves its linear range of 0.63 to 0.87 V"
  let idd = 1e3
  let pwr = 1e3
end
echo "idd_ua = $&idd"
echo "power_uw = $&pwr"
.endc
.end
