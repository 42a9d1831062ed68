.subckt garbled_quote A B C D
XM1 A B C D sky130_fd_pr__nfet_01v8 L=1 W=1 ad='int((nf+1)/2 * W
.ends
