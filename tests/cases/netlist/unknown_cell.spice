.subckt unknown_cell A B C D
XU1 A B C mystery_cell
.ends
