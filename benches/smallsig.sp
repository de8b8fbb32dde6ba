* smallsig: the whole vco held at its wake point, its active conductance against the tank's own
.include $ROOT/build/bench/sizes.sp
.param b0 = 0 b1 = 0 b2 = 0 vt = 0
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Vb0 b0 0 dc {b0 * vdd}
Vb1 b1 0 dc {b1 * vdd}
Vb2 b2 0 dc {b2 * vdd}
Vt vtune 0 dc {vt}

Xv vdd 0 en b0 b1 b2 vtune outp outn vco
Cloadp outp 0 20f
Cloadn outn 0 20f
Iv outn outp dc 0 ac 1

* The tank alone, on the vco's own VMID and VG: ngspice names a subcircuit's
* inner net xv.vmid, so the same name here is the same node.
Xt tp tn vdd 0 b0 b1 b2 vtune xv.vmid xv.vg vco_tank
Cloadtp tp 0 20f
Cloadtn tn 0 20f
It tn tp dc 0 ac 0

.control
set num_threads=1
foreach vtk 0 1
  let vtv = $vtk * 1.2
  alterparam vt = $&vtv
  foreach code 0 1 2 3 4 5 6 7
    let b0v = $code % 2
    let b1v = floor($code / 2) % 2
    let b2v = floor($code / 4)
    alterparam b0 = $&b0v
    alterparam b1 = $&b1v
    alterparam b2 = $&b2v
    reset

    * find the wake point; with no oscillation DET never passes REP, so VC stays at VR
    op
    let hold = v(xv.xc.vc) - v(xv.xc.vr)
    echo hold_c{$code}_v{$vtk}_v = $&hold

    * measure the whole vco at its resonance, then the tank alone there
    alter iv acmag = 1
    alter it acmag = 0
    ac lin 451 3.5e9 8e9
    let yv = 1 / (v(outp) - v(outn))
    let yvim = imag(yv)
    let yvre = real(yv)
    meas ac f0 when yvim = 0
    set f0s = "$&f0"
    meas ac gv find yvre at = $f0s
    set gvs = "$&gv"
    alter iv acmag = 0
    alter it acmag = 1
    ac lin 451 3.5e9 8e9
    let yt = 1 / (v(tp) - v(tn))
    let ytre = real(yt)
    meas ac gt find ytre at = $f0s
    echo f0_c{$code}_v{$vtk}_hz = $f0s
    echo gvco_c{$code}_v{$vtk}_s = $gvs
    echo gtank_c{$code}_v{$vtk}_s = $&gt
  end
end
.endc
.end
