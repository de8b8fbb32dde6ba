* varactor: C-V of the inversion-mode varactor and of the pair's halves at 4.75 GHz
* The gate at the sizing's bias vg_tank with 1 V AC, the n-well at VDD, source and
* drain swept over Vtune 0 to 1.2 V in 10 mV steps; C = Im(Y)/omega at the gate.
* The pair is measured one half at a time, the other gate at the same DC and at
* AC ground.  The table (vtune_v c_varactor_ff c_pair_g1_ff c_pair_g2_ff) is read
* by the post-processor, plutile.checks.varactor_cv.
* Figures: c0_ff, c12_ff (C at Vtune 0 and 1.2 V), cmax_over_cmin.
.include $ROOT/build/bench/sizes.sp
Xv g sd w varactor
Vg g 0 dc {vg_tank} ac 1
Xp1 a1 b1 sd w varactor_pair
Va1 a1 0 dc {vg_tank} ac 1
Vb1 b1 0 dc {vg_tank}
Xp2 a2 b2 sd w varactor_pair
Va2 a2 0 dc {vg_tank}
Vb2 b2 0 dc {vg_tank} ac 1
Vsd sd 0 dc 0
Vw w 0 dc {vdd}
.control
set num_threads=1
set numdgt=12
set width=200
set height=1000
let n = 121
let vtune_v = vector(n) * 0.01
let c_varactor_ff = vector(n)
let c_pair_g1_ff = vector(n)
let c_pair_g2_ff = vector(n)
let omega = 2 * pi * 4.75e9
let k = 0
while k < n
  let vk = vtune_v[k]
  alter vsd dc = $&vk
  ac lin 1 4.75e9 4.75e9
  * the current into a gate is minus its source's branch current
  let c_varactor_ff[k] = 1e15 * imag(-i(vg)) / omega
  let c_pair_g1_ff[k] = 1e15 * imag(-i(va1)) / omega
  let c_pair_g2_ff[k] = 1e15 * imag(-i(vb2)) / omega
  destroy
  setplot const
  let k = k + 1
end
print vtune_v c_varactor_ff c_pair_g1_ff c_pair_g2_ff
let c0_ff = c_varactor_ff[0]
let c12_ff = c_varactor_ff[n - 1]
let cmax_over_cmin = vecmax(c_varactor_ff) / vecmin(c_varactor_ff)
print c0_ff c12_ff cmax_over_cmin
.endc
.end
