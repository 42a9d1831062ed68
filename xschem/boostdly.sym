v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=Q dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OVERRIDE dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BOOST dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BOOSTB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 -40 -60 -40 {}
T {Q} -55 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -60 -20 {}
T {OVERRIDE} -55 -26 0 0 0.15 0.15 {}
L 7 80 -40 60 -40 {}
T {BOOST} 55 -46 0 1 0.15 0.15 {}
L 7 80 -20 60 -20 {}
T {BOOSTB} 55 -26 0 1 0.15 0.15 {}
L 7 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
T {boostdly} -55 -82 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
