** an inverter with a resistor load, for the block drawer's edge column
.subckt tiny VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XR VDD Y VSS res_mid
.ends
