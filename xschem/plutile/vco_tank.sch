v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tank: the tank alone. The spiral's centre tap is on VDD; two fixed MIMs in antiparallel across OUTP/OUTN; the bank of three capcells of B0 x1, B1 x2 and B2 x4 units; the varactor pair, each gate AC-coupled to its output by a MIM and biased from VG through rppd} -600 -500 0 0 0.3 0.3 {}
T {sizes: design/vco.sizes.json through plutile/cells.py, read from the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -600 -460 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=OUTP}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=OUTN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=B0}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=B1}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=B2}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=VTUNE}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=VMID}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=VG}
C {plutile/spiral.sym} 0 0 0 0 {name=xl}
C {lab_pin.sym} -80 -10 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 10 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 -10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 10 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CF0 model=cap_cmim w="tcleval($::plutile(vco_tank,cfix_w))" l="tcleval($::plutile(vco_tank,cfix_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 250 30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=CF1 model=cap_cmim w="tcleval($::plutile(vco_tank,cfix_w))" l="tcleval($::plutile(vco_tank,cfix_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 350 30 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {plutile/capcell.sym} 0 200 0 0 {name=xb0}
C {lab_pin.sym} -80 180 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 200 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 220 0 0 {name=l11 sig_type=std_logic lab=B0}
C {lab_pin.sym} 80 180 0 1 {name=l12 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 80 200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 220 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {plutile/capcell_x2.sym} 0 320 0 0 {name=xb1}
C {lab_pin.sym} -80 300 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 320 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 340 0 0 {name=l17 sig_type=std_logic lab=B1}
C {lab_pin.sym} 80 300 0 1 {name=l18 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 80 320 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 340 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {plutile/capcell_x4.sym} 0 560 0 0 {name=xb2}
C {lab_pin.sym} -80 540 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 560 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 580 0 0 {name=l29 sig_type=std_logic lab=B2}
C {lab_pin.sym} 80 540 0 1 {name=l30 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 80 560 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 580 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CC0 model=cap_cmim w="tcleval($::plutile(vco_tank,cc_w))" l="tcleval($::plutile(vco_tank,cc_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 30 0 0 {name=l52 sig_type=std_logic lab=G1}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RG0 w="tcleval($::plutile(vco_tank,rg_w))" l="tcleval($::plutile(vco_tank,rg_l))" value="tcleval($::plutile(vco_tank,rg_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l53 sig_type=std_logic lab=G1}
C {lab_pin.sym} 700 30 0 0 {name=l54 sig_type=std_logic lab=VG}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC1 model=cap_cmim w="tcleval($::plutile(vco_tank,cc_w))" l="tcleval($::plutile(vco_tank,cc_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l56 sig_type=std_logic lab=G2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RG1 w="tcleval($::plutile(vco_tank,rg_w))" l="tcleval($::plutile(vco_tank,rg_l))" value="tcleval($::plutile(vco_tank,rg_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l57 sig_type=std_logic lab=G2}
C {lab_pin.sym} 800 30 0 0 {name=l58 sig_type=std_logic lab=VG}
C {plutile/varactor_pair.sym} 1000 0 0 0 {name=xv}
C {lab_pin.sym} 920 -10 0 0 {name=l59 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 10 0 0 {name=l60 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1080 -10 0 1 {name=l61 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1080 10 0 1 {name=l62 sig_type=std_logic lab=VDD}
