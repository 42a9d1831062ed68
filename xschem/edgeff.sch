v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p_ck lab=CK}
C {iopin.sym} -500 -260 0 0 {name=p_r lab=R}
C {iopin.sym} -500 -220 0 0 {name=p_q lab=Q}
C {iopin.sym} -500 -100 0 0 {name=p_qb lab=QB}
C {iopin.sym} -500 -180 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p_vss lab=VSS}
T {ARM is set while CK is low and cleared by R, so that Q sets once for each rising CK edge} -300 -350 0 0 0.3 0.3 {}
C {inv1.sym} -200 -250 0 0 {name=XI}
C {lab_pin.sym} -280 -250 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -270 0 0 {name=l3 sig_type=std_logic lab=CK}
C {lab_pin.sym} -120 -270 0 1 {name=l4 sig_type=std_logic lab=CKB}
C {nor2.sym} 0 -250 0 0 {name=XA}
C {lab_pin.sym} -80 -240 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -220 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -280 0 0 {name=l7 sig_type=std_logic lab=R}
C {lab_pin.sym} -80 -260 0 0 {name=l8 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 80 -280 0 1 {name=l9 sig_type=std_logic lab=ARM}
C {nor2.sym} 250 -250 0 0 {name=XAB}
C {lab_pin.sym} 170 -240 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -280 0 0 {name=l12 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 170 -260 0 0 {name=l13 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 330 -280 0 1 {name=l14 sig_type=std_logic lab=ARMB}
T {Q is set by CK high while ARM is set, and cleared by R, which also blocks SET} -300 -100 0 0 0.3 0.3 {}
C {nor3.sym} -200 0 0 0 {name=XS}
C {lab_pin.sym} -280 20 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -40 0 0 {name=l17 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -280 -20 0 0 {name=l18 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} -280 0 0 0 {name=l19 sig_type=std_logic lab=R}
C {lab_pin.sym} -120 -40 0 1 {name=l20 sig_type=std_logic lab=SET}
C {nor2.sym} 0 0 0 0 {name=XQB}
C {lab_pin.sym} -80 10 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -30 0 0 {name=l23 sig_type=std_logic lab=SET}
C {lab_pin.sym} -80 -10 0 0 {name=l24 sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 -30 0 1 {name=l25 sig_type=std_logic lab=QB}
C {nor2.sym} 250 0 0 0 {name=XQ}
C {lab_pin.sym} 170 10 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -30 0 0 {name=l28 sig_type=std_logic lab=R}
C {lab_pin.sym} 170 -10 0 0 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} 330 -30 0 1 {name=l30 sig_type=std_logic lab=Q}
