** an inverter with a MiM load, for the block drawer's tests
.subckt tiny VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XCL Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
