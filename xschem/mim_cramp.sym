v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mim_cramp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=T1 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=T2 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
L 7 -80 -10 -60 -10 {}
T {VSS} -55 -16 0 0 0.15 0.15 {}
L 7 80 -10 60 -10 {}
T {T1} 55 -16 0 1 0.15 0.15 {}
L 7 80 10 60 10 {}
T {T2} 55 4 0 1 0.15 0.15 {}
T {mim_cramp} -55 -52 0 0 0.2 0.2 {}
T {@name} -55 35 0 0 0.2 0.2 {}
