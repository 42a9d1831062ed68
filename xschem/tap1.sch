v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate tie of a row of gate cells, with a small decoupling nfet} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p_vss lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
