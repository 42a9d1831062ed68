.subckt mim_nodes A B C D
XC1 A B C sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
