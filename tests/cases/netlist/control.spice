.subckt control A B C D
.param wide=2
.ends
