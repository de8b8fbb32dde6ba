* ramp: vco_bias cold start from a supply ramp with EN high
* Figures: iref_ramp_ua, IREF 1 us after VDD reaches its corner value in
* tramp, and vdd_minus_vb_v, vmid_v, vg_v and vref_v at the same time; iref_run_ua, IREF of the same instance with its start-up injector
* disconnected, held in its running state by nodeset; iref_ratio, their ratio.
* Both copies carry a 1 uA sink on the beta multiplier's reference node NB:
* without it the copy with no start-up starts by itself from leakage and ramp
* coupling (studies/bias_selfstart), and the bench could not tell.
.include $ROOT/build/bench/sizes.sp
.param tramp = 10n
.param ileak = 1u
.csparam tramp_cs = {tramp}

Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xb vdd 0 vdd iref iref2 vb vmid vg vref vco_bias
Ileak xb.nb 0 dc {ileak}

* IREF and IREF2 into diode-connected units of the tail mirror's input
Vm iref iin 0
Xl iin iin sin 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf} m=1
Xr sin 0 0 rppd w={mirror_rw} l={mirror_rl}
Vm2 iref2 iin2 0
Xl2 iin2 iin2 sin2 0 sg13_lv_nmos w={mirror_w} l={mirror_l} ng={mirror_nf} m=1
Xr2 sin2 0 0 rppd w={mirror_rw} l={mirror_rl}

* the injector's gate to VSS, closed only for the operating point
Soff xb.xsu.sn 0 off 0 swoff
Voff off 0 dc 0
.model swoff sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The running state, for the operating point without injector: the
* transient's last voltages where the transient ran (IREF over 2 uA), else a
* guess near the sizing's point.  At cold_highr the guess found a second
* operating point at 1.3 uA, which the 1 uA sink and M2's DIBL make.
.param pg_set = {vdd - 0.65} nb_set = 0.37 nr_set = 0.06
.nodeset v(xb.pg)={pg_set} v(xb.nb)={nb_set} v(xb.nr)={nr_set}

.control
* kept in the constant plot, which outlives the transient's
let keep = vector(2)

* 2000 steps over the record, whatever tramp is
let tstop = tramp_cs + 1u
let tmax = tstop / 2000
let tmeas = tstop - tmax
tran $&tmax $&tstop 0 $&tmax
meas tran iref_ramp find i(vm) at=$&tmeas
meas tran vb_v find v(vb) at=$&tmeas
meas tran vmid_v find v(vmid) at=$&tmeas
meas tran vg_v find v(vg) at=$&tmeas
meas tran vref_v find v(vref) at=$&tmeas
let keep[0] = iref_ramp
let keep[1] = vb_v
let last = length(v(xb.pg)) - 1
let pg_end = v(xb.pg)[last]
let nb_end = v(xb.nb)[last]
let nr_end = v(xb.nr)[last]

* the same instance and mismatch sample, the injector held off
if keep[0] > 2e-6
  alterparam pg_set = $&pg_end
  alterparam nb_set = $&nb_end
  alterparam nr_set = $&nr_end
end
reset
alter voff dc = 1
op
let iref_ramp_ua = keep[0] * 1e6
let iref_run_ua = i(vm) * 1e6
let iref_ratio = keep[0] / i(vm)
let vdd_minus_vb_v = v(vdd) - keep[1]
print iref_ramp_ua iref_run_ua iref_ratio vdd_minus_vb_v
.endc
