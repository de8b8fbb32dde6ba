v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capcell: P - C1 - SP - switch M1 (gate B) - SN - C2 - N; each cap's top plate (c0) on the switch node, its bottom plate (c1, Metal5) on the tank node. R1 and R2 bias SP and SN from X, the output of the inverter MN/MP, which VMID supplies: B high, S/D at 0 V; B low, S/D at VMID} -300 -330 0 0 0.3 0.3 {}
T {sizes: design/vco.sizes.json through plutile/cells.py, read through the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -300 -270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=P}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=N}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=B}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VMID}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w="tcleval($::plutile(capcell,cw))" l="tcleval($::plutile(capcell,cl))" m=1 spiceprefix=X}
N 0 -30 0 -70 {lab=SP}
C {lab_pin.sym} 0 -70 1 0 {name=l1 sig_type=std_logic lab=SP}
N 0 30 0 70 {lab=P}
C {lab_pin.sym} 0 70 3 0 {name=l2 sig_type=std_logic lab=P}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w="tcleval($::plutile(capcell,cw))" l="tcleval($::plutile(capcell,cl))" m=1 spiceprefix=X}
N 200 -30 200 -70 {lab=SN}
C {lab_pin.sym} 200 -70 1 0 {name=l3 sig_type=std_logic lab=SN}
N 200 30 200 70 {lab=N}
C {lab_pin.sym} 200 70 3 0 {name=l4 sig_type=std_logic lab=N}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=M1 l="tcleval($::plutile(capcell,swl))" w="tcleval($::plutile(capcell,sww))" ng="tcleval($::plutile(capcell,swng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -30 510 -30 {lab=SP}
C {lab_pin.sym} 510 -30 0 1 {name=l5 sig_type=std_logic lab=SP}
N 430 0 390 0 {lab=B}
C {lab_pin.sym} 390 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 470 30 510 30 {lab=SN}
C {lab_pin.sym} 510 30 0 1 {name=l7 sig_type=std_logic lab=SN}
N 470 0 510 0 {lab=VSS}
C {lab_pin.sym} 510 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R1 w="tcleval($::plutile(capcell,rw))" l="tcleval($::plutile(capcell,rl))" value="tcleval($::plutile(capcell,rr))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 -30 700 -70 {lab=SP}
C {lab_pin.sym} 700 -70 1 0 {name=l9 sig_type=std_logic lab=SP}
N 700 30 700 70 {lab=X}
C {lab_pin.sym} 700 70 3 0 {name=l10 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} 850 0 0 0 {name=R2 w="tcleval($::plutile(capcell,rw))" l="tcleval($::plutile(capcell,rl))" value="tcleval($::plutile(capcell,rr))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 850 -30 850 -70 {lab=SN}
C {lab_pin.sym} 850 -70 1 0 {name=l11 sig_type=std_logic lab=SN}
N 850 30 850 70 {lab=X}
C {lab_pin.sym} 850 70 3 0 {name=l12 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN l="tcleval($::plutile(capcell,nl))" w="tcleval($::plutile(capcell,nw))" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -30 1160 -30 {lab=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=X}
N 1080 0 1040 0 {lab=B}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=B}
N 1120 30 1160 30 {lab=VSS}
C {lab_pin.sym} 1160 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1120 0 1160 0 {lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MP l="tcleval($::plutile(capcell,pl))" w="tcleval($::plutile(capcell,pw))" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1370 30 1410 30 {lab=X}
C {lab_pin.sym} 1410 30 0 1 {name=l17 sig_type=std_logic lab=X}
N 1330 0 1290 0 {lab=B}
C {lab_pin.sym} 1290 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 1370 -30 1410 -30 {lab=VMID}
C {lab_pin.sym} 1410 -30 0 1 {name=l19 sig_type=std_logic lab=VMID}
N 1370 0 1410 0 {lab=VDD}
C {lab_pin.sym} 1410 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
