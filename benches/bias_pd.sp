* bias_pd: vco_bias in power-down, EN low, its supply current
* Figure: bias_idd_ua, the current drawn from VDD with EN at 0 V.  The 1 uA
* sink on NB of the ramp bench is here too; EN low holds NB at VSS, so the
* sink returns through VSS and never through VDD.
.include $ROOT/build/bench/sizes.sp
.param ileak = 1u

Vdd vdd 0 dc {vdd}
Ven en 0 dc 0
Xb vdd 0 en iref iref2 vb vmid vg vref vco_bias
Ileak xb.nb 0 dc {ileak}

* IREF and IREF2 into diode-connected units of the tail mirror's input
Xl iref iref sin 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf} m=1
Xr sin 0 0 rppd w={mirror_rw} l={mirror_rl}
Xl2 iref2 iref2 sin2 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf} m=1
Xr2 sin2 0 0 rppd w={mirror_rw} l={mirror_rl}

.control
op
let bias_idd_ua = -i(vdd) * 1e6
let vmid_pd_v = v(vmid)
let vg_pd_v = v(vg)
let vref_pd_v = v(vref)
let vb_pd_v = v(vb)
print bias_idd_ua vmid_pd_v vg_pd_v vref_pd_v vb_pd_v
.endc
