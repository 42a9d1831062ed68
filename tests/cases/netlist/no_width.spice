.subckt no_width A B C D
XM1 A B C D sky130_fd_pr__nfet_01v8_lvt L=1 nf=1
.ends
