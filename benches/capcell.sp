* capcell: the bank unit alone, driven differentially between P and N
* Figures, with B high (on) and B low (off):
*   f_ghz               the frequency of both AC points
*   c_on_ff, c_off_ff   Im(Y)/w of the differential admittance Y = I(P)/(V(P) - V(N))
*   q_on, q_off         Im(Y)/Re(Y)
*   sp_on_mv, sn_on_mv  DC of the switch's source and drain with B high (0 V through the rppd)
*   sp_off_v, sn_off_v  the same with B low, against vmid_v, the VMID that the bench applies
* The post-processor (plutile.post.capcell) compares them with the sizing's figures.
.include $ROOT/build/bench/sizes.sp
.param bon = 1
Xdut p n b vmid vdd 0 capcell
Vdd vdd 0 dc {vdd}
Vmid vmid 0 dc {vmid_over_vdd * vdd}
Vb b 0 dc {bon * vdd}
* the tank nodes sit at VDD in DC, as the spiral's centre tap holds them, driven in antiphase
Vp p 0 dc {vdd} ac 0.5
Vn n 0 dc {vdd} ac 0.5 180
.control
setplot const
let f_hz = 4.75e9
let f_ghz = f_hz / 1e9
print f_ghz

* on: B at VDD
op
let sp_on_mv = 1e3 * v(xdut.sp)
let sn_on_mv = 1e3 * v(xdut.sn)
print sp_on_mv sn_on_mv
ac lin 1 $&f_hz $&f_hz
let y = -i(vp) / (v(p) - v(n))
let c_on_ff = 1e15 * imag(y) / (2 * pi * const.f_hz)
let q_on = imag(y) / real(y)
print c_on_ff q_on

* off: B at 0 V
alterparam bon = 0
reset
op
let sp_off_v = v(xdut.sp)
let sn_off_v = v(xdut.sn)
let vmid_v = v(vmid)
print sp_off_v sn_off_v vmid_v
ac lin 1 $&f_hz $&f_hz
let y = -i(vp) / (v(p) - v(n))
let c_off_ff = 1e15 * imag(y) / (2 * pi * const.f_hz)
let q_off = imag(y) / real(y)
print c_off_ff q_off
.endc
.end
