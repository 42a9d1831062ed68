.subckt mult A B C D
XM1 A B C D sky130_fd_pr__pfet_01v8 L=1 W=1 mult=2
.ends
