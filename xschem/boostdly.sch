v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p_q lab=Q}
C {iopin.sym} -700 -260 0 0 {name=p_override lab=OVERRIDE}
C {iopin.sym} -700 -220 0 0 {name=p_boost lab=BOOST}
C {iopin.sym} -700 -180 0 0 {name=p_boostb lab=BOOSTB}
C {iopin.sym} -700 -140 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -100 0 0 {name=p_vss lab=VSS}
T {boost delay: while Q is high, D charges through the resistor; BOOST rises once D passes the long-channel inverter's threshold, tb after Q, and falls with Q, which empties D at once} -400 -360 0 0 0.3 0.3 {}
C {inv1.sym} -400 -200 0 0 {name=XI1}
C {lab_pin.sym} -480 -220 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} -320 -220 0 1 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} -480 -200 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -180 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -200 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -130 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 -200 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} -130 -170 0 1 {name=l7 sig_type=std_logic lab=P}
C {lab_pin.sym} -130 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {res_boost.sym} 0 -200 0 0 {name=XR}
C {lab_pin.sym} -80 -210 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 80 -210 0 1 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} -80 -190 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CT model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 200 -170 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -200 0 0 {name=MN1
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
C {lab_pin.sym} 370 -230 0 1 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 330 -200 0 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 370 -170 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {threshold: a long-channel inverter, the pMOS wider so that it switches near half VDD} -400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 0 0 0 {name=MSP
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
C {lab_pin.sym} -130 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 0 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} -130 30 0 1 {name=l20 sig_type=std_logic lab=DB}
C {lab_pin.sym} -130 0 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=MSN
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
C {lab_pin.sym} -130 70 0 1 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} -170 100 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} -130 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {nor3.sym} 100 50 0 0 {name=XN}
C {lab_pin.sym} 20 10 0 0 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l27 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 50 0 0 {name=l28 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} 180 10 0 1 {name=l29 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 20 70 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {inv1.sym} 350 50 0 0 {name=XI2}
C {lab_pin.sym} 270 30 0 0 {name=l32 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 430 30 0 1 {name=l33 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 270 50 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 70 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {Tap cells of the gate rows, one for each that the layout places} -400 340 0 0 0.3 0.3 {}
C {tap1.sym} -400 400 0 0 {name=XT1}
C {lab_pin.sym} -480 400 0 0 {name=lt1a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 420 0 0 {name=lt1b sig_type=std_logic lab=VSS}
C {tap1.sym} -240 400 0 0 {name=XT2}
C {lab_pin.sym} -320 400 0 0 {name=lt2a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 420 0 0 {name=lt2b sig_type=std_logic lab=VSS}
