v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist res_boost"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=R0 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=R1 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=B dir=inout}
L 7 -80 -10 -60 -10 {}
T {R0} -55 -16 0 0 0.15 0.15 {}
L 7 80 -10 60 -10 {}
T {R1} 55 -16 0 1 0.15 0.15 {}
L 7 -80 10 -60 10 {}
T {B} -55 4 0 0 0.15 0.15 {}
T {res_boost} -55 -52 0 0 0.2 0.2 {}
T {@name} -55 35 0 0 0.2 0.2 {}
