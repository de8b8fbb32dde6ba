* tank: vco_tank alone at 4.75 GHz, its capacitance at every code and Vtune point
* Figures: c_code0_ff .. c_code7_ff (Vtune 0), c_vt0_ff and c_vt12_ff (code 0,
* Vtune 0 and 1.2 V of a sweep in 0.1 V steps), step_max_ff (the largest
* C(code + 1) - C(code)), var_range_ff (the largest less the least C over
* Vtune) and var_to_step; plutile.post.tank reads the eight codes' C.
* C = Im(Y)/w of the differential admittance across OUTP-OUTN; the spiral's
* -1/(w L) is the same at every point, so it drops out of every difference.
.include $ROOT/build/bench/sizes.sp
.param b0 = 0 b1 = 0 b2 = 0 vt = 0
Xt outp outn vdd 0 b0 b1 b2 vtune vmid vg vco_tank
Vdd vdd 0 dc {vdd}
Vmid vmid 0 dc {vmid_over_vdd * vdd}
Vg vg 0 dc {vg_tank}
Vt vtune 0 dc {vt}
Vb0 b0 0 dc {b0 * vdd}
Vb1 b1 0 dc {b1 * vdd}
Vb2 b2 0 dc {b2 * vdd}
* both outputs at VDD in DC, as the centre tap holds them, driven in antiphase
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac 0.5 180
.control
setplot const
let ccode = vector(8)
let cvt = vector(13)
let wt = 2 * pi * 4.75e9

* sweep the code at Vtune 0
foreach code 0 1 2 3 4 5 6 7
  if $code = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
  end
  if $code = 1
    alterparam b0 = 1
  end
  if $code = 2
    alterparam b0 = 0
    alterparam b1 = 1
  end
  if $code = 3
    alterparam b0 = 1
  end
  if $code = 4
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 1
  end
  if $code = 5
    alterparam b0 = 1
  end
  if $code = 6
    alterparam b0 = 0
    alterparam b1 = 1
  end
  if $code = 7
    alterparam b0 = 1
  end
  reset
  ac lin 1 4.75e9 4.75e9
  let yc = imag(-i(vp) / (v(outp) - v(outn))) / const.wt
  let const.ccode[$code] = mean(yc)
end

* sweep Vtune at code 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let vtv = $k * 0.1
  alterparam vt = $&vtv
  reset
  ac lin 1 4.75e9 4.75e9
  let yv = imag(-i(vp) / (v(outp) - v(outn))) / const.wt
  let const.cvt[$k] = mean(yv)
end

setplot const
let steps = ccode[1,7] - ccode[0,6]
let step_max_ff = maximum(steps) * 1e15
let var_range_ff = (maximum(cvt) - minimum(cvt)) * 1e15
let var_to_step = var_range_ff / step_max_ff
let c_code0_ff = ccode[0] * 1e15
let c_code1_ff = ccode[1] * 1e15
let c_code2_ff = ccode[2] * 1e15
let c_code3_ff = ccode[3] * 1e15
let c_code4_ff = ccode[4] * 1e15
let c_code5_ff = ccode[5] * 1e15
let c_code6_ff = ccode[6] * 1e15
let c_code7_ff = ccode[7] * 1e15
let c_vt0_ff = cvt[0] * 1e15
let c_vt12_ff = cvt[12] * 1e15
print step_max_ff var_range_ff var_to_step c_vt0_ff c_vt12_ff
print c_code0_ff c_code1_ff c_code2_ff c_code3_ff c_code4_ff c_code5_ff c_code6_ff c_code7_ff
.endc
.end
