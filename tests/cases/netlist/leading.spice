+ A B
.subckt leading A B
.ends
