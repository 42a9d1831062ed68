.subckt no_length A B C D
XM1 A B C D sky130_fd_pr__pfet_01v8_lvt W=1 nf=1
.ends
