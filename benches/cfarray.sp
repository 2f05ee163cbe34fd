feedback capacitor array
.param g4=0 g3=0 g2=0 g1=0 g0=0 vout=0.75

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

.control
* measure each side at every code from its current at 100 kHz
set stepmin = 1e3
set stepmax = 0
set mismatch = 0
set minp = 1e3
set maxp = 0
set minn = 1e3
set maxn = 0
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
  if $code = 0
    echo "cf_min_ff = $&cp"
    echo "cf_min_ff = $&cn"
    set firstp = $&cp
    set firstn = $&cn
  end
  if $code = 15
    echo "cf_mid_ff = $&cp"
    echo "cf_mid_ff = $&cn"
  end
  if $code = 31
    echo "cf_max_ff = $&cp"
    echo "cf_max_ff = $&cn"
  end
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
    if sp < $minp
      set minp = $&sp
    end
    if sp > $maxp
      set maxp = $&sp
    end
    if sn < $minn
      set minn = $&sn
    end
    if sn > $maxn
      set maxn = $&sn
    end
  end
  set prevp = $&cp
  set prevn = $&cn
end
echo "step_min_ff = $stepmin"
echo "step_max_ff = $stepmax"
echo "side_mismatch_ff = $mismatch"

* mean step, and the worst step error in steps, per side
let meanp = (cp - $firstp) / 31
let meann = (cn - $firstn) / 31
echo "step_mean_ff = $&meanp"
echo "step_mean_ff = $&meann"
let dnlp = max($maxp / meanp - 1, 1 - $minp / meanp)
let dnln = max($maxn / meann - 1, 1 - $minn / meann)
echo "step_error_lsb = $&dnlp"
echo "step_error_lsb = $&dnln"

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
.endc
.end
