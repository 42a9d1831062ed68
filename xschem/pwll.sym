v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=REFCLK dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=OVERRIDE dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=ICONST dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=RAMP dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=FB dir=inout}
L 7 -80 -50 -60 -50 {}
T {VDD} -55 -56 0 0 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
T {VSS} -55 -36 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
T {REFCLK} -55 -16 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
T {VREF} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
T {OVERRIDE} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
T {ICONST} -55 44 0 0 0.15 0.15 {}
L 7 80 -50 60 -50 {}
T {RAMP} 55 -56 0 1 0.15 0.15 {}
L 7 80 -30 60 -30 {}
T {FB} 55 -36 0 1 0.15 0.15 {}
T {pwll} -55 -92 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
