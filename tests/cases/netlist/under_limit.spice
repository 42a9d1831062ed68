.subckt under_limit A B C D
XM1 A B C D sky130_fd_pr__nfet_01v8 L=9n W=1
.ends
