.subckt instance_multiplier A B C D
XU1 A B C diffpair_plvt_ota m=2
.ends
