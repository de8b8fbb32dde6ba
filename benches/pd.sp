* pd: the whole vco in power-down, EN low, its supply current
* Figure: idd_ua, the largest current drawn from VDD with EN at 0 V over codes
* 0 and 7 and Vtune 0 and 1.2 V; signoff runs it at -40 and 85 C.
.include $ROOT/build/bench/sizes.sp

Vdd vdd 0 dc {vdd}
Ven en 0 dc 0
* B[2:0] together, 0 or 1 scaled to the supply: code 0 or 7
Vbx bx 0 dc 0
Eb0 b0 0 bx 0 {vdd}
Eb1 b1 0 bx 0 {vdd}
Eb2 b2 0 bx 0 {vdd}
Vtune vtune 0 dc 0
Xv vdd 0 en b0 b1 b2 vtune outp outn vco
Cloadp outp 0 20f
Cloadn outn 0 20f

.control
let worst = 0
alter vbx dc = 0
alter vtune dc = 0
op
let idd_c0_v0p0_ua = -i(vdd) * 1e6
print idd_c0_v0p0_ua
if idd_c0_v0p0_ua > worst
  let worst = idd_c0_v0p0_ua
end
alter vbx dc = 0
alter vtune dc = 1.2
op
let idd_c0_v1p2_ua = -i(vdd) * 1e6
print idd_c0_v1p2_ua
if idd_c0_v1p2_ua > worst
  let worst = idd_c0_v1p2_ua
end
alter vbx dc = 1
alter vtune dc = 0
op
let idd_c7_v0p0_ua = -i(vdd) * 1e6
print idd_c7_v0p0_ua
if idd_c7_v0p0_ua > worst
  let worst = idd_c7_v0p0_ua
end
alter vbx dc = 1
alter vtune dc = 1.2
op
let idd_c7_v1p2_ua = -i(vdd) * 1e6
print idd_c7_v1p2_ua
if idd_c7_v1p2_ua > worst
  let worst = idd_c7_v1p2_ua
end
let idd_ua = worst
print idd_ua
.endc
