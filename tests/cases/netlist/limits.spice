.subckt limits A B
XM1 A B A B sky130_fd_pr__nfet_01v8 L=10n W=0.01 nf=1 m=1 mult=1.0
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
