v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -700 -520 0 0 {name=p_vcont lab=VCONT}
C {iopin.sym} -700 -480 0 0 {name=p_pgate lab=PGATE}
C {iopin.sym} -700 -440 0 0 {name=p_ifloor lab=IFLOOR}
C {iopin.sym} -700 -400 0 0 {name=p_upon lab=UPON}
C {iopin.sym} -700 -360 0 0 {name=p_upoff lab=UPOFF}
C {iopin.sym} -700 -320 0 0 {name=p_dnon lab=DNON}
C {iopin.sym} -700 -280 0 0 {name=p_dnoff lab=DNOFF}
T {reference: a 1:20 copy of Ibias, then the floor sink added on the pMOS diode; MPC is 2.8 um wide, not 4 um: the kit model gives the narrow device about 21% more current per width than the mirror's 20 um fingers} -400 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -550 0 0 {name=MPC
L=20
W=2.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 -520 0 1 {name=l1 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -420 -550 0 0 {name=l2 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} -380 -580 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -550 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -550 0 0 {name=MNR
L=4
W=1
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
C {lab_pin.sym} -230 -580 0 1 {name=l5 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -270 -550 0 0 {name=l6 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -230 -520 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -550 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -550 0 0 {name=MNC
L=4
W=1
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
C {lab_pin.sym} -80 -580 0 1 {name=l9 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -120 -550 0 0 {name=l10 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -80 -520 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -550 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 -550 0 0 {name=MPR
L=4
W=1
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
C {lab_pin.sym} 70 -520 0 1 {name=l13 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} 30 -550 0 0 {name=l14 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} 70 -580 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 70 -550 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {UP source and DN sink} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MUP
L=4
W=1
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
C {lab_pin.sym} -380 -270 0 1 {name=l17 sig_type=std_logic lab=XUP}
C {lab_pin.sym} -420 -300 0 0 {name=l18 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -380 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -250 -300 0 0 {name=MPD
L=4
W=1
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
C {lab_pin.sym} -230 -270 0 1 {name=l21 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -270 -300 0 0 {name=l22 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -230 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MND
L=4
W=1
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
C {lab_pin.sym} -80 -330 0 1 {name=l25 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -120 -300 0 0 {name=l26 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -80 -270 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 -300 0 0 {name=MDN
L=4
W=1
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
C {lab_pin.sym} 70 -330 0 1 {name=l29 sig_type=std_logic lab=XDN}
C {lab_pin.sym} 30 -300 0 0 {name=l30 sig_type=std_logic lab=NDN}
C {lab_pin.sym} 70 -270 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {steering: the idle current flows into VDUM, which follows Vcont} -400 -150 0 0 0.3 0.3 {}
T {The switches sit in a p-well isolated by deep n-well and tied to VDUM, so that no junction on Vcont is biased.} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MSU1
L=0.15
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
C {lab_pin.sym} -380 -80 0 1 {name=l33 sig_type=std_logic lab=XUP}
C {lab_pin.sym} -420 -50 0 0 {name=l34 sig_type=std_logic lab=UPON}
C {lab_pin.sym} -380 -20 0 1 {name=l35 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} -380 -50 0 1 {name=l36 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} -250 -50 0 0 {name=MSU2
L=0.15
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
C {lab_pin.sym} -230 -80 0 1 {name=l37 sig_type=std_logic lab=XUP}
C {lab_pin.sym} -270 -50 0 0 {name=l38 sig_type=std_logic lab=UPOFF}
C {lab_pin.sym} -230 -20 0 1 {name=l39 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} -230 -50 0 1 {name=l40 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} -100 -50 0 0 {name=MSD1
L=0.15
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
C {lab_pin.sym} -80 -80 0 1 {name=l41 sig_type=std_logic lab=XDN}
C {lab_pin.sym} -120 -50 0 0 {name=l42 sig_type=std_logic lab=DNON}
C {lab_pin.sym} -80 -20 0 1 {name=l43 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} -80 -50 0 1 {name=l44 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} 50 -50 0 0 {name=MSD2
L=0.15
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
C {lab_pin.sym} 70 -80 0 1 {name=l45 sig_type=std_logic lab=XDN}
C {lab_pin.sym} 30 -50 0 0 {name=l46 sig_type=std_logic lab=DNOFF}
C {lab_pin.sym} 70 -20 0 1 {name=l47 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} 70 -50 0 1 {name=l48 sig_type=std_logic lab=VDUM}
T {VDUM follower: an lvt mirror keeps the input pair saturated at 0.24 V; its tail of twelve unit copies (12 Ip) sinks or sources the 4 Ip that idles into VDUM during a boost within 0.1 V, with an input pair of W = 16 um, L = 4 um deep in weak inversion: long, so that its drain voltages, which differ by up to 0.6 V, move its currents little, and wide, so that its source-gate voltage leaves the tail in saturation at 0.92 V, -40 C and 1.62 V} -400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 200 0 0 {name=MBT
L=4
W=12
nf=12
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
C {lab_pin.sym} -380 230 0 1 {name=l49 sig_type=std_logic lab=BT}
C {lab_pin.sym} -420 200 0 0 {name=l50 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -380 170 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 200 0 0 {name=MBA
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -230 230 0 1 {name=l53 sig_type=std_logic lab=BD}
C {lab_pin.sym} -270 200 0 0 {name=l54 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} -230 170 0 1 {name=l55 sig_type=std_logic lab=BT}
C {lab_pin.sym} -230 200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 200 0 0 {name=MBB
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 230 0 1 {name=l57 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} -120 200 0 0 {name=l58 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} -80 170 0 1 {name=l59 sig_type=std_logic lab=BT}
C {lab_pin.sym} -80 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 200 0 0 {name=MBL1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 70 170 0 1 {name=l61 sig_type=std_logic lab=BD}
C {lab_pin.sym} 30 200 0 0 {name=l62 sig_type=std_logic lab=BD}
C {lab_pin.sym} 70 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MBL2
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l65 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} 180 200 0 0 {name=l66 sig_type=std_logic lab=BD}
C {lab_pin.sym} 220 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {iopin.sym} -700 -240 0 0 {name=p_bupon lab=BUPON}
C {iopin.sym} -700 -200 0 0 {name=p_bupoff lab=BUPOFF}
C {iopin.sym} -700 -160 0 0 {name=p_bdnon lab=BDNON}
C {iopin.sym} -700 -120 0 0 {name=p_bdnoff lab=BDNOFF}
T {acquisition boost: a second UP source and DN sink of three unit copies each (3 Ip), steered and held at VDUM like the main branches, through switches three times as wide} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 380 0 0 {name=MSUB1
L=0.15
W=1.26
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
C {lab_pin.sym} -80 350 0 1 {name=l77 sig_type=std_logic lab=XUPB}
C {lab_pin.sym} -120 380 0 0 {name=l78 sig_type=std_logic lab=BUPON}
C {lab_pin.sym} -80 410 0 1 {name=l79 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} -80 380 0 1 {name=l80 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} 50 380 0 0 {name=MSUB2
L=0.15
W=1.26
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
C {lab_pin.sym} 70 350 0 1 {name=l81 sig_type=std_logic lab=XUPB}
C {lab_pin.sym} 30 380 0 0 {name=l82 sig_type=std_logic lab=BUPOFF}
C {lab_pin.sym} 70 410 0 1 {name=l83 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} 70 380 0 1 {name=l84 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MSDB1
L=0.15
W=1.26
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
C {lab_pin.sym} 220 350 0 1 {name=l85 sig_type=std_logic lab=XDNB}
C {lab_pin.sym} 180 380 0 0 {name=l86 sig_type=std_logic lab=BDNON}
C {lab_pin.sym} 220 410 0 1 {name=l87 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} 220 380 0 1 {name=l88 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/nfet_01v8.sym} 350 380 0 0 {name=MSDB2
L=0.15
W=1.26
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
C {lab_pin.sym} 370 350 0 1 {name=l89 sig_type=std_logic lab=XDNB}
C {lab_pin.sym} 330 380 0 0 {name=l90 sig_type=std_logic lab=BDNOFF}
C {lab_pin.sym} 370 410 0 1 {name=l91 sig_type=std_logic lab=VDUM}
C {lab_pin.sym} 370 380 0 1 {name=l92 sig_type=std_logic lab=VDUM}
C {sky130_fd_pr/pfet_01v8.sym} -400 520 0 0 {name=MUPB1
L=4
W=1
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
C {lab_pin.sym} -380 490 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 520 0 0 {name=l94 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -380 550 0 1 {name=l95 sig_type=std_logic lab=XUPB}
C {lab_pin.sym} -380 520 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 650 0 0 {name=MDNB1
L=4
W=1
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
C {lab_pin.sym} -380 620 0 1 {name=l97 sig_type=std_logic lab=XDNB}
C {lab_pin.sym} -420 650 0 0 {name=l98 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -380 680 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 650 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -550 520 0 0 {name=MUPB2
L=4
W=1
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
C {lab_pin.sym} -530 490 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -570 520 0 0 {name=l102 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -530 550 0 1 {name=l103 sig_type=std_logic lab=XUPB}
C {lab_pin.sym} -530 520 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -550 650 0 0 {name=MDNB2
L=4
W=1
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
C {lab_pin.sym} -530 620 0 1 {name=l105 sig_type=std_logic lab=XDNB}
C {lab_pin.sym} -570 650 0 0 {name=l106 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -530 680 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -530 650 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 520 0 0 {name=MUPB3
L=4
W=1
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
C {lab_pin.sym} -680 490 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 520 0 0 {name=l110 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} -680 550 0 1 {name=l111 sig_type=std_logic lab=XUPB}
C {lab_pin.sym} -680 520 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 650 0 0 {name=MDNB3
L=4
W=1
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
C {lab_pin.sym} -680 620 0 1 {name=l113 sig_type=std_logic lab=XDNB}
C {lab_pin.sym} -720 650 0 0 {name=l114 sig_type=std_logic lab=NDN}
C {lab_pin.sym} -680 680 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 650 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {boost source and sink: three separate unit devices each; one device of three fingers gave a ratio that moved by up to 11% with the process corner in the kit model} -400 460 0 0 0.3 0.3 {}
