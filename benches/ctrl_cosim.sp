naicap_ctrl routed netlist through d_cosim, one frame written and read back
.include benches/drive_ctrl.spice
.include build/flow/naicap_ctrl.spice

vdd vdd 0 {vdd}

* PHI1 as the bench fixture makes it
vphi1 phi10 0 pulse(0 {vdd} 1u 10n 10n 3.93u 10u)
rphi1 phi10 phi1 1k

* RSTN low until 2 us, then the write GAIN = 5, OSIGN = 1, OFS = 9 at
* 10 MHz, copied at 51 us; RST falls at 91 us, and the read at 95 us
.param tread=95u
.csparam tread = {tread}
xd vdd phi1 g4 g3 g2 g1 g0 osn on3 on2 on1 on0 rst naicap_drive
+ g4=0 g3=0 g2=1 g1=0 g0=1 os=1 o3=1 o2=0 o1=0 o0=1 trstn=2u tframe=3u tread={tread}
.save v(vdd) v(phi1) v(g4) v(g3) v(g2) v(g1) v(g0) v(osn) v(on3) v(on2) v(on1) v(on0)
+ v(rst) v(xd.xctrl.unknown) v(xd.sdo) v(xd.sclk) v(xd.csn)

.control
tran 10n 140u
let supply = v(vdd)[0]
let failures = 0

* outputs at reset: RST high, codes at mid frame, nothing unknown
* A failed meas keeps the old value, so each starts at a failing one.
let rst_reset = supply / 2
let g3_reset = supply / 2
let on0_reset = supply / 2
let unknown_v = supply
let rst_end = supply
meas tran rst_reset find v(rst) at=1.5u
meas tran g3_reset find v(g3) at=1.5u
meas tran on0_reset find v(on0) at=1.5u
if rst_reset < 0.9 * supply | g3_reset < 0.9 * supply | on0_reset > 0.1 * supply
  echo "FAIL outputs at reset: RST $&rst_reset V, GAIN[3] $&g3_reset V, OFS[0] $&on0_reset V"
  let failures = failures + 1
end
meas tran unknown_v max v(xd.xctrl.unknown) from=5n to=140u
if unknown_v > 0.5 * supply
  echo "FAIL an output of naicap_ctrl is unknown"
  let failures = failures + 1
end

* codes at 140 us against the frame
let expected = vector(10)
let expected[0] = 0
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 1
let expected[6] = 1
let expected[7] = 0
let expected[8] = 0
let expected[9] = 1
let levels = vector(10)
let levels[0] = v(g4)[length(time) - 1]
let levels[1] = v(g3)[length(time) - 1]
let levels[2] = v(g2)[length(time) - 1]
let levels[3] = v(g1)[length(time) - 1]
let levels[4] = v(g0)[length(time) - 1]
let levels[5] = v(osn)[length(time) - 1]
let levels[6] = v(on3)[length(time) - 1]
let levels[7] = v(on2)[length(time) - 1]
let levels[8] = v(on1)[length(time) - 1]
let levels[9] = v(on0)[length(time) - 1]
let code_errors = 0
let i = 0
while i < 10
  let level = levels[i]
  let bit = expected[i]
  if (bit = 1 & level < 0.9 * supply) | (bit = 0 & level > 0.1 * supply)
    echo "FAIL bit $&i of the frame reads $&level V"
    let code_errors = code_errors + 1
  end
  let i = i + 1
end
let failures = failures + code_errors

* copy of the frame and RST four PHI1 periods after it
let half = supply / 2
let copy_t = -1
let rst_fall_t = -1
meas tran copy_t when v(g3)=$&half fall=1
meas tran rst_fall_t when v(rst)=$&half fall=1
if copy_t < 0 | rst_fall_t < 0
  echo "FAIL no copy of the frame or no fall of RST"
  let failures = failures + 1
end
let copy_us = copy_t * 1e6
let rst_fall_us = rst_fall_t * 1e6
let rst_periods = (rst_fall_t - copy_t) / 10u
if abs(rst_periods - 4) > 0.1
  echo "FAIL RST falls $&rst_periods PHI1 periods after the copy"
  let failures = failures + 1
end

* the read restarts no RST
meas tran rst_end max v(rst) from=92u to=140u
if rst_end > 0.1 * supply
  echo "FAIL RST at $&rst_end V between 92 and 140 us, around the read"
  let failures = failures + 1
end

* SDO low around the read, and the codes in use and the refusal flag
* ahead of SCLK rising edges 2 to 12 of the read
let sdo_before = supply
let sdo_after = supply
let before_end = tread - 0.2u
let after_start = tread + 1.5u
meas tran sdo_before max v(xd.sdo) from=5u to=$&before_end
meas tran sdo_after max v(xd.sdo) from=$&after_start to=140u
if sdo_before > 0.1 * supply | sdo_after > 0.1 * supply
  echo "FAIL SDO up to $&sdo_before V before the read and $&sdo_after V after it"
  let failures = failures + 1
end
let read_errors = 0
let i = 0
while i < 11
  let bit = 0
  if i < 10
    let bit = expected[i]
  end
  let t_sample = tread + 50n + (i + 1) * 100n
  let level = supply / 2
  meas tran level find v(xd.sdo) at=$&t_sample
  if (bit = 1 & level < 0.9 * supply) | (bit = 0 & level > 0.1 * supply)
    echo "FAIL bit $&i of the read gives $&level V"
    let read_errors = read_errors + 1
  end
  let i = i + 1
end
let failures = failures + read_errors

echo "ctrl_failures = $&failures"
echo "ctrl_code_errors = $&code_errors"
echo "ctrl_read_errors = $&read_errors"
echo "ctrl_copy_us = $&copy_us"
echo "ctrl_rst_fall_us = $&rst_fall_us"
echo "ctrl_rst_periods = $&rst_periods"
echo "ctrl_unknown_v = $&unknown_v"
rusage time
.endc
.end
