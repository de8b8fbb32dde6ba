* mirror: the tail mirror fed the amplitude loop's input currents, IOUT held at the tail node
* IOUT is held at vtail = 0.3 V, the least tail-node voltage this mirror is specified for
* (the mirror datasheet, "Operating point"); EN1..EN3 at VDD unless stated.  Figures:
*   err_max_pct   I(IOUT)/I(IIN) against ratio_n, in %, at the full-scale input, all segments on
*   err_min_pct   the same at the least input
*   err_on_pct    at the full-scale input with EN1..EN3 low, against the always-on units
*   err_vds_pct   at the full-scale input with IOUT held at V(IIN): what wiring and switches leave
*   vin_max_mv, vin_min_mv   V(IIN) at the two inputs
*   hand_min_pct  err_min_pct from the drain-voltage difference and a unit's gds, gm, gmb and R,
*                 taken from a lone replica of the input unit at the least input (the mirror datasheet)
*   hand_max_pct  the same for err_max_pct, from the replica at the full-scale input
*   rep_gm_us, rep_gmb_us, rep_gds_us, rep_r_ohm   the replica's values
*   gmi_max, gmr_max, gmi_min, gmr_min   gm/I (1/V) and (gm + gmb) R of a lone diode-connected
*                 unit at the full-scale and the least input: the mismatch estimate's operating point
*   vdsat_max_mv, vr_max_mv   that unit's V_dsat and the drop on its rppd at the full-scale input
.include $ROOT/build/bench/sizes.sp
.param vtail = 0.3
Xdut iin iout 0 en1 en2 en3 mirror
Iin 0 iin DC {mirror_iin_max}
Vout iout 0 DC {vtail}
Ven1 en1 0 DC {vdd}
Ven2 en2 0 DC {vdd}
Ven3 en3 0 DC {vdd}
* replicas of one unit, diode-connected at the least and at the full-scale input
Xrep rg rg rs 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf}
Xrr rs 0 0 rppd w={mirror_rw} l={mirror_rl} b=0
Irep 0 rg DC {mirror_iin_min}
Xrepf fg fg fs 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf}
Xrrf fs 0 0 rppd w={mirror_rw} l={mirror_rl} b=0
Irepf 0 fg DC {mirror_iin_max}
.csparam iin_max = {mirror_iin_max}
.csparam iin_min = {mirror_iin_min}
.csparam n_all = {mirror_n}
.csparam n_on = {mirror_n_on}
.csparam v_tail = {vtail}
.csparam v_en = {vdd}
.control
op
let err_max_pct = 100 * (-i(vout) / iin_max / n_all - 1)
let vin_max = v(iin)
let vin_max_mv = 1e3 * vin_max
print err_max_pct vin_max_mv

* the mismatch estimate's operating point at both inputs
let gmi_max = @n.xrepf.nsg13_lv_nmos[gm] / iin_max
let gmr_max = (@n.xrepf.nsg13_lv_nmos[gm] + @n.xrepf.nsg13_lv_nmos[gmb]) * v(fs) / iin_max
let gmi_min = @n.xrep.nsg13_lv_nmos[gm] / iin_min
let gmr_min = (@n.xrep.nsg13_lv_nmos[gm] + @n.xrep.nsg13_lv_nmos[gmb]) * v(rs) / iin_min
let vdsat_max_mv = 1e3 * @n.xrepf.nsg13_lv_nmos[vdss]
let vr_max_mv = 1e3 * v(fs)
let hand_max_pct = -100 * (vin_max - v_tail) * @n.xrepf.nsg13_lv_nmos[gds] / (1 + gmr_max) / iin_max
print gmi_max gmr_max gmi_min gmr_min vdsat_max_mv vr_max_mv hand_max_pct

* IOUT at V(IIN): the drain-voltage difference gone
alter vout dc = $&vin_max
op
let err_vds_pct = 100 * (-i(vout) / iin_max / n_all - 1)
print err_vds_pct

* the always-on segment alone
alter vout dc = $&v_tail
alter ven1 dc = 0
alter ven2 dc = 0
alter ven3 dc = 0
op
let err_on_pct = 100 * (-i(vout) / iin_max / n_on - 1)
print err_on_pct

* the least input, all segments on
alter ven1 dc = $&v_en
alter ven2 dc = $&v_en
alter ven3 dc = $&v_en
alter iin dc = $&iin_min
op
let err_min_pct = 100 * (-i(vout) / iin_min / n_all - 1)
let vin_min_mv = 1e3 * v(iin)

* hand estimate: the outputs' drains sit (V(IIN) - v_tail) lower; degeneration divides gds
let gm = @n.xrep.nsg13_lv_nmos[gm]
let gmb = @n.xrep.nsg13_lv_nmos[gmb]
let gds = @n.xrep.nsg13_lv_nmos[gds]
let r = v(rs) / iin_min
let hand_min_pct = -100 * (v(iin) - v_tail) * gds / (1 + (gm + gmb) * r) / iin_min
let rep_gm_us = 1e6 * gm
let rep_gmb_us = 1e6 * gmb
let rep_gds_us = 1e6 * gds
let rep_r_ohm = r
print err_min_pct vin_min_mv hand_min_pct rep_gm_us rep_gmb_us rep_gds_us rep_r_ohm
.endc
.end
