.subckt twice A B C D
XM1 A B C D sky130_fd_pr__nfet_01v8 L=1 W=1 w=2
.ends
