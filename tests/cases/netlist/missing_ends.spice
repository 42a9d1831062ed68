.subckt missing_ends A B
XM1 A B A B sky130_fd_pr__nfet_01v8 L=1 W=1
