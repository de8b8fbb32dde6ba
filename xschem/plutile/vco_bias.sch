v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias: beta multiplier (M1, M2 = K x M1, RBM) with its pmos mirror (MP1, MP2), copies to IREF, IREF2 and VREF (MP3..MP5); VB from MPVB (VB_COPIES x IREF) into the pair replica MVBR over RVBH; EN switches MSR under RBM and MVBS under RVBH, and MVBD grounds VB with EN low; VREF = I x RREF + Vgs(MREF); VMID and VG from the rppd chain RC1..RC4 switched by MPS, grounded by MVMD and MVGD with EN low; EN low: MPD lifts PG to VDD, MND grounds NB, MNR grounds VREF; start-up in xsu (vco_bias_startup)} -700 -600 0 0 0.3 0.3 {}
T {sizes: plutile/cells.py from design/vco.sizes.json (sizes.bias), read through the Tcl array ::plutile that `python -m plutile.cells tcl` writes} -700 -540 0 0 0.2 0.2 {}
C {iopin.sym} -700 -480 0 0 {name=p0 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p1 lab=VSS}
C {ipin.sym} -700 -440 0 0 {name=p2 lab=EN}
C {iopin.sym} -700 -420 0 0 {name=p3 lab=IREF}
C {iopin.sym} -700 -400 0 0 {name=p4 lab=IREF2}
C {iopin.sym} -700 -380 0 0 {name=p5 lab=VB}
C {iopin.sym} -700 -360 0 0 {name=p6 lab=VMID}
C {iopin.sym} -700 -340 0 0 {name=p7 lab=VG}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MINVP l="tcleval($::plutile(vco_bias,gp_l))" w="tcleval($::plutile(vco_bias,gp_w))" ng="tcleval($::plutile(vco_bias,gp_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 -330 -340 -330 {lab=VDD}
C {lab_pin.sym} -340 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -380 -270 -340 -270 {lab=ENB}
C {lab_pin.sym} -340 -270 0 1 {name=l2 sig_type=std_logic lab=ENB}
N -380 -300 -340 -300 {lab=VDD}
C {lab_pin.sym} -340 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -420 -300 -460 -300 {lab=EN}
C {lab_pin.sym} -460 -300 0 0 {name=l4 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MINVN l="tcleval($::plutile(vco_bias,gn_l))" w="tcleval($::plutile(vco_bias,gn_w))" ng="tcleval($::plutile(vco_bias,gn_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -180 -340 -180 {lab=ENB}
C {lab_pin.sym} -340 -180 0 1 {name=l5 sig_type=std_logic lab=ENB}
N -380 -120 -340 -120 {lab=VSS}
C {lab_pin.sym} -340 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -380 -150 -340 -150 {lab=VSS}
C {lab_pin.sym} -340 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -420 -150 -460 -150 {lab=EN}
C {lab_pin.sym} -460 -150 0 0 {name=l8 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l="tcleval($::plutile(vco_bias,p_l))" w="tcleval($::plutile(vco_bias,p_w))" ng="tcleval($::plutile(vco_bias,p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -330 60 -330 {lab=VDD}
C {lab_pin.sym} 60 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 20 -270 60 -270 {lab=NB}
C {lab_pin.sym} 60 -270 0 1 {name=l10 sig_type=std_logic lab=NB}
N 20 -300 60 -300 {lab=VDD}
C {lab_pin.sym} 60 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -20 -300 -60 -300 {lab=PG}
C {lab_pin.sym} -60 -300 0 0 {name=l12 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l="tcleval($::plutile(vco_bias,p_l))" w="tcleval($::plutile(vco_bias,p_w))" ng="tcleval($::plutile(vco_bias,p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -330 260 -330 {lab=VDD}
C {lab_pin.sym} 260 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 220 -270 260 -270 {lab=PG}
C {lab_pin.sym} 260 -270 0 1 {name=l14 sig_type=std_logic lab=PG}
N 220 -300 260 -300 {lab=VDD}
C {lab_pin.sym} 260 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 180 -300 140 -300 {lab=PG}
C {lab_pin.sym} 140 -300 0 0 {name=l16 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3 l="tcleval($::plutile(vco_bias,p_l))" w="tcleval($::plutile(vco_bias,p_w))" ng="tcleval($::plutile(vco_bias,p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -330 460 -330 {lab=VDD}
C {lab_pin.sym} 460 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 420 -270 460 -270 {lab=IREF}
C {lab_pin.sym} 460 -270 0 1 {name=l18 sig_type=std_logic lab=IREF}
N 420 -300 460 -300 {lab=VDD}
C {lab_pin.sym} 460 -300 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 380 -300 340 -300 {lab=PG}
C {lab_pin.sym} 340 -300 0 0 {name=l20 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 l="tcleval($::plutile(vco_bias,p_l))" w="tcleval($::plutile(vco_bias,p_w))" ng="tcleval($::plutile(vco_bias,p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -330 660 -330 {lab=VDD}
C {lab_pin.sym} 660 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 620 -270 660 -270 {lab=IREF2}
C {lab_pin.sym} 660 -270 0 1 {name=l22 sig_type=std_logic lab=IREF2}
N 620 -300 660 -300 {lab=VDD}
C {lab_pin.sym} 660 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 580 -300 540 -300 {lab=PG}
C {lab_pin.sym} 540 -300 0 0 {name=l24 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP5 l="tcleval($::plutile(vco_bias,p_l))" w="tcleval($::plutile(vco_bias,p_w))" ng="tcleval($::plutile(vco_bias,p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -330 860 -330 {lab=VDD}
C {lab_pin.sym} 860 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 820 -270 860 -270 {lab=VREF}
C {lab_pin.sym} 860 -270 0 1 {name=l26 sig_type=std_logic lab=VREF}
N 820 -300 860 -300 {lab=VDD}
C {lab_pin.sym} 860 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 780 -300 740 -300 {lab=PG}
C {lab_pin.sym} 740 -300 0 0 {name=l28 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPD l="tcleval($::plutile(vco_bias,gp_l))" w="tcleval($::plutile(vco_bias,gp_w))" ng="tcleval($::plutile(vco_bias,gp_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -330 1060 -330 {lab=VDD}
C {lab_pin.sym} 1060 -330 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1020 -270 1060 -270 {lab=PG}
C {lab_pin.sym} 1060 -270 0 1 {name=l30 sig_type=std_logic lab=PG}
N 1020 -300 1060 -300 {lab=VDD}
C {lab_pin.sym} 1060 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 980 -300 940 -300 {lab=EN}
C {lab_pin.sym} 940 -300 0 0 {name=l32 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPS l="tcleval($::plutile(vco_bias,sw_l))" w="tcleval($::plutile(vco_bias,sw_w))" ng="tcleval($::plutile(vco_bias,sw_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -330 1260 -330 {lab=VDD}
C {lab_pin.sym} 1260 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1220 -270 1260 -270 {lab=CH1}
C {lab_pin.sym} 1260 -270 0 1 {name=l34 sig_type=std_logic lab=CH1}
N 1220 -300 1260 -300 {lab=VDD}
C {lab_pin.sym} 1260 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1180 -300 1140 -300 {lab=ENB}
C {lab_pin.sym} 1140 -300 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l="tcleval($::plutile(vco_bias,m1_l))" w="tcleval($::plutile(vco_bias,m1_w))" ng="tcleval($::plutile(vco_bias,m1_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=NB}
C {lab_pin.sym} 60 -30 0 1 {name=l37 sig_type=std_logic lab=NB}
N 20 30 60 30 {lab=VSS}
C {lab_pin.sym} 60 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=NB}
C {lab_pin.sym} -60 0 0 0 {name=l40 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l="tcleval($::plutile(vco_bias,m2_l))" w="tcleval($::plutile(vco_bias,m2_w))" ng="tcleval($::plutile(vco_bias,m2_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 260 -30 {lab=PG}
C {lab_pin.sym} 260 -30 0 1 {name=l41 sig_type=std_logic lab=PG}
N 220 30 260 30 {lab=NR}
C {lab_pin.sym} 260 30 0 1 {name=l42 sig_type=std_logic lab=NR}
N 220 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 180 0 140 0 {lab=NB}
C {lab_pin.sym} 140 0 0 0 {name=l44 sig_type=std_logic lab=NB}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RBM w="tcleval($::plutile(vco_bias,rbm_w))" l="tcleval($::plutile(vco_bias,rbm_l))" value="tcleval($::plutile(vco_bias,rbm_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 170 200 150 {lab=NR}
C {lab_pin.sym} 200 150 3 0 {name=l45 sig_type=std_logic lab=NR}
N 200 230 200 250 {lab=NRS}
C {lab_pin.sym} 200 250 1 0 {name=l46 sig_type=std_logic lab=NRS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSR l="tcleval($::plutile(vco_bias,ss_l))" w="tcleval($::plutile(vco_bias,ss_w))" ng="tcleval($::plutile(vco_bias,ss_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 370 260 370 {lab=NRS}
C {lab_pin.sym} 260 370 0 1 {name=l47 sig_type=std_logic lab=NRS}
N 220 430 260 430 {lab=VSS}
C {lab_pin.sym} 260 430 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 220 400 260 400 {lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 180 400 140 400 {lab=EN}
C {lab_pin.sym} 140 400 0 0 {name=l50 sig_type=std_logic lab=EN}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RREF w="tcleval($::plutile(vco_bias,rref_w))" l="tcleval($::plutile(vco_bias,rref_l))" value="tcleval($::plutile(vco_bias,rref_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -30 600 -50 {lab=VREF}
C {lab_pin.sym} 600 -50 3 0 {name=l61 sig_type=std_logic lab=VREF}
N 600 30 600 50 {lab=VRD}
C {lab_pin.sym} 600 50 1 0 {name=l62 sig_type=std_logic lab=VRD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MREF l="tcleval($::plutile(vco_bias,vrd_l))" w="tcleval($::plutile(vco_bias,vrd_w))" ng="tcleval($::plutile(vco_bias,vrd_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 170 660 170 {lab=VRD}
C {lab_pin.sym} 660 170 0 1 {name=l63 sig_type=std_logic lab=VRD}
N 620 230 660 230 {lab=VSS}
C {lab_pin.sym} 660 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 620 200 660 200 {lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 580 200 540 200 {lab=VRD}
C {lab_pin.sym} 540 200 0 0 {name=l66 sig_type=std_logic lab=VRD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND l="tcleval($::plutile(vco_bias,gn_l))" w="tcleval($::plutile(vco_bias,gn_w))" ng="tcleval($::plutile(vco_bias,gn_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 860 -30 {lab=NB}
C {lab_pin.sym} 860 -30 0 1 {name=l67 sig_type=std_logic lab=NB}
N 820 30 860 30 {lab=VSS}
C {lab_pin.sym} 860 30 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 820 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 780 0 740 0 {lab=ENB}
C {lab_pin.sym} 740 0 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNR l="tcleval($::plutile(vco_bias,gn_l))" w="tcleval($::plutile(vco_bias,gn_w))" ng="tcleval($::plutile(vco_bias,gn_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 170 860 170 {lab=VREF}
C {lab_pin.sym} 860 170 0 1 {name=l71 sig_type=std_logic lab=VREF}
N 820 230 860 230 {lab=VSS}
C {lab_pin.sym} 860 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 820 200 860 200 {lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 780 200 740 200 {lab=ENB}
C {lab_pin.sym} 740 200 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RC1 w="tcleval($::plutile(vco_bias,rc_w))" l="tcleval($::plutile(vco_bias,rc_l))" value="tcleval($::plutile(vco_bias,rc_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 -30 1200 -50 {lab=CH1}
C {lab_pin.sym} 1200 -50 3 0 {name=l75 sig_type=std_logic lab=CH1}
N 1200 30 1200 50 {lab=CH2}
C {lab_pin.sym} 1200 50 1 0 {name=l76 sig_type=std_logic lab=CH2}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RC2 w="tcleval($::plutile(vco_bias,rc_w))" l="tcleval($::plutile(vco_bias,rc_l))" value="tcleval($::plutile(vco_bias,rc_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 120 1200 100 {lab=CH2}
C {lab_pin.sym} 1200 100 3 0 {name=l77 sig_type=std_logic lab=CH2}
N 1200 180 1200 200 {lab=VMID}
C {lab_pin.sym} 1200 200 1 0 {name=l78 sig_type=std_logic lab=VMID}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RC3 w="tcleval($::plutile(vco_bias,rc_w))" l="tcleval($::plutile(vco_bias,rc_l))" value="tcleval($::plutile(vco_bias,rc_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 270 1200 250 {lab=VMID}
C {lab_pin.sym} 1200 250 3 0 {name=l79 sig_type=std_logic lab=VMID}
N 1200 330 1200 350 {lab=VG}
C {lab_pin.sym} 1200 350 1 0 {name=l80 sig_type=std_logic lab=VG}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=RC4 w="tcleval($::plutile(vco_bias,rc_w))" l="tcleval($::plutile(vco_bias,rc_l))" value="tcleval($::plutile(vco_bias,rc_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 420 1200 400 {lab=VG}
C {lab_pin.sym} 1200 400 3 0 {name=l81 sig_type=std_logic lab=VG}
N 1200 480 1200 500 {lab=VSS}
C {lab_pin.sym} 1200 500 1 0 {name=l82 sig_type=std_logic lab=VSS}
C {plutile/vco_bias_startup.sym} 1000 500 0 0 {name=xsu}
C {lab_pin.sym} 920 480 0 0 {name=l83 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 500 0 0 {name=l84 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 520 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1080 480 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 500 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPVB l="tcleval($::plutile(vco_bias,vbp_l))" w="tcleval($::plutile(vco_bias,vbp_w))" ng="tcleval($::plutile(vco_bias,vbp_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -330 1660 -330 {lab=VDD}
C {lab_pin.sym} 1660 -330 0 1 {name=l88 sig_type=std_logic lab=VDD}
N 1620 -270 1660 -270 {lab=VB}
C {lab_pin.sym} 1660 -270 0 1 {name=l89 sig_type=std_logic lab=VB}
N 1620 -300 1660 -300 {lab=VDD}
C {lab_pin.sym} 1660 -300 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1580 -300 1540 -300 {lab=PG}
C {lab_pin.sym} 1540 -300 0 0 {name=l91 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MVBR l="tcleval($::plutile(vco_bias,vbr_l))" w="tcleval($::plutile(vco_bias,vbr_w))" ng="tcleval($::plutile(vco_bias,vbr_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -30 1660 -30 {lab=VB}
C {lab_pin.sym} 1660 -30 0 1 {name=l92 sig_type=std_logic lab=VB}
N 1620 30 1660 30 {lab=VBH}
C {lab_pin.sym} 1660 30 0 1 {name=l93 sig_type=std_logic lab=VBH}
N 1620 0 1660 0 {lab=VSS}
C {lab_pin.sym} 1660 0 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 1580 0 1540 0 {lab=VB}
C {lab_pin.sym} 1540 0 0 0 {name=l95 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RVBH w="tcleval($::plutile(vco_bias,rvbh_w))" l="tcleval($::plutile(vco_bias,rvbh_l))" value="tcleval($::plutile(vco_bias,rvbh_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 170 1600 150 {lab=VBH}
C {lab_pin.sym} 1600 150 3 0 {name=l96 sig_type=std_logic lab=VBH}
N 1600 230 1600 250 {lab=VBS}
C {lab_pin.sym} 1600 250 1 0 {name=l97 sig_type=std_logic lab=VBS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MVBS l="tcleval($::plutile(vco_bias,vbsw_l))" w="tcleval($::plutile(vco_bias,vbsw_w))" ng="tcleval($::plutile(vco_bias,vbsw_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 370 1660 370 {lab=VBS}
C {lab_pin.sym} 1660 370 0 1 {name=l98 sig_type=std_logic lab=VBS}
N 1620 430 1660 430 {lab=VSS}
C {lab_pin.sym} 1660 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 1620 400 1660 400 {lab=VSS}
C {lab_pin.sym} 1660 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 1580 400 1540 400 {lab=EN}
C {lab_pin.sym} 1540 400 0 0 {name=l101 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -300 0 0 {name=MVBD l="tcleval($::plutile(vco_bias,vbpd_l))" w="tcleval($::plutile(vco_bias,vbpd_w))" ng="tcleval($::plutile(vco_bias,vbpd_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1870 -330 1910 -330 {lab=VB}
C {lab_pin.sym} 1910 -330 0 1 {name=l102 sig_type=std_logic lab=VB}
N 1870 -270 1910 -270 {lab=VSS}
C {lab_pin.sym} 1910 -270 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1870 -300 1910 -300 {lab=VSS}
C {lab_pin.sym} 1910 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 1830 -300 1790 -300 {lab=ENB}
C {lab_pin.sym} 1790 -300 0 0 {name=l105 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MVMD l="tcleval($::plutile(vco_bias,tbr_l))" w="tcleval($::plutile(vco_bias,tbr_w))" ng="tcleval($::plutile(vco_bias,tbr_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 670 1560 670 {lab=VMID}
C {lab_pin.sym} 1560 670 0 1 {name=l910 sig_type=std_logic lab=VMID}
N 1520 730 1560 730 {lab=VSS}
C {lab_pin.sym} 1560 730 0 1 {name=l911 sig_type=std_logic lab=VSS}
N 1520 700 1560 700 {lab=VSS}
C {lab_pin.sym} 1560 700 0 1 {name=l912 sig_type=std_logic lab=VSS}
N 1480 700 1440 700 {lab=ENB}
C {lab_pin.sym} 1440 700 0 0 {name=l913 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=MVGD l="tcleval($::plutile(vco_bias,tbr_l))" w="tcleval($::plutile(vco_bias,tbr_w))" ng="tcleval($::plutile(vco_bias,tbr_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 670 1810 670 {lab=VG}
C {lab_pin.sym} 1810 670 0 1 {name=l914 sig_type=std_logic lab=VG}
N 1770 730 1810 730 {lab=VSS}
C {lab_pin.sym} 1810 730 0 1 {name=l915 sig_type=std_logic lab=VSS}
N 1770 700 1810 700 {lab=VSS}
C {lab_pin.sym} 1810 700 0 1 {name=l916 sig_type=std_logic lab=VSS}
N 1730 700 1690 700 {lab=ENB}
C {lab_pin.sym} 1690 700 0 0 {name=l917 sig_type=std_logic lab=ENB}
