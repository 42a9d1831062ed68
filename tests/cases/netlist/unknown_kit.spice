.subckt unknown_kit A B C D
XM1 A B C D sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends
