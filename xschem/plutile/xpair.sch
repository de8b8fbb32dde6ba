v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xpair: half 1 (M1) and half 2 (M2) in ABBA order in one row; the dummies at both row ends share D1's end stripes, gate and outer side on S, body on VSS} -300 -300 0 0 0.3 0.3 {}
T {sizes: plutile/cells.py, read through the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -300 -270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D1}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=D2}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=G1}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=G2}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=S}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l="tcleval($::plutile(xpair,l))" w="tcleval($::plutile(xpair,w))" ng="tcleval($::plutile(xpair,ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=D1}
C {lab_pin.sym} 60 -30 0 1 {name=lM10 sig_type=std_logic lab=D1}
N -20 0 -60 0 {lab=G1}
C {lab_pin.sym} -60 0 0 0 {name=lM11 sig_type=std_logic lab=G1}
N 20 30 60 30 {lab=S}
C {lab_pin.sym} 60 30 0 1 {name=lM12 sig_type=std_logic lab=S}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=lM13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 1 {name=M2 l="tcleval($::plutile(xpair,l))" w="tcleval($::plutile(xpair,w))" ng="tcleval($::plutile(xpair,ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 240 -30 {lab=D2}
C {lab_pin.sym} 240 -30 0 0 {name=lM20 sig_type=std_logic lab=D2}
N 320 0 360 0 {lab=G2}
C {lab_pin.sym} 360 0 0 1 {name=lM21 sig_type=std_logic lab=G2}
N 280 30 240 30 {lab=S}
C {lab_pin.sym} 240 30 0 0 {name=lM22 sig_type=std_logic lab=S}
N 280 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=lM23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MD l="tcleval($::plutile(xpair,l))" w="tcleval($::plutile(xpair,wd1))" ng="tcleval($::plutile(xpair,ngd1))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -30 560 -30 {lab=D1}
C {lab_pin.sym} 560 -30 0 1 {name=lMD0 sig_type=std_logic lab=D1}
N 480 0 440 0 {lab=S}
C {lab_pin.sym} 440 0 0 0 {name=lMD1 sig_type=std_logic lab=S}
N 520 30 560 30 {lab=S}
C {lab_pin.sym} 560 30 0 1 {name=lMD2 sig_type=std_logic lab=S}
N 520 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=lMD3 sig_type=std_logic lab=VSS}
