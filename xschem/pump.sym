v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 170 60 170 {}
L 4 -60 -90 -60 170 {}
L 4 60 -90 60 170 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=VCONT dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PGATE dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IFLOOR dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=UPON dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=UPOFF dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=DNON dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=DNOFF dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=BUPON dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=BUPOFF dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=BDNON dir=inout}
B 5 -82.5 147.5 -77.5 152.5 {name=BDNOFF dir=inout}
L 7 -80 -70 -60 -70 {}
T {VDD} -55 -76 0 0 0.15 0.15 {}
L 7 -80 -50 -60 -50 {}
T {VSS} -55 -56 0 0 0.15 0.15 {}
L 7 80 -70 60 -70 {}
T {VCONT} 55 -76 0 1 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
T {PGATE} -55 -36 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
T {IFLOOR} -55 -16 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
T {UPON} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
T {UPOFF} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
T {DNON} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
T {DNOFF} -55 64 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
T {BUPON} -55 84 0 0 0.15 0.15 {}
L 7 -80 110 -60 110 {}
T {BUPOFF} -55 104 0 0 0.15 0.15 {}
L 7 -80 130 -60 130 {}
T {BDNON} -55 124 0 0 0.15 0.15 {}
L 7 -80 150 -60 150 {}
T {BDNOFF} -55 144 0 0 0.15 0.15 {}
T {pump} -55 -112 0 0 0.2 0.2 {}
T {@name} -55 175 0 0 0.2 0.2 {}
