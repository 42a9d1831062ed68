.subckt resistor A B C D
R1 A B 10k
.ends
