v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 20 -10 {}
L 4 -60 30 20 30 {}
L 4 -60 -10 -60 30 {}
L 4 20 -10 20 30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
T {tap1} -55 -32 0 0 0.2 0.2 {}
T {@name} -55 35 0 0 0.2 0.2 {}
