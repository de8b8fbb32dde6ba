v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor_pair: halves M1 (G1) and M2 (G2) in ABBA order in one row, source and drain of both on SD, n-well W; one dummy finger at each row end, gate and outer side on W} -300 -300 0 0 0.3 0.3 {}
T {sizes: design/vco.sizes.json through plutile/cells.py, read through the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -300 -270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=G1}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=G2}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=SD}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=W}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l="tcleval($::plutile(varactor_pair,l))" w="tcleval($::plutile(varactor_pair,w))" ng="tcleval($::plutile(varactor_pair,ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 60 -30 {lab=SD}
C {lab_pin.sym} 60 -30 0 1 {name=lM10 sig_type=std_logic lab=SD}
N 20 30 60 30 {lab=SD}
C {lab_pin.sym} 60 30 0 1 {name=lM11 sig_type=std_logic lab=SD}
N 20 0 60 0 {lab=W}
C {lab_pin.sym} 60 0 0 1 {name=lM12 sig_type=std_logic lab=W}
N -20 0 -60 0 {lab=G1}
C {lab_pin.sym} -60 0 0 0 {name=lM13 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l="tcleval($::plutile(varactor_pair,l))" w="tcleval($::plutile(varactor_pair,w))" ng="tcleval($::plutile(varactor_pair,ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 360 -30 {lab=SD}
C {lab_pin.sym} 360 -30 0 1 {name=lM20 sig_type=std_logic lab=SD}
N 320 30 360 30 {lab=SD}
C {lab_pin.sym} 360 30 0 1 {name=lM21 sig_type=std_logic lab=SD}
N 320 0 360 0 {lab=W}
C {lab_pin.sym} 360 0 0 1 {name=lM22 sig_type=std_logic lab=W}
N 280 0 240 0 {lab=G2}
C {lab_pin.sym} 240 0 0 0 {name=lM23 sig_type=std_logic lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD l="tcleval($::plutile(varactor_pair,l))" w="tcleval($::plutile(varactor_pair,wd))" ng="tcleval($::plutile(varactor_pair,ngd))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 660 -30 {lab=W}
C {lab_pin.sym} 660 -30 0 1 {name=lMD0 sig_type=std_logic lab=W}
N 620 30 660 30 {lab=SD}
C {lab_pin.sym} 660 30 0 1 {name=lMD1 sig_type=std_logic lab=SD}
N 620 0 660 0 {lab=W}
C {lab_pin.sym} 660 0 0 1 {name=lMD2 sig_type=std_logic lab=W}
N 580 0 540 0 {lab=W}
C {lab_pin.sym} 540 0 0 0 {name=lMD3 sig_type=std_logic lab=W}
