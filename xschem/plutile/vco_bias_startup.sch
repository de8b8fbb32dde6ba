v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias_startup: MS1 pulls PG low (the pmos mirror on) while its gate SN is high; MS2, on while EN is high (ENB low), charges SN; MS3 discharges SN once the beta multiplier's gate NB runs, so MS1 lets go; EN low (ENB high) grounds SN through MS4, so that every wake injects} -500 -400 0 0 0.3 0.3 {}
T {sizes: plutile/cells.py from design/vco.sizes.json (sizes.bias)} -500 -340 0 0 0.2 0.2 {}
C {iopin.sym} -500 -280 0 0 {name=p0 lab=PG}
C {iopin.sym} -500 -260 0 0 {name=p1 lab=NB}
C {ipin.sym} -500 -240 0 0 {name=p2 lab=ENB}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l="tcleval($::plutile(vco_bias_startup,inj_l))" w="tcleval($::plutile(vco_bias_startup,inj_w))" ng="tcleval($::plutile(vco_bias_startup,inj_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=PG}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=PG}
N 20 30 60 30 {lab=VSS}
C {lab_pin.sym} 60 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=SN}
C {lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MS2 l="tcleval($::plutile(vco_bias_startup,pu_l))" w="tcleval($::plutile(vco_bias_startup,pu_w))" ng="tcleval($::plutile(vco_bias_startup,pu_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -230 260 -230 {lab=VDD}
C {lab_pin.sym} 260 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 220 -170 260 -170 {lab=SN}
C {lab_pin.sym} 260 -170 0 1 {name=l6 sig_type=std_logic lab=SN}
N 220 -200 260 -200 {lab=VDD}
C {lab_pin.sym} 260 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 180 -200 140 -200 {lab=ENB}
C {lab_pin.sym} 140 -200 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS3 l="tcleval($::plutile(vco_bias_startup,sen_l))" w="tcleval($::plutile(vco_bias_startup,sen_w))" ng="tcleval($::plutile(vco_bias_startup,sen_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 260 -30 {lab=SN}
C {lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=SN}
N 220 30 260 30 {lab=VSS}
C {lab_pin.sym} 260 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 220 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 180 0 140 0 {lab=NB}
C {lab_pin.sym} 140 0 0 0 {name=l12 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS4 l="tcleval($::plutile(vco_bias_startup,rst_l))" w="tcleval($::plutile(vco_bias_startup,rst_w))" ng="tcleval($::plutile(vco_bias_startup,rst_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 460 -30 {lab=SN}
C {lab_pin.sym} 460 -30 0 1 {name=l13 sig_type=std_logic lab=SN}
N 420 30 460 30 {lab=VSS}
C {lab_pin.sym} 460 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 380 0 340 0 {lab=ENB}
C {lab_pin.sym} 340 0 0 0 {name=l16 sig_type=std_logic lab=ENB}
