v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: one input unit (M0, diode-connected on IIN) and ratio_n output units, each with its own rppd in its source; the units of a segment share drain and source (MA always on; M1..M3 through switches MS1..MS3 gated by EN1..EN3); dummies (MD) and their rppd (RD) wholly on VSS} -300 -400 0 0 0.3 0.3 {}
T {sizes: plutile/cells.py from design/vco.sizes.json, read through the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -300 -340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=IIN}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=EN1}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=EN2}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=EN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,w_in))" ng="tcleval($::plutile(mirror,ng_in))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=IIN}
C {lab_pin.sym} 60 -30 0 1 {name=lM00 sig_type=std_logic lab=IIN}
N -20 0 -60 0 {lab=IIN}
C {lab_pin.sym} -60 0 0 0 {name=lM01 sig_type=std_logic lab=IIN}
N 20 30 60 30 {lab=SIN}
C {lab_pin.sym} 60 30 0 1 {name=lM02 sig_type=std_logic lab=SIN}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=lM03 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R0 w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 120 0 100 {lab=SIN}
C {lab_pin.sym} 0 100 3 0 {name=lR00 sig_type=std_logic lab=SIN}
N 0 180 0 200 {lab=VSS}
C {lab_pin.sym} 0 200 1 0 {name=lR01 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,w0))" ng="tcleval($::plutile(mirror,ng0))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 260 -30 {lab=IOUT}
C {lab_pin.sym} 260 -30 0 1 {name=lMA0 sig_type=std_logic lab=IOUT}
N 180 0 140 0 {lab=IIN}
C {lab_pin.sym} 140 0 0 0 {name=lMA1 sig_type=std_logic lab=IIN}
N 220 30 260 30 {lab=S0}
C {lab_pin.sym} 260 30 0 1 {name=lMA2 sig_type=std_logic lab=S0}
N 220 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=lMA3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=RA w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m="tcleval($::plutile(mirror,m0))"}
N 200 120 200 100 {lab=S0}
C {lab_pin.sym} 200 100 3 0 {name=lRA0 sig_type=std_logic lab=S0}
N 200 180 200 200 {lab=VSS}
C {lab_pin.sym} 200 200 1 0 {name=lRA1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,w1))" ng="tcleval($::plutile(mirror,ng1))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 460 -30 {lab=D1}
C {lab_pin.sym} 460 -30 0 1 {name=lM10 sig_type=std_logic lab=D1}
N 380 0 340 0 {lab=IIN}
C {lab_pin.sym} 340 0 0 0 {name=lM11 sig_type=std_logic lab=IIN}
N 420 30 460 30 {lab=S1}
C {lab_pin.sym} 460 30 0 1 {name=lM12 sig_type=std_logic lab=S1}
N 420 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=lM13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R1 w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m="tcleval($::plutile(mirror,m1))"}
N 400 120 400 100 {lab=S1}
C {lab_pin.sym} 400 100 3 0 {name=lR10 sig_type=std_logic lab=S1}
N 400 180 400 200 {lab=VSS}
C {lab_pin.sym} 400 200 1 0 {name=lR11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MS1 l="tcleval($::plutile(mirror,swl))" w="tcleval($::plutile(mirror,sww1))" ng="tcleval($::plutile(mirror,swng1))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -230 460 -230 {lab=IOUT}
C {lab_pin.sym} 460 -230 0 1 {name=lMS10 sig_type=std_logic lab=IOUT}
N 380 -200 340 -200 {lab=EN1}
C {lab_pin.sym} 340 -200 0 0 {name=lMS11 sig_type=std_logic lab=EN1}
N 420 -170 460 -170 {lab=D1}
C {lab_pin.sym} 460 -170 0 1 {name=lMS12 sig_type=std_logic lab=D1}
N 420 -200 460 -200 {lab=VSS}
C {lab_pin.sym} 460 -200 0 1 {name=lMS13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,w2))" ng="tcleval($::plutile(mirror,ng2))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -30 660 -30 {lab=D2}
C {lab_pin.sym} 660 -30 0 1 {name=lM20 sig_type=std_logic lab=D2}
N 580 0 540 0 {lab=IIN}
C {lab_pin.sym} 540 0 0 0 {name=lM21 sig_type=std_logic lab=IIN}
N 620 30 660 30 {lab=S2}
C {lab_pin.sym} 660 30 0 1 {name=lM22 sig_type=std_logic lab=S2}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=lM23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R2 w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m="tcleval($::plutile(mirror,m2))"}
N 600 120 600 100 {lab=S2}
C {lab_pin.sym} 600 100 3 0 {name=lR20 sig_type=std_logic lab=S2}
N 600 180 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 1 0 {name=lR21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MS2 l="tcleval($::plutile(mirror,swl))" w="tcleval($::plutile(mirror,sww2))" ng="tcleval($::plutile(mirror,swng2))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -230 660 -230 {lab=IOUT}
C {lab_pin.sym} 660 -230 0 1 {name=lMS20 sig_type=std_logic lab=IOUT}
N 580 -200 540 -200 {lab=EN2}
C {lab_pin.sym} 540 -200 0 0 {name=lMS21 sig_type=std_logic lab=EN2}
N 620 -170 660 -170 {lab=D2}
C {lab_pin.sym} 660 -170 0 1 {name=lMS22 sig_type=std_logic lab=D2}
N 620 -200 660 -200 {lab=VSS}
C {lab_pin.sym} 660 -200 0 1 {name=lMS23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,w3))" ng="tcleval($::plutile(mirror,ng3))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 860 -30 {lab=D3}
C {lab_pin.sym} 860 -30 0 1 {name=lM30 sig_type=std_logic lab=D3}
N 780 0 740 0 {lab=IIN}
C {lab_pin.sym} 740 0 0 0 {name=lM31 sig_type=std_logic lab=IIN}
N 820 30 860 30 {lab=S3}
C {lab_pin.sym} 860 30 0 1 {name=lM32 sig_type=std_logic lab=S3}
N 820 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=lM33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 150 0 0 {name=R3 w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m="tcleval($::plutile(mirror,m3))"}
N 800 120 800 100 {lab=S3}
C {lab_pin.sym} 800 100 3 0 {name=lR30 sig_type=std_logic lab=S3}
N 800 180 800 200 {lab=VSS}
C {lab_pin.sym} 800 200 1 0 {name=lR31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MS3 l="tcleval($::plutile(mirror,swl))" w="tcleval($::plutile(mirror,sww3))" ng="tcleval($::plutile(mirror,swng3))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -230 860 -230 {lab=IOUT}
C {lab_pin.sym} 860 -230 0 1 {name=lMS30 sig_type=std_logic lab=IOUT}
N 780 -200 740 -200 {lab=EN3}
C {lab_pin.sym} 740 -200 0 0 {name=lMS31 sig_type=std_logic lab=EN3}
N 820 -170 860 -170 {lab=D3}
C {lab_pin.sym} 860 -170 0 1 {name=lMS32 sig_type=std_logic lab=D3}
N 820 -200 860 -200 {lab=VSS}
C {lab_pin.sym} 860 -200 0 1 {name=lMS33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MD l="tcleval($::plutile(mirror,l))" w="tcleval($::plutile(mirror,wd))" ng="tcleval($::plutile(mirror,ngd))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -30 1160 -30 {lab=VSS}
C {lab_pin.sym} 1160 -30 0 1 {name=lMD0 sig_type=std_logic lab=VSS}
N 1080 0 1040 0 {lab=VSS}
C {lab_pin.sym} 1040 0 0 0 {name=lMD1 sig_type=std_logic lab=VSS}
N 1120 30 1160 30 {lab=VSS}
C {lab_pin.sym} 1160 30 0 1 {name=lMD2 sig_type=std_logic lab=VSS}
N 1120 0 1160 0 {lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=lMD3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 150 0 0 {name=RD w="tcleval($::plutile(mirror,rw))" l="tcleval($::plutile(mirror,rl))" model=rppd body=VSS spiceprefix=X b=0 m="tcleval($::plutile(mirror,md))"}
N 1100 120 1100 100 {lab=VSS}
C {lab_pin.sym} 1100 100 3 0 {name=lRD0 sig_type=std_logic lab=VSS}
N 1100 180 1100 200 {lab=VSS}
C {lab_pin.sym} 1100 200 1 0 {name=lRD1 sig_type=std_logic lab=VSS}
