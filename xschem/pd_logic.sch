v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -900 -860 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -900 -820 0 0 {name=p_refclk lab=REFCLK}
C {iopin.sym} -900 -780 0 0 {name=p_b lab=B}
C {iopin.sym} -900 -740 0 0 {name=p_override lab=OVERRIDE}
C {iopin.sym} -900 -700 0 0 {name=p_fb lab=FB}
C {iopin.sym} -900 -660 0 0 {name=p_upon lab=UPON}
C {iopin.sym} -900 -620 0 0 {name=p_upoff lab=UPOFF}
C {iopin.sym} -900 -580 0 0 {name=p_dnon lab=DNON}
C {iopin.sym} -900 -540 0 0 {name=p_dnoff lab=DNOFF}
C {iopin.sym} -900 -500 0 0 {name=p_disch lab=DISCH}
C {iopin.sym} -900 -460 0 0 {name=p_convrst lab=CONVRST}
C {iopin.sym} -900 -420 0 0 {name=p_comprst lab=COMPRST}
C {iopin.sym} -900 -380 0 0 {name=p_upq lab=UPQ}
C {iopin.sym} -900 -340 0 0 {name=p_dnq lab=DNQ}
T {falling-edge pulse CLR: REFCLK low and its delayed copy not yet low} -600 -950 0 0 0.3 0.3 {}
C {inv1.sym} -600 -850 0 0 {name=XI1}
C {lab_pin.sym} -680 -850 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -830 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -870 0 0 {name=l3 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} -520 -870 0 1 {name=l4 sig_type=std_logic lab=RCB}
C {res_biasgen.sym} -350 -850 0 0 {name=XR}
C {lab_pin.sym} -430 -860 0 0 {name=l5 sig_type=std_logic lab=RCB}
C {lab_pin.sym} -270 -860 0 1 {name=l6 sig_type=std_logic lab=RCD}
C {lab_pin.sym} -430 -840 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -850 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -880 0 1 {name=l8 sig_type=std_logic lab=RCD}
C {lab_pin.sym} -150 -820 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MSP
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -870 0 1 {name=l10 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 -900 0 0 {name=l11 sig_type=std_logic lab=RCD}
C {lab_pin.sym} 20 -930 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MSN
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 1 {name=l14 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 -800 0 0 {name=l15 sig_type=std_logic lab=RCD}
C {lab_pin.sym} 20 -770 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -800 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {inv1.sym} 200 -850 0 0 {name=XI2}
C {lab_pin.sym} 120 -850 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -830 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -870 0 0 {name=l20 sig_type=std_logic lab=DA}
C {lab_pin.sym} 280 -870 0 1 {name=l21 sig_type=std_logic lab=DLYB}
C {nor2.sym} 400 -850 0 0 {name=XCLR}
C {lab_pin.sym} 320 -840 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -820 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -880 0 0 {name=l24 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 320 -860 0 0 {name=l25 sig_type=std_logic lab=DLYB}
C {lab_pin.sym} 480 -880 0 1 {name=l26 sig_type=std_logic lab=CLR}
C {inv1.sym} 600 -850 0 0 {name=XI3}
C {lab_pin.sym} 520 -850 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -830 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -870 0 0 {name=l29 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 680 -870 0 1 {name=l30 sig_type=std_logic lab=CLRB}
T {FB buffer. FB clocks the DN flip-flop directly: CLR holds it reset, so an FB edge during CLR is lost, and FB still high when CLR ends makes no new edge} -600 -700 0 0 0.3 0.3 {}
C {inv1.sym} -600 -600 0 0 {name=XI4}
C {lab_pin.sym} -680 -600 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -580 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -620 0 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} -520 -620 0 1 {name=l34 sig_type=std_logic lab=BB}
C {inv1.sym} -400 -600 0 0 {name=XI5}
C {lab_pin.sym} -480 -600 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -580 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -620 0 0 {name=l37 sig_type=std_logic lab=BB}
C {lab_pin.sym} -320 -620 0 1 {name=l38 sig_type=std_logic lab=FB}
T {phase detector: two edge flip-flops, reset by both set or by CLR. The reset is asked for while both QB are low, so it lasts until the first flip-flop has latched clear, and five more gate delays, in which the other and both ARM nodes have cleared too} -600 -450 0 0 0.3 0.3 {}
C {edgeff.sym} -600 -350 0 0 {name=XFU}
C {lab_pin.sym} -680 -340 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -320 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -380 0 0 {name=l46 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} -680 -360 0 0 {name=l47 sig_type=std_logic lab=RST}
C {lab_pin.sym} -520 -380 0 1 {name=l48 sig_type=std_logic lab=UPQ}
C {lab_pin.sym} -520 -360 0 1 {name=l48b sig_type=std_logic lab=UFQB}
C {edgeff.sym} -350 -350 0 0 {name=XFD}
C {lab_pin.sym} -430 -340 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -430 -320 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -380 0 0 {name=l51 sig_type=std_logic lab=FB}
C {lab_pin.sym} -430 -360 0 0 {name=l52 sig_type=std_logic lab=RST}
C {lab_pin.sym} -270 -380 0 1 {name=l53 sig_type=std_logic lab=DNQ}
C {lab_pin.sym} -270 -360 0 1 {name=l53b sig_type=std_logic lab=DFQB}
C {nor2.sym} -100 -350 0 0 {name=XRS1}
C {lab_pin.sym} -180 -340 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -320 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -380 0 0 {name=l56 sig_type=std_logic lab=UFQB}
C {lab_pin.sym} -180 -360 0 0 {name=l57 sig_type=std_logic lab=DFQB}
C {lab_pin.sym} -20 -380 0 1 {name=l58 sig_type=std_logic lab=RQ}
C {inv1.sym} 100 -350 0 0 {name=XRD1}
C {lab_pin.sym} 20 -350 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -330 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -370 0 0 {name=l61 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 180 -370 0 1 {name=l62 sig_type=std_logic lab=RD1}
C {inv1.sym} 250 -350 0 0 {name=XRD2}
C {lab_pin.sym} 170 -350 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -330 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -370 0 0 {name=l65 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 330 -370 0 1 {name=l66 sig_type=std_logic lab=RD2}
C {inv1.sym} 400 -350 0 0 {name=XRD3}
C {lab_pin.sym} 320 -350 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -330 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -370 0 0 {name=l69 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 480 -370 0 1 {name=l70 sig_type=std_logic lab=RD3}
C {inv1.sym} 550 -350 0 0 {name=XRD4}
C {lab_pin.sym} 470 -350 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -330 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -370 0 0 {name=l73 sig_type=std_logic lab=RD3}
C {lab_pin.sym} 630 -370 0 1 {name=l74 sig_type=std_logic lab=RD4}
C {inv1.sym} 100 -250 0 0 {name=XRD5}
C {lab_pin.sym} 20 -250 0 0 {name=l74a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l74b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l74c sig_type=std_logic lab=RD4}
C {lab_pin.sym} 180 -270 0 1 {name=l74d sig_type=std_logic lab=RSTB2}
C {nand2.sym} 700 -350 0 0 {name=XRS2}
C {lab_pin.sym} 620 -340 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -320 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -380 0 0 {name=l77 sig_type=std_logic lab=RSTB2}
C {lab_pin.sym} 620 -360 0 0 {name=l78 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 780 -380 0 1 {name=l79 sig_type=std_logic lab=RST}
T {PHI: set by CLR, cleared by the crossing when it sets the DN flip-flop} -600 -200 0 0 0.3 0.3 {}
C {nor2.sym} -600 -100 0 0 {name=XPH}
C {lab_pin.sym} -680 -90 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -70 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -130 0 0 {name=l82 sig_type=std_logic lab=DNQ}
C {lab_pin.sym} -680 -110 0 0 {name=l83 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} -520 -130 0 1 {name=l84 sig_type=std_logic lab=PHI}
C {nor2.sym} -350 -100 0 0 {name=XPHB}
C {lab_pin.sym} -430 -90 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -430 -70 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -130 0 0 {name=l87 sig_type=std_logic lab=CLR}
C {lab_pin.sym} -430 -110 0 0 {name=l88 sig_type=std_logic lab=PHI}
C {lab_pin.sym} -270 -130 0 1 {name=l89 sig_type=std_logic lab=PHIB}
C {nand2.sym} -100 -100 0 0 {name=XDIS}
C {lab_pin.sym} -180 -90 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -130 0 0 {name=l92 sig_type=std_logic lab=PHI}
C {lab_pin.sym} -180 -110 0 0 {name=l93 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} -20 -130 0 1 {name=l94 sig_type=std_logic lab=DISCH}
C {nor2.sym} 150 -100 0 0 {name=XCV}
C {lab_pin.sym} 70 -90 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 70 -70 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -130 0 0 {name=l97 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 70 -110 0 0 {name=l98 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 230 -130 0 1 {name=l99 sig_type=std_logic lab=CVB}
C {inv1.sym} 400 -100 0 0 {name=XI6}
C {lab_pin.sym} 320 -100 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -80 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -120 0 0 {name=l102 sig_type=std_logic lab=CVB}
C {lab_pin.sym} 480 -120 0 1 {name=l103 sig_type=std_logic lab=CONVRST}
C {inv1.sym} 600 -100 0 0 {name=XI7}
C {lab_pin.sym} 520 -100 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -80 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -120 0 0 {name=l106 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 680 -120 0 1 {name=l107 sig_type=std_logic lab=PHIBB}
C {inv1.sym} 800 -100 0 0 {name=XI7B}
C {lab_pin.sym} 720 -100 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -80 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -120 0 0 {name=l110 sig_type=std_logic lab=PHIBC}
C {lab_pin.sym} 880 -120 0 1 {name=l111 sig_type=std_logic lab=COMPRST}
T {COMPRST follows PHI through a long-channel inverter, so FB stays high for a few ns after PHI clears and the DN flip-flop always latches before the comparator is reset} 1000 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MCSP
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -180 0 1 {name=lmcspd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=lmcspg sig_type=std_logic lab=PHIBB}
C {lab_pin.sym} 1020 -120 0 1 {name=lmcsps sig_type=std_logic lab=PHIBS}
C {lab_pin.sym} 1020 -150 0 1 {name=lmcspb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MCSN
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -80 0 1 {name=lmcsnd sig_type=std_logic lab=PHIBS}
C {lab_pin.sym} 980 -50 0 0 {name=lmcsng sig_type=std_logic lab=PHIBB}
C {lab_pin.sym} 1020 -20 0 1 {name=lmcsns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -50 0 1 {name=lmcsnb sig_type=std_logic lab=VSS}
C {inv1.sym} 1200 -100 0 0 {name=XI7C}
C {lab_pin.sym} 1120 -100 0 0 {name=l111c sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -80 0 0 {name=l111d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -120 0 0 {name=l111e sig_type=std_logic lab=PHIBS}
C {lab_pin.sym} 1280 -120 0 1 {name=l111f sig_type=std_logic lab=PHIBC}
T {pump steering, off while OVERRIDE is high} -600 50 0 0 0.3 0.3 {}
C {inv1.sym} -600 150 0 0 {name=XI8}
C {lab_pin.sym} -680 150 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 170 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 130 0 0 {name=l114 sig_type=std_logic lab=UPQ}
C {lab_pin.sym} -520 130 0 1 {name=l115 sig_type=std_logic lab=UPQB}
C {nor2.sym} -350 150 0 0 {name=XUP}
C {lab_pin.sym} -430 160 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -430 180 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 120 0 0 {name=l118 sig_type=std_logic lab=UPQB}
C {lab_pin.sym} -430 140 0 0 {name=l119 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} -270 120 0 1 {name=l120 sig_type=std_logic lab=UPON}
C {inv1.sym} -100 150 0 0 {name=XI9}
C {lab_pin.sym} -180 150 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 170 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l123 sig_type=std_logic lab=UPON}
C {lab_pin.sym} -20 130 0 1 {name=l124 sig_type=std_logic lab=UPOFF}
C {inv1.sym} 150 150 0 0 {name=XI10}
C {lab_pin.sym} 70 150 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 70 170 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 130 0 0 {name=l127 sig_type=std_logic lab=DNQ}
C {lab_pin.sym} 230 130 0 1 {name=l128 sig_type=std_logic lab=DNQB}
C {nor2.sym} 400 150 0 0 {name=XDN}
C {lab_pin.sym} 320 160 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 180 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=l131 sig_type=std_logic lab=DNQB}
C {lab_pin.sym} 320 140 0 0 {name=l132 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} 480 120 0 1 {name=l133 sig_type=std_logic lab=DNON}
C {inv1.sym} 650 150 0 0 {name=XI11}
C {lab_pin.sym} 570 150 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 170 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 130 0 0 {name=l136 sig_type=std_logic lab=DNON}
C {lab_pin.sym} 730 130 0 1 {name=l137 sig_type=std_logic lab=DNOFF}
C {iopin.sym} -900 -300 0 0 {name=p_bupon lab=BUPON}
C {iopin.sym} -900 -260 0 0 {name=p_bupoff lab=BUPOFF}
C {iopin.sym} -900 -220 0 0 {name=p_bdnon lab=BDNON}
C {iopin.sym} -900 -180 0 0 {name=p_bdnoff lab=BDNOFF}
T {acquisition boost: BOOST_UP once UP has lasted tb, cleared with UP; BOOST_DN likewise from DN; OVERRIDE holds both low} -400 250 0 0 0.3 0.3 {}
C {boostdly.sym} -300 350 0 0 {name=XBU}
C {lab_pin.sym} -380 310 0 0 {name=l138 sig_type=std_logic lab=UPQ}
C {lab_pin.sym} -380 330 0 0 {name=l139 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} -220 310 0 1 {name=l140 sig_type=std_logic lab=BUPON}
C {lab_pin.sym} -220 330 0 1 {name=l141 sig_type=std_logic lab=BUPOFF}
C {lab_pin.sym} -380 370 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 390 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {boostdly.sym} 100 350 0 0 {name=XBD}
C {lab_pin.sym} 20 310 0 0 {name=l144 sig_type=std_logic lab=DNQ}
C {lab_pin.sym} 20 330 0 0 {name=l145 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} 180 310 0 1 {name=l146 sig_type=std_logic lab=BDNON}
C {lab_pin.sym} 180 330 0 1 {name=l147 sig_type=std_logic lab=BDNOFF}
C {lab_pin.sym} 20 370 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {Tap cells of the gate rows, one for each that the layout places} -400 540 0 0 0.3 0.3 {}
C {tap1.sym} -400 600 0 0 {name=XT1}
C {lab_pin.sym} -480 600 0 0 {name=lt1a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 620 0 0 {name=lt1b sig_type=std_logic lab=VSS}
C {tap1.sym} -240 600 0 0 {name=XT2}
C {lab_pin.sym} -320 600 0 0 {name=lt2a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 620 0 0 {name=lt2b sig_type=std_logic lab=VSS}
C {tap1.sym} -80 600 0 0 {name=XT3}
C {lab_pin.sym} -160 600 0 0 {name=lt3a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 620 0 0 {name=lt3b sig_type=std_logic lab=VSS}
C {tap1.sym} 80 600 0 0 {name=XT4}
C {lab_pin.sym} 0 600 0 0 {name=lt4a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 620 0 0 {name=lt4b sig_type=std_logic lab=VSS}
C {tap1.sym} 240 600 0 0 {name=XT5}
C {lab_pin.sym} 160 600 0 0 {name=lt5a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 620 0 0 {name=lt5b sig_type=std_logic lab=VSS}
C {tap1.sym} 400 600 0 0 {name=XT6}
C {lab_pin.sym} 320 600 0 0 {name=lt6a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 620 0 0 {name=lt6b sig_type=std_logic lab=VSS}
C {tap1.sym} 560 600 0 0 {name=XT7}
C {lab_pin.sym} 480 600 0 0 {name=lt7a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 620 0 0 {name=lt7b sig_type=std_logic lab=VSS}
C {tap1.sym} 720 600 0 0 {name=XT8}
C {lab_pin.sym} 640 600 0 0 {name=lt8a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 620 0 0 {name=lt8b sig_type=std_logic lab=VSS}
C {tap1.sym} 880 600 0 0 {name=XT9}
C {lab_pin.sym} 800 600 0 0 {name=lt9a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 620 0 0 {name=lt9b sig_type=std_logic lab=VSS}
C {tap1.sym} 1040 600 0 0 {name=XT10}
C {lab_pin.sym} 960 600 0 0 {name=lt10a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 620 0 0 {name=lt10b sig_type=std_logic lab=VSS}
