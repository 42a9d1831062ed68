v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CK dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=R dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=QB dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 7 -80 -30 -60 -30 {}
T {CK} -55 -36 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
T {R} -55 -16 0 0 0.15 0.15 {}
L 7 80 -30 60 -30 {}
T {Q} 55 -36 0 1 0.15 0.15 {}
L 7 80 -10 60 -10 {}
T {QB} 55 -16 0 1 0.15 0.15 {}
L 7 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
T {edgeff} -55 -72 0 0 0.2 0.2 {}
T {@name} -55 55 0 0 0.2 0.2 {}
