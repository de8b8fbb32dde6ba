v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: the tank (xt), the core with its amplitude loop (xc) and the bias (xb); VREF of the bias is not used by the core} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -380 0 0 {name=p3 lab=B0}
C {ipin.sym} -600 -360 0 0 {name=p4 lab=B1}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=B2}
C {ipin.sym} -600 -320 0 0 {name=p6 lab=VTUNE}
C {iopin.sym} -600 -300 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -600 -280 0 0 {name=p8 lab=OUTN}
C {plutile/vco_tank.sym} 0 -200 0 0 {name=xt}
C {lab_pin.sym} 80 -250 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 -230 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 -250 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -230 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -210 0 0 {name=l5 sig_type=std_logic lab=B0}
C {lab_pin.sym} -80 -190 0 0 {name=l6 sig_type=std_logic lab=B1}
C {lab_pin.sym} -80 -170 0 0 {name=l7 sig_type=std_logic lab=B2}
C {lab_pin.sym} -80 -150 0 0 {name=l8 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 80 -210 0 1 {name=l9 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 80 -190 0 1 {name=l10 sig_type=std_logic lab=VG}
C {plutile/vco_core.sym} 0 100 0 0 {name=xc}
C {lab_pin.sym} -80 20 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 40 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 60 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 80 0 0 {name=l14 sig_type=std_logic lab=B0}
C {lab_pin.sym} -80 100 0 0 {name=l15 sig_type=std_logic lab=B1}
C {lab_pin.sym} -80 120 0 0 {name=l16 sig_type=std_logic lab=B2}
C {lab_pin.sym} -80 140 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 160 0 0 {name=l18 sig_type=std_logic lab=IREF2}
C {lab_pin.sym} -80 180 0 0 {name=l19 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 20 0 1 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 40 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {plutile/vco_bias.sym} 0 400 0 0 {name=xb}
C {lab_pin.sym} -80 350 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 370 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 390 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 350 0 1 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 370 0 1 {name=l26 sig_type=std_logic lab=IREF2}
C {lab_pin.sym} 80 390 0 1 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 410 0 1 {name=l28 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 80 430 0 1 {name=l29 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 450 0 1 {name=l30 sig_type=std_logic lab=VREF}
