v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: the pair (xp) cross-coupled through Cdec (CD1, CD2), its gates biased from VB through rppd (RG1, RG2); Ctail (CT) on the common source CS; the tail mirror (xm) fed by IREF, its segments on B0..B2; the amplitude loop: followers MD1, MD2 AC-coupled to OUTP/OUTN charge DET; the replica MR at the same gate bias gives REP; the reference I R + Vgs (MPCH, RR, MRD) floats on REP as RTOP; the OTA (MO1, MO2) integrates DET - RTOP on CL into VC, the gate of the adder MA on CS; the comparator (MC1, MC2) holds VC at VR through MVCR until DET passes REP; EN low resets DET, CO, VC, IREF, IREF2, NB1, CS and PB and opens the comparator's foot MLS; the kick cap CK lifts the mirror's gate at each wake} -700 -700 0 0 0.3 0.3 {}
T {sizes: design/vco.sizes.json (sizes.pair, sizes.core, sizes.loop) through plutile/cells.py, read from the Tcl array ::plutile} -700 -640 0 0 0.2 0.2 {}
C {iopin.sym} -700 -580 0 0 {name=p0 lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=VSS}
C {ipin.sym} -700 -540 0 0 {name=p2 lab=EN}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=B0}
C {ipin.sym} -700 -500 0 0 {name=p4 lab=B1}
C {ipin.sym} -700 -480 0 0 {name=p5 lab=B2}
C {iopin.sym} -700 -460 0 0 {name=p6 lab=IREF}
C {iopin.sym} -700 -440 0 0 {name=p7 lab=IREF2}
C {iopin.sym} -700 -420 0 0 {name=p8 lab=VB}
C {iopin.sym} -700 -400 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -700 -380 0 0 {name=p10 lab=OUTN}
C {plutile/xpair.sym} 0 -400 0 0 {name=xp}
C {lab_pin.sym} 80 -420 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 -400 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 -420 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} -80 -400 0 0 {name=l4 sig_type=std_logic lab=G2}
C {lab_pin.sym} -80 -380 0 0 {name=l5 sig_type=std_logic lab=CS}
C {lab_pin.sym} 80 -380 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=CD1 model=cap_cmim w="tcleval($::plutile(vco_core,cdec_w))" l="tcleval($::plutile(vco_core,cdec_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 -370 0 0 {name=l8 sig_type=std_logic lab=G1}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CD2 model=cap_cmim w="tcleval($::plutile(vco_core,cdec_w))" l="tcleval($::plutile(vco_core,cdec_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 -370 0 0 {name=l10 sig_type=std_logic lab=G2}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RG1 w="tcleval($::plutile(vco_core,rg_w))" l="tcleval($::plutile(vco_core,rg_l))" value="tcleval($::plutile(vco_core,rg_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 -430 400 -450 {lab=G1}
C {lab_pin.sym} 400 -450 3 0 {name=l11 sig_type=std_logic lab=G1}
N 400 -370 400 -350 {lab=VB}
C {lab_pin.sym} 400 -350 1 0 {name=l12 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=RG2 w="tcleval($::plutile(vco_core,rg_w))" l="tcleval($::plutile(vco_core,rg_l))" value="tcleval($::plutile(vco_core,rg_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 500 -430 500 -450 {lab=G2}
C {lab_pin.sym} 500 -450 3 0 {name=l13 sig_type=std_logic lab=G2}
N 500 -370 500 -350 {lab=VB}
C {lab_pin.sym} 500 -350 1 0 {name=l14 sig_type=std_logic lab=VB}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CT model=cap_cmim w="tcleval($::plutile(vco_core,ct_w))" l="tcleval($::plutile(vco_core,ct_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l15 sig_type=std_logic lab=CS}
C {lab_pin.sym} 600 -370 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {plutile/mirror.sym} 800 -400 0 0 {name=xm}
C {lab_pin.sym} 720 -430 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 880 -430 0 1 {name=l18 sig_type=std_logic lab=CS}
C {lab_pin.sym} 880 -410 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -410 0 0 {name=l20 sig_type=std_logic lab=B0}
C {lab_pin.sym} 720 -390 0 0 {name=l21 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 -370 0 0 {name=l22 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MEP l="tcleval($::plutile(vco_core,en_p_l))" w="tcleval($::plutile(vco_core,en_p_w))" ng="tcleval($::plutile(vco_core,en_p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 -30 -540 -30 {lab=VDD}
C {lab_pin.sym} -540 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
N -580 30 -540 30 {lab=ENB}
C {lab_pin.sym} -540 30 0 1 {name=l24 sig_type=std_logic lab=ENB}
N -580 0 -540 0 {lab=VDD}
C {lab_pin.sym} -540 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
N -620 0 -660 0 {lab=EN}
C {lab_pin.sym} -660 0 0 0 {name=l26 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 0 0 0 {name=MEN l="tcleval($::plutile(vco_core,en_n_l))" w="tcleval($::plutile(vco_core,en_n_w))" ng="tcleval($::plutile(vco_core,en_n_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 -30 -290 -30 {lab=ENB}
C {lab_pin.sym} -290 -30 0 1 {name=l27 sig_type=std_logic lab=ENB}
N -330 30 -290 30 {lab=VSS}
C {lab_pin.sym} -290 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -330 0 -290 0 {lab=VSS}
C {lab_pin.sym} -290 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
N -370 0 -410 0 {lab=EN}
C {lab_pin.sym} -410 0 0 0 {name=l30 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MKP l="tcleval($::plutile(vco_core,kick_p_l))" w="tcleval($::plutile(vco_core,kick_p_w))" ng="tcleval($::plutile(vco_core,kick_p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -30 -40 -30 {lab=VDD}
C {lab_pin.sym} -40 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
N -80 30 -40 30 {lab=ENK}
C {lab_pin.sym} -40 30 0 1 {name=l32 sig_type=std_logic lab=ENK}
N -80 0 -40 0 {lab=VDD}
C {lab_pin.sym} -40 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
N -120 0 -160 0 {lab=ENB}
C {lab_pin.sym} -160 0 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MKN l="tcleval($::plutile(vco_core,kick_n_l))" w="tcleval($::plutile(vco_core,kick_n_w))" ng="tcleval($::plutile(vco_core,kick_n_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 -30 210 -30 {lab=ENK}
C {lab_pin.sym} 210 -30 0 1 {name=l35 sig_type=std_logic lab=ENK}
N 170 30 210 30 {lab=VSS}
C {lab_pin.sym} 210 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 170 0 210 0 {lab=VSS}
C {lab_pin.sym} 210 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 130 0 90 0 {lab=ENB}
C {lab_pin.sym} 90 0 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MX l="tcleval($::plutile(vco_core,stack_top_l))" w="tcleval($::plutile(vco_core,stack_top_w))" ng="tcleval($::plutile(vco_core,stack_top_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 460 -30 {lab=IREF2}
C {lab_pin.sym} 460 -30 0 1 {name=l39 sig_type=std_logic lab=IREF2}
N 420 30 460 30 {lab=NB1}
C {lab_pin.sym} 460 30 0 1 {name=l40 sig_type=std_logic lab=NB1}
N 420 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 380 0 340 0 {lab=IREF2}
C {lab_pin.sym} 340 0 0 0 {name=l42 sig_type=std_logic lab=IREF2}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=MNB l="tcleval($::plutile(vco_core,stack_bottom_l))" w="tcleval($::plutile(vco_core,stack_bottom_w))" ng="tcleval($::plutile(vco_core,stack_bottom_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 -30 710 -30 {lab=NB1}
C {lab_pin.sym} 710 -30 0 1 {name=l43 sig_type=std_logic lab=NB1}
N 670 30 710 30 {lab=VSS}
C {lab_pin.sym} 710 30 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 670 0 710 0 {lab=VSS}
C {lab_pin.sym} 710 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 630 0 590 0 {lab=NB1}
C {lab_pin.sym} 590 0 0 0 {name=l46 sig_type=std_logic lab=NB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD1 l="tcleval($::plutile(vco_core,follower_l))" w="tcleval($::plutile(vco_core,follower_w))" ng="tcleval($::plutile(vco_core,follower_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 960 -30 {lab=VDD}
C {lab_pin.sym} 960 -30 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 920 30 960 30 {lab=DET}
C {lab_pin.sym} 960 30 0 1 {name=l48 sig_type=std_logic lab=DET}
N 920 0 960 0 {lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 880 0 840 0 {lab=GD1}
C {lab_pin.sym} 840 0 0 0 {name=l50 sig_type=std_logic lab=GD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MD2 l="tcleval($::plutile(vco_core,follower_l))" w="tcleval($::plutile(vco_core,follower_w))" ng="tcleval($::plutile(vco_core,follower_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 -30 1210 -30 {lab=VDD}
C {lab_pin.sym} 1210 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1170 30 1210 30 {lab=DET}
C {lab_pin.sym} 1210 30 0 1 {name=l52 sig_type=std_logic lab=DET}
N 1170 0 1210 0 {lab=VSS}
C {lab_pin.sym} 1210 0 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1130 0 1090 0 {lab=GD2}
C {lab_pin.sym} 1090 0 0 0 {name=l54 sig_type=std_logic lab=GD2}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MSD l="tcleval($::plutile(vco_core,det_sink_l))" w="tcleval($::plutile(vco_core,det_sink_w))" ng="tcleval($::plutile(vco_core,det_sink_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 170 -540 170 {lab=DET}
C {lab_pin.sym} -540 170 0 1 {name=l55 sig_type=std_logic lab=DET}
N -580 230 -540 230 {lab=VSS}
C {lab_pin.sym} -540 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
N -580 200 -540 200 {lab=VSS}
C {lab_pin.sym} -540 200 0 1 {name=l57 sig_type=std_logic lab=VSS}
N -620 200 -660 200 {lab=NB1}
C {lab_pin.sym} -660 200 0 0 {name=l58 sig_type=std_logic lab=NB1}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 200 0 0 {name=MDRST l="tcleval($::plutile(vco_core,det_reset_l))" w="tcleval($::plutile(vco_core,det_reset_w))" ng="tcleval($::plutile(vco_core,det_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 170 -290 170 {lab=DET}
C {lab_pin.sym} -290 170 0 1 {name=l59 sig_type=std_logic lab=DET}
N -330 230 -290 230 {lab=VSS}
C {lab_pin.sym} -290 230 0 1 {name=l60 sig_type=std_logic lab=VSS}
N -330 200 -290 200 {lab=VSS}
C {lab_pin.sym} -290 200 0 1 {name=l61 sig_type=std_logic lab=VSS}
N -370 200 -410 200 {lab=ENB}
C {lab_pin.sym} -410 200 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MR l="tcleval($::plutile(vco_core,replica_l))" w="tcleval($::plutile(vco_core,replica_w))" ng="tcleval($::plutile(vco_core,replica_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 170 -40 170 {lab=VDD}
C {lab_pin.sym} -40 170 0 1 {name=l63 sig_type=std_logic lab=VDD}
N -80 230 -40 230 {lab=REP}
C {lab_pin.sym} -40 230 0 1 {name=l64 sig_type=std_logic lab=REP}
N -80 200 -40 200 {lab=VSS}
C {lab_pin.sym} -40 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
N -120 200 -160 200 {lab=IREF2}
C {lab_pin.sym} -160 200 0 0 {name=l66 sig_type=std_logic lab=IREF2}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MSR l="tcleval($::plutile(vco_core,rep_sink_l))" w="tcleval($::plutile(vco_core,rep_sink_w))" ng="tcleval($::plutile(vco_core,rep_sink_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 170 210 170 {lab=REP}
C {lab_pin.sym} 210 170 0 1 {name=l67 sig_type=std_logic lab=REP}
N 170 230 210 230 {lab=VSS}
C {lab_pin.sym} 210 230 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 170 200 210 200 {lab=VSS}
C {lab_pin.sym} 210 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 130 200 90 200 {lab=NB1}
C {lab_pin.sym} 90 200 0 0 {name=l70 sig_type=std_logic lab=NB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSPB l="tcleval($::plutile(vco_core,pb_sink_l))" w="tcleval($::plutile(vco_core,pb_sink_w))" ng="tcleval($::plutile(vco_core,pb_sink_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 170 460 170 {lab=PB}
C {lab_pin.sym} 460 170 0 1 {name=l71 sig_type=std_logic lab=PB}
N 420 230 460 230 {lab=VSS}
C {lab_pin.sym} 460 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 420 200 460 200 {lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 380 200 340 200 {lab=NB1}
C {lab_pin.sym} 340 200 0 0 {name=l74 sig_type=std_logic lab=NB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=MPB l="tcleval($::plutile(vco_core,pb_diode_l))" w="tcleval($::plutile(vco_core,pb_diode_w))" ng="tcleval($::plutile(vco_core,pb_diode_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 670 170 710 170 {lab=VDD}
C {lab_pin.sym} 710 170 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 670 230 710 230 {lab=PB}
C {lab_pin.sym} 710 230 0 1 {name=l76 sig_type=std_logic lab=PB}
N 670 200 710 200 {lab=VDD}
C {lab_pin.sym} 710 200 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 630 200 590 200 {lab=PB}
C {lab_pin.sym} 590 200 0 0 {name=l78 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPCH l="tcleval($::plutile(vco_core,chain_pmos_l))" w="tcleval($::plutile(vco_core,chain_pmos_w))" ng="tcleval($::plutile(vco_core,chain_pmos_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 170 960 170 {lab=VDD}
C {lab_pin.sym} 960 170 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 920 230 960 230 {lab=RTOP}
C {lab_pin.sym} 960 230 0 1 {name=l80 sig_type=std_logic lab=RTOP}
N 920 200 960 200 {lab=VDD}
C {lab_pin.sym} 960 200 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 880 200 840 200 {lab=PB}
C {lab_pin.sym} 840 200 0 0 {name=l82 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MRD l="tcleval($::plutile(vco_core,ref_diode_l))" w="tcleval($::plutile(vco_core,ref_diode_w))" ng="tcleval($::plutile(vco_core,ref_diode_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 170 1210 170 {lab=RM}
C {lab_pin.sym} 1210 170 0 1 {name=l83 sig_type=std_logic lab=RM}
N 1170 230 1210 230 {lab=REP}
C {lab_pin.sym} 1210 230 0 1 {name=l84 sig_type=std_logic lab=REP}
N 1170 200 1210 200 {lab=VSS}
C {lab_pin.sym} 1210 200 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 1130 200 1090 200 {lab=RM}
C {lab_pin.sym} 1090 200 0 0 {name=l86 sig_type=std_logic lab=RM}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MPVR l="tcleval($::plutile(vco_core,vr_pmos_l))" w="tcleval($::plutile(vco_core,vr_pmos_w))" ng="tcleval($::plutile(vco_core,vr_pmos_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 370 -540 370 {lab=VDD}
C {lab_pin.sym} -540 370 0 1 {name=l87 sig_type=std_logic lab=VDD}
N -580 430 -540 430 {lab=VR}
C {lab_pin.sym} -540 430 0 1 {name=l88 sig_type=std_logic lab=VR}
N -580 400 -540 400 {lab=VDD}
C {lab_pin.sym} -540 400 0 1 {name=l89 sig_type=std_logic lab=VDD}
N -620 400 -660 400 {lab=PB}
C {lab_pin.sym} -660 400 0 0 {name=l90 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 400 0 0 {name=MVR l="tcleval($::plutile(vco_core,vr_diode_l))" w="tcleval($::plutile(vco_core,vr_diode_w))" ng="tcleval($::plutile(vco_core,vr_diode_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 370 -290 370 {lab=VR}
C {lab_pin.sym} -290 370 0 1 {name=l91 sig_type=std_logic lab=VR}
N -330 430 -290 430 {lab=VSS}
C {lab_pin.sym} -290 430 0 1 {name=l92 sig_type=std_logic lab=VSS}
N -330 400 -290 400 {lab=VSS}
C {lab_pin.sym} -290 400 0 1 {name=l93 sig_type=std_logic lab=VSS}
N -370 400 -410 400 {lab=VR}
C {lab_pin.sym} -410 400 0 0 {name=l94 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MCT l="tcleval($::plutile(vco_core,cmp_tail_l))" w="tcleval($::plutile(vco_core,cmp_tail_w))" ng="tcleval($::plutile(vco_core,cmp_tail_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 370 -40 370 {lab=VDD}
C {lab_pin.sym} -40 370 0 1 {name=l95 sig_type=std_logic lab=VDD}
N -80 430 -40 430 {lab=CSRC}
C {lab_pin.sym} -40 430 0 1 {name=l96 sig_type=std_logic lab=CSRC}
N -80 400 -40 400 {lab=VDD}
C {lab_pin.sym} -40 400 0 1 {name=l97 sig_type=std_logic lab=VDD}
N -120 400 -160 400 {lab=PB}
C {lab_pin.sym} -160 400 0 0 {name=l98 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MC1 l="tcleval($::plutile(vco_core,cmp_det_l))" w="tcleval($::plutile(vco_core,cmp_det_w))" ng="tcleval($::plutile(vco_core,cmp_det_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 370 210 370 {lab=CSRC}
C {lab_pin.sym} 210 370 0 1 {name=l99 sig_type=std_logic lab=CSRC}
N 170 430 210 430 {lab=CO}
C {lab_pin.sym} 210 430 0 1 {name=l100 sig_type=std_logic lab=CO}
N 170 400 210 400 {lab=VDD}
C {lab_pin.sym} 210 400 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 130 400 90 400 {lab=DET}
C {lab_pin.sym} 90 400 0 0 {name=l102 sig_type=std_logic lab=DET}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MC2 l="tcleval($::plutile(vco_core,cmp_rep_l))" w="tcleval($::plutile(vco_core,cmp_rep_w))" ng="tcleval($::plutile(vco_core,cmp_rep_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 370 460 370 {lab=CSRC}
C {lab_pin.sym} 460 370 0 1 {name=l103 sig_type=std_logic lab=CSRC}
N 420 430 460 430 {lab=CM2}
C {lab_pin.sym} 460 430 0 1 {name=l104 sig_type=std_logic lab=CM2}
N 420 400 460 400 {lab=VDD}
C {lab_pin.sym} 460 400 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 380 400 340 400 {lab=REP}
C {lab_pin.sym} 340 400 0 0 {name=l106 sig_type=std_logic lab=REP}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=ML2 l="tcleval($::plutile(vco_core,cmp_load_l))" w="tcleval($::plutile(vco_core,cmp_load_w))" ng="tcleval($::plutile(vco_core,cmp_load_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 370 710 370 {lab=CM2}
C {lab_pin.sym} 710 370 0 1 {name=l107 sig_type=std_logic lab=CM2}
N 670 430 710 430 {lab=CLS}
C {lab_pin.sym} 710 430 0 1 {name=l108 sig_type=std_logic lab=CLS}
N 670 400 710 400 {lab=VSS}
C {lab_pin.sym} 710 400 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 630 400 590 400 {lab=CM2}
C {lab_pin.sym} 590 400 0 0 {name=l110 sig_type=std_logic lab=CM2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=ML1 l="tcleval($::plutile(vco_core,cmp_load_l))" w="tcleval($::plutile(vco_core,cmp_load_w))" ng="tcleval($::plutile(vco_core,cmp_load_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 370 960 370 {lab=CO}
C {lab_pin.sym} 960 370 0 1 {name=l111 sig_type=std_logic lab=CO}
N 920 430 960 430 {lab=CLS}
C {lab_pin.sym} 960 430 0 1 {name=l112 sig_type=std_logic lab=CLS}
N 920 400 960 400 {lab=VSS}
C {lab_pin.sym} 960 400 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 880 400 840 400 {lab=CM2}
C {lab_pin.sym} 840 400 0 0 {name=l114 sig_type=std_logic lab=CM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 400 0 0 {name=MCPU l="tcleval($::plutile(vco_core,cmp_pullup_l))" w="tcleval($::plutile(vco_core,cmp_pullup_w))" ng="tcleval($::plutile(vco_core,cmp_pullup_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 370 1210 370 {lab=VDD}
C {lab_pin.sym} 1210 370 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 1170 430 1210 430 {lab=CO}
C {lab_pin.sym} 1210 430 0 1 {name=l116 sig_type=std_logic lab=CO}
N 1170 400 1210 400 {lab=VDD}
C {lab_pin.sym} 1210 400 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 1130 400 1090 400 {lab=EN}
C {lab_pin.sym} 1090 400 0 0 {name=l118 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MI1P l="tcleval($::plutile(vco_core,inv_p_l))" w="tcleval($::plutile(vco_core,inv_p_w))" ng="tcleval($::plutile(vco_core,inv_p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 570 -540 570 {lab=VDD}
C {lab_pin.sym} -540 570 0 1 {name=l119 sig_type=std_logic lab=VDD}
N -580 630 -540 630 {lab=REL}
C {lab_pin.sym} -540 630 0 1 {name=l120 sig_type=std_logic lab=REL}
N -580 600 -540 600 {lab=VDD}
C {lab_pin.sym} -540 600 0 1 {name=l121 sig_type=std_logic lab=VDD}
N -620 600 -660 600 {lab=CO}
C {lab_pin.sym} -660 600 0 0 {name=l122 sig_type=std_logic lab=CO}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 600 0 0 {name=MI1N l="tcleval($::plutile(vco_core,inv_n_l))" w="tcleval($::plutile(vco_core,inv_n_w))" ng="tcleval($::plutile(vco_core,inv_n_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 570 -290 570 {lab=REL}
C {lab_pin.sym} -290 570 0 1 {name=l123 sig_type=std_logic lab=REL}
N -330 630 -290 630 {lab=VSS}
C {lab_pin.sym} -290 630 0 1 {name=l124 sig_type=std_logic lab=VSS}
N -330 600 -290 600 {lab=VSS}
C {lab_pin.sym} -290 600 0 1 {name=l125 sig_type=std_logic lab=VSS}
N -370 600 -410 600 {lab=CO}
C {lab_pin.sym} -410 600 0 0 {name=l126 sig_type=std_logic lab=CO}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=MI2P l="tcleval($::plutile(vco_core,inv_p_l))" w="tcleval($::plutile(vco_core,inv_p_w))" ng="tcleval($::plutile(vco_core,inv_p_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 570 -40 570 {lab=VDD}
C {lab_pin.sym} -40 570 0 1 {name=l127 sig_type=std_logic lab=VDD}
N -80 630 -40 630 {lab=RELB}
C {lab_pin.sym} -40 630 0 1 {name=l128 sig_type=std_logic lab=RELB}
N -80 600 -40 600 {lab=VDD}
C {lab_pin.sym} -40 600 0 1 {name=l129 sig_type=std_logic lab=VDD}
N -120 600 -160 600 {lab=REL}
C {lab_pin.sym} -160 600 0 0 {name=l130 sig_type=std_logic lab=REL}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=MI2N l="tcleval($::plutile(vco_core,inv_n_l))" w="tcleval($::plutile(vco_core,inv_n_w))" ng="tcleval($::plutile(vco_core,inv_n_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 570 210 570 {lab=RELB}
C {lab_pin.sym} 210 570 0 1 {name=l131 sig_type=std_logic lab=RELB}
N 170 630 210 630 {lab=VSS}
C {lab_pin.sym} 210 630 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 170 600 210 600 {lab=VSS}
C {lab_pin.sym} 210 600 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 130 600 90 600 {lab=REL}
C {lab_pin.sym} 90 600 0 0 {name=l134 sig_type=std_logic lab=REL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MOT l="tcleval($::plutile(vco_core,ota_tail_l))" w="tcleval($::plutile(vco_core,ota_tail_w))" ng="tcleval($::plutile(vco_core,ota_tail_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 570 460 570 {lab=OTS}
C {lab_pin.sym} 460 570 0 1 {name=l135 sig_type=std_logic lab=OTS}
N 420 630 460 630 {lab=OT1}
C {lab_pin.sym} 460 630 0 1 {name=l136 sig_type=std_logic lab=OT1}
N 420 600 460 600 {lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 380 600 340 600 {lab=NB1}
C {lab_pin.sym} 340 600 0 0 {name=l138 sig_type=std_logic lab=NB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 600 0 0 {name=MOSW l="tcleval($::plutile(vco_core,ota_switch_l))" w="tcleval($::plutile(vco_core,ota_switch_w))" ng="tcleval($::plutile(vco_core,ota_switch_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 570 710 570 {lab=OT1}
C {lab_pin.sym} 710 570 0 1 {name=l139 sig_type=std_logic lab=OT1}
N 670 630 710 630 {lab=VSS}
C {lab_pin.sym} 710 630 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 670 600 710 600 {lab=VSS}
C {lab_pin.sym} 710 600 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 630 600 590 600 {lab=REL}
C {lab_pin.sym} 590 600 0 0 {name=l142 sig_type=std_logic lab=REL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MO1 l="tcleval($::plutile(vco_core,ota_in_l))" w="tcleval($::plutile(vco_core,ota_in_w))" ng="tcleval($::plutile(vco_core,ota_in_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 570 960 570 {lab=VC}
C {lab_pin.sym} 960 570 0 1 {name=l143 sig_type=std_logic lab=VC}
N 920 630 960 630 {lab=OTS}
C {lab_pin.sym} 960 630 0 1 {name=l144 sig_type=std_logic lab=OTS}
N 920 600 960 600 {lab=VSS}
C {lab_pin.sym} 960 600 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 880 600 840 600 {lab=DET}
C {lab_pin.sym} 840 600 0 0 {name=l146 sig_type=std_logic lab=DET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 600 0 0 {name=MO2 l="tcleval($::plutile(vco_core,ota_in_l))" w="tcleval($::plutile(vco_core,ota_in_w))" ng="tcleval($::plutile(vco_core,ota_in_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 570 1210 570 {lab=OD2}
C {lab_pin.sym} 1210 570 0 1 {name=l147 sig_type=std_logic lab=OD2}
N 1170 630 1210 630 {lab=OTS}
C {lab_pin.sym} 1210 630 0 1 {name=l148 sig_type=std_logic lab=OTS}
N 1170 600 1210 600 {lab=VSS}
C {lab_pin.sym} 1210 600 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 1130 600 1090 600 {lab=RTOP}
C {lab_pin.sym} 1090 600 0 0 {name=l150 sig_type=std_logic lab=RTOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=MOL2 l="tcleval($::plutile(vco_core,ota_load_l))" w="tcleval($::plutile(vco_core,ota_load_w))" ng="tcleval($::plutile(vco_core,ota_load_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 770 -540 770 {lab=VDD}
C {lab_pin.sym} -540 770 0 1 {name=l151 sig_type=std_logic lab=VDD}
N -580 830 -540 830 {lab=OD2}
C {lab_pin.sym} -540 830 0 1 {name=l152 sig_type=std_logic lab=OD2}
N -580 800 -540 800 {lab=VDD}
C {lab_pin.sym} -540 800 0 1 {name=l153 sig_type=std_logic lab=VDD}
N -620 800 -660 800 {lab=OD2}
C {lab_pin.sym} -660 800 0 0 {name=l154 sig_type=std_logic lab=OD2}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 800 0 0 {name=MOL1 l="tcleval($::plutile(vco_core,ota_load_l))" w="tcleval($::plutile(vco_core,ota_load_w))" ng="tcleval($::plutile(vco_core,ota_load_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N -330 770 -290 770 {lab=VDD}
C {lab_pin.sym} -290 770 0 1 {name=l155 sig_type=std_logic lab=VDD}
N -330 830 -290 830 {lab=VC}
C {lab_pin.sym} -290 830 0 1 {name=l156 sig_type=std_logic lab=VC}
N -330 800 -290 800 {lab=VDD}
C {lab_pin.sym} -290 800 0 1 {name=l157 sig_type=std_logic lab=VDD}
N -370 800 -410 800 {lab=OD2}
C {lab_pin.sym} -410 800 0 0 {name=l158 sig_type=std_logic lab=OD2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=MVCR l="tcleval($::plutile(vco_core,hold_switch_l))" w="tcleval($::plutile(vco_core,hold_switch_w))" ng="tcleval($::plutile(vco_core,hold_switch_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 770 -40 770 {lab=VC}
C {lab_pin.sym} -40 770 0 1 {name=l159 sig_type=std_logic lab=VC}
N -80 830 -40 830 {lab=VR}
C {lab_pin.sym} -40 830 0 1 {name=l160 sig_type=std_logic lab=VR}
N -80 800 -40 800 {lab=VSS}
C {lab_pin.sym} -40 800 0 1 {name=l161 sig_type=std_logic lab=VSS}
N -120 800 -160 800 {lab=RELB}
C {lab_pin.sym} -160 800 0 0 {name=l162 sig_type=std_logic lab=RELB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MA l="tcleval($::plutile(vco_core,adder_l))" w="tcleval($::plutile(vco_core,adder_w))" ng="tcleval($::plutile(vco_core,adder_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 770 210 770 {lab=CS}
C {lab_pin.sym} 210 770 0 1 {name=l163 sig_type=std_logic lab=CS}
N 170 830 210 830 {lab=VSS}
C {lab_pin.sym} 210 830 0 1 {name=l164 sig_type=std_logic lab=VSS}
N 170 800 210 800 {lab=VSS}
C {lab_pin.sym} 210 800 0 1 {name=l165 sig_type=std_logic lab=VSS}
N 130 800 90 800 {lab=VC}
C {lab_pin.sym} 90 800 0 0 {name=l166 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} -600 1100 0 0 {name=CK model=cap_cmim w="tcleval($::plutile(vco_core,ckick_w))" l="tcleval($::plutile(vco_core,ckick_l))" m=1 spiceprefix=X}
C {lab_pin.sym} -600 1070 0 0 {name=l167 sig_type=std_logic lab=ENK}
C {lab_pin.sym} -600 1130 0 0 {name=l168 sig_type=std_logic lab=IREF}
C {sg13g2_pr/cap_cmim.sym} -450 1100 0 0 {name=CC1 model=cap_cmim w="tcleval($::plutile(vco_core,ccouple_w))" l="tcleval($::plutile(vco_core,ccouple_l))" m=1 spiceprefix=X}
C {lab_pin.sym} -450 1070 0 0 {name=l169 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -450 1130 0 0 {name=l170 sig_type=std_logic lab=GD1}
C {sg13g2_pr/cap_cmim.sym} -300 1100 0 0 {name=CC2 model=cap_cmim w="tcleval($::plutile(vco_core,ccouple_w))" l="tcleval($::plutile(vco_core,ccouple_l))" m=1 spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=l171 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -300 1130 0 0 {name=l172 sig_type=std_logic lab=GD2}
C {sg13g2_pr/cap_cmim.sym} -150 1100 0 0 {name=CH model=cap_cmim w="tcleval($::plutile(vco_core,chold_w))" l="tcleval($::plutile(vco_core,chold_l))" m=1 spiceprefix=X}
C {lab_pin.sym} -150 1070 0 0 {name=l173 sig_type=std_logic lab=DET}
C {lab_pin.sym} -150 1130 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CL model=cap_cmim w="tcleval($::plutile(vco_core,cloop_w))" l="tcleval($::plutile(vco_core,cloop_l))" m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l175 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 1130 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RD1 w="tcleval($::plutile(vco_core,rdet_gate_w))" l="tcleval($::plutile(vco_core,rdet_gate_l))" value="tcleval($::plutile(vco_core,rdet_gate_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 1070 200 1050 {lab=GD1}
C {lab_pin.sym} 200 1050 3 0 {name=l177 sig_type=std_logic lab=GD1}
N 200 1130 200 1150 {lab=IREF2}
C {lab_pin.sym} 200 1150 1 0 {name=l178 sig_type=std_logic lab=IREF2}
C {sg13g2_pr/rppd.sym} 350 1100 0 0 {name=RD2 w="tcleval($::plutile(vco_core,rdet_gate_w))" l="tcleval($::plutile(vco_core,rdet_gate_l))" value="tcleval($::plutile(vco_core,rdet_gate_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 350 1070 350 1050 {lab=GD2}
C {lab_pin.sym} 350 1050 3 0 {name=l179 sig_type=std_logic lab=GD2}
N 350 1130 350 1150 {lab=IREF2}
C {lab_pin.sym} 350 1150 1 0 {name=l180 sig_type=std_logic lab=IREF2}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=RR w="tcleval($::plutile(vco_core,rref_w))" l="tcleval($::plutile(vco_core,rref_l))" value="tcleval($::plutile(vco_core,rref_r))" model=rppd body=VSS spiceprefix=X b=0 m=1}
N 500 1070 500 1050 {lab=RTOP}
C {lab_pin.sym} 500 1050 3 0 {name=l181 sig_type=std_logic lab=RTOP}
N 500 1130 500 1150 {lab=RM}
C {lab_pin.sym} 500 1150 1 0 {name=l182 sig_type=std_logic lab=RM}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MVCD l="tcleval($::plutile(vco_core,vc_reset_l))" w="tcleval($::plutile(vco_core,vc_reset_w))" ng="tcleval($::plutile(vco_core,vc_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 770 460 770 {lab=VC}
C {lab_pin.sym} 460 770 0 1 {name=l900 sig_type=std_logic lab=VC}
N 420 830 460 830 {lab=VSS}
C {lab_pin.sym} 460 830 0 1 {name=l901 sig_type=std_logic lab=VSS}
N 420 800 460 800 {lab=VSS}
C {lab_pin.sym} 460 800 0 1 {name=l902 sig_type=std_logic lab=VSS}
N 380 800 340 800 {lab=ENB}
C {lab_pin.sym} 340 800 0 0 {name=l903 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 800 0 0 {name=MLS l="tcleval($::plutile(vco_core,cmp_foot_l))" w="tcleval($::plutile(vco_core,cmp_foot_w))" ng="tcleval($::plutile(vco_core,cmp_foot_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 770 710 770 {lab=CLS}
C {lab_pin.sym} 710 770 0 1 {name=l904 sig_type=std_logic lab=CLS}
N 670 830 710 830 {lab=VSS}
C {lab_pin.sym} 710 830 0 1 {name=l905 sig_type=std_logic lab=VSS}
N 670 800 710 800 {lab=VSS}
C {lab_pin.sym} 710 800 0 1 {name=l906 sig_type=std_logic lab=VSS}
N 630 800 590 800 {lab=EN}
C {lab_pin.sym} 590 800 0 0 {name=l907 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1300 0 0 {name=MIRR l="tcleval($::plutile(vco_core,bias_reset_l))" w="tcleval($::plutile(vco_core,bias_reset_w))" ng="tcleval($::plutile(vco_core,bias_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 1270 -540 1270 {lab=IREF}
C {lab_pin.sym} -540 1270 0 1 {name=l910 sig_type=std_logic lab=IREF}
N -580 1330 -540 1330 {lab=VSS}
C {lab_pin.sym} -540 1330 0 1 {name=l911 sig_type=std_logic lab=VSS}
N -580 1300 -540 1300 {lab=VSS}
C {lab_pin.sym} -540 1300 0 1 {name=l912 sig_type=std_logic lab=VSS}
N -620 1300 -660 1300 {lab=ENB}
C {lab_pin.sym} -660 1300 0 0 {name=l913 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 1300 0 0 {name=MI2R l="tcleval($::plutile(vco_core,bias_reset_l))" w="tcleval($::plutile(vco_core,bias_reset_w))" ng="tcleval($::plutile(vco_core,bias_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 1270 -290 1270 {lab=IREF2}
C {lab_pin.sym} -290 1270 0 1 {name=l914 sig_type=std_logic lab=IREF2}
N -330 1330 -290 1330 {lab=VSS}
C {lab_pin.sym} -290 1330 0 1 {name=l915 sig_type=std_logic lab=VSS}
N -330 1300 -290 1300 {lab=VSS}
C {lab_pin.sym} -290 1300 0 1 {name=l916 sig_type=std_logic lab=VSS}
N -370 1300 -410 1300 {lab=ENB}
C {lab_pin.sym} -410 1300 0 0 {name=l917 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1300 0 0 {name=MNBR l="tcleval($::plutile(vco_core,bias_reset_l))" w="tcleval($::plutile(vco_core,bias_reset_w))" ng="tcleval($::plutile(vco_core,bias_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 1270 -40 1270 {lab=NB1}
C {lab_pin.sym} -40 1270 0 1 {name=l918 sig_type=std_logic lab=NB1}
N -80 1330 -40 1330 {lab=VSS}
C {lab_pin.sym} -40 1330 0 1 {name=l919 sig_type=std_logic lab=VSS}
N -80 1300 -40 1300 {lab=VSS}
C {lab_pin.sym} -40 1300 0 1 {name=l920 sig_type=std_logic lab=VSS}
N -120 1300 -160 1300 {lab=ENB}
C {lab_pin.sym} -160 1300 0 0 {name=l921 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1300 0 0 {name=MCSR l="tcleval($::plutile(vco_core,bias_reset_l))" w="tcleval($::plutile(vco_core,bias_reset_w))" ng="tcleval($::plutile(vco_core,bias_reset_ng))" m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 1270 210 1270 {lab=CS}
C {lab_pin.sym} 210 1270 0 1 {name=l922 sig_type=std_logic lab=CS}
N 170 1330 210 1330 {lab=VSS}
C {lab_pin.sym} 210 1330 0 1 {name=l923 sig_type=std_logic lab=VSS}
N 170 1300 210 1300 {lab=VSS}
C {lab_pin.sym} 210 1300 0 1 {name=l924 sig_type=std_logic lab=VSS}
N 130 1300 90 1300 {lab=ENB}
C {lab_pin.sym} 90 1300 0 0 {name=l925 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPBU l="tcleval($::plutile(vco_core,pb_reset_l))" w="tcleval($::plutile(vco_core,pb_reset_w))" ng="tcleval($::plutile(vco_core,pb_reset_ng))" m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1270 460 1270 {lab=VDD}
C {lab_pin.sym} 460 1270 0 1 {name=l926 sig_type=std_logic lab=VDD}
N 420 1330 460 1330 {lab=PB}
C {lab_pin.sym} 460 1330 0 1 {name=l927 sig_type=std_logic lab=PB}
N 420 1300 460 1300 {lab=VDD}
C {lab_pin.sym} 460 1300 0 1 {name=l928 sig_type=std_logic lab=VDD}
N 380 1300 340 1300 {lab=EN}
C {lab_pin.sym} 340 1300 0 0 {name=l929 sig_type=std_logic lab=EN}
