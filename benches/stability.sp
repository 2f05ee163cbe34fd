naicap charge amplifier loop stability
* The charge amplifier of naicap_ca is rebuilt here with the probes between the
* OTA outputs and the rest of the loop; the low-pass and the chopper load it.
* The common-mode loop is opened inside the OTA, between the CMFB diode
* (cmy_diode) and the MPCP and MPCN gates (CMY), across the 14 ohm link there.

vdd vdd 0 {vdd}
ibias vdd ibias 1u
vvcm vcm0 0 dc {vcm} ac 0
rvcm vcm0 vcm 1k
vcar car0 0 {vcm}
rcar car0 car 1k
vcarb carb0 0 {vcm}
rcarb carb0 carb 1k
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
vrst rst 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vlow low 0 0

* sensor and parasitic capacitance
c1 car inp 1p
c2 car inn 1p
cp1 inp 0 1p
cp2 inn 0 1p

* charge amplifier with probes at the OTA outputs
xbias ibias ib_ota ib_dcfbp ib_dcfbn ib_lpf vdd 0 naicap_bias
xota vdd 0 inp inn ap an vcm ib_ota naicap_ota
vip ap outp dc 0 ac 0
iip 0 outp dc 0 ac 0
vin an outn dc 0 ac 0
iin 0 outn dc 0 ac 0
xcf inp inn outp outn vcm g4 g3 g2 g1 g0 vdd 0 naicap_cfarray
xfbp inp outn rst ib_dcfbp vdd 0 naicap_dcfb
xfbn inn outp rst ib_dcfbn vdd 0 naicap_dcfb
xinj inp inn carb vcm low low low low low vdd 0 naicap_inject
cwinp inp 0 10f
cwinn inn 0 10f
cwoutp outp 0 25f
cwoutn outn 0 25f

* common-mode loop probes at the CMFB control node
vcmy xota.cmy_diode xota.cmy dc 0 ac 0
icmy 0 xota.cmy dc 0 ac 0

* chopper and low-pass as the load
xdem outp outn dmp dmn phi1 phi2 vdd 0 naicap_demod
xlpf dmp dmn lop lon ib_lpf vdd 0 naicap_lpf
cwdmp dmp 0 10f
cwdmn dmn 0 10f
cl1 lop 0 2p
cl2 lon 0 2p

* start near the working point, away from the latched one
.nodeset v(inp)=0.75 v(inn)=0.75 v(outp)=0.75 v(outn)=0.75 v(ap)=0.75 v(an)=0.75

.control
* Each ac analysis solves its own operating point, and with the reset open
* the summing nodes also have a latched solution. keepopinfo keeps the point
* that each analysis used, and a loop margin from any other point is failed.
option reltol=1e-2 keepopinfo
alter vrst dc=0
let vs = @vdd[dc]
set vsup = "$&vs"
set wrong = 0
repeat 2
  * differential loop: voltage injection, then current injection
  alter vip acmag=1
  alter vin acmag=1
  alter @vin[acphase]=180
  alter iip acmag=0
  alter iin acmag=0
  ac dec 20 1k 1g
  let tvd = -(v(ap) - v(an)) / (v(outp) - v(outn))
  set vplot = $curplot
  setplot previous
  let opin = ((v(inp) + v(inn)) / 2 - v(vcm)) * 1e3
  let opout = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  echo "op_in_cm_mv = $&opin"
  echo "op_out_cm_mv = $&opout"
  if abs(opin) > 50 | abs(opout) > 50
    set wrong = 1
  end
  setplot $vplot
  alter vip acmag=0
  alter vin acmag=0
  alter iip acmag=1
  alter iin acmag=1
  alter @iin[acphase]=180
  ac dec 20 1k 1g
  let idm = (i(vip) - i(vin)) / 2
  let tid = -idm / (1 + idm)
  set iplot = $curplot
  setplot previous
  let opin = ((v(inp) + v(inn)) / 2 - v(vcm)) * 1e3
  let opout = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  echo "op_in_cm_mv = $&opin"
  echo "op_out_cm_mv = $&opout"
  if abs(opin) > 50 | abs(opout) > 50
    set wrong = 1
  end
  setplot $iplot
  let td = ({$vplot}.tvd * tid - 1) / ({$vplot}.tvd + tid + 2)
  let tddb = db(td)
  let tdph = cph(td) * 180 / pi
  let fud = 0
  let phd = 0
  meas ac fud when tddb=0 fall=1
  meas ac phd find tdph at=$&fud
  meas ac phd100 find tdph at=100k
  let pmd = 180 + phd - 360 * ceil(phd / 360)

  * a loop with no unity-gain crossing regulates nothing
  if fud = 0
    let pmd = -180
  end
  let a0d = tddb[0]
  let fum = fud / 1e6

  * a loop whose sign is inverted leads instead of lagging at 100 kHz
  if phd100 - 360 * floor((phd100 + 180) / 360) > 0
    let pmd = -180
  end

  * a margin taken at another operating point says nothing
  if $wrong > 0
    echo "stability: an ac analysis started from a point off the working one"
    let pmd = -180
  end
  echo "pm_diff_deg = $&pmd"
  echo "loop_gain_db = $&a0d"
  echo "unity_gain_mhz = $&fum"

  * common-mode loop: voltage injection, then current injection
  * A probe across the link drives the MPCP and MPCN gates, and VCM and the
  * carrier stay quiet, because VCM also feeds the folding bias replica and
  * couples to the outputs through the drawn array.
  alter iip acmag=0
  alter iin acmag=0
  alter vcmy acmag=1
  ac dec 20 1k 1g
  let tvc = -v(xota.cmy_diode) / v(xota.cmy)
  set cvplot = $curplot
  setplot previous
  let opin = ((v(inp) + v(inn)) / 2 - v(vcm)) * 1e3
  let opout = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  echo "op_in_cm_mv = $&opin"
  echo "op_out_cm_mv = $&opout"
  if abs(opin) > 50 | abs(opout) > 50
    set wrong = 1
  end
  setplot $cvplot
  alter vcmy acmag=0
  alter icmy acmag=1
  ac dec 20 1k 1g
  let tic = -i(vcmy) / (1 + i(vcmy))
  set ciplot = $curplot
  setplot previous
  let opin = ((v(inp) + v(inn)) / 2 - v(vcm)) * 1e3
  let opout = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  echo "op_in_cm_mv = $&opin"
  echo "op_out_cm_mv = $&opout"
  if abs(opin) > 50 | abs(opout) > 50
    set wrong = 1
  end
  setplot $ciplot
  alter icmy acmag=0
  let tc = ({$cvplot}.tvc * tic - 1) / ({$cvplot}.tvc + tic + 2)
  let tcdb = db(tc)
  let tcph = cph(tc) * 180 / pi
  let fuc = 0
  let phc = 0
  meas ac fuc when tcdb=0 fall=1
  meas ac phc find tcph at=$&fuc
  meas ac phc100 find tcph at=100k
  let pmc = 180 + phc - 360 * ceil(phc / 360)
  if fuc = 0
    let pmc = -180
  end
  let a0c = tcdb[0]
  let fumc = fuc / 1e6
  if phc100 - 360 * floor((phc100 + 180) / 360) > 0
    let pmc = -180
  end
  if $wrong > 0
    echo "stability: an ac analysis started from a point off the working one"
    let pmc = -180
  end
  echo "loop_gain_cm_db = $&a0c"
  echo "unity_gain_cm_mhz = $&fumc"
  echo "pm_cm_deg = $&pmc"

  * again at the largest feedback capacitor
  alter vg4 dc=$vsup
end
.endc
.end
