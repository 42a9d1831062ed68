v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ramp_trim"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=T dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
L 7 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.15 0.15 {}
L 7 80 0 60 0 {}
T {T} 55 -6 0 1 0.15 0.15 {}
T {ramp_trim} -55 -42 0 0 0.2 0.2 {}
T {@name} -55 25 0 0 0.2 0.2 {}
