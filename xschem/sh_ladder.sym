v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -192 0 0 0.2 0.2 {}
P 4 5 130 -180 -130 -180 -130 180 130 180 130 -180 {}
B 5 147.5 -172.5 152.5 -167.5 {name=VDD dir=inout}
L 7 130 -170 150 -170 {}
T {VDD} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=VSS dir=inout}
L 7 130 -150 150 -150 {}
T {VSS} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=P0 dir=out}
L 4 130 -130 150 -130 {}
T {P0} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=P1 dir=out}
L 4 130 -110 150 -110 {}
T {P1} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=P2 dir=out}
L 4 130 -90 150 -90 {}
T {P2} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=P3 dir=out}
L 4 130 -70 150 -70 {}
T {P3} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=P4 dir=out}
L 4 130 -50 150 -50 {}
T {P4} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=P5 dir=out}
L 4 130 -30 150 -30 {}
T {P5} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=P6 dir=out}
L 4 130 -10 150 -10 {}
T {P6} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=P7 dir=out}
L 4 130 10 150 10 {}
T {P7} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=N0 dir=out}
L 4 130 30 150 30 {}
T {N0} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=N1 dir=out}
L 4 130 50 150 50 {}
T {N1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=N2 dir=out}
L 4 130 70 150 70 {}
T {N2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=N3 dir=out}
L 4 130 90 150 90 {}
T {N3} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=N4 dir=out}
L 4 130 110 150 110 {}
T {N4} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=N5 dir=out}
L 4 130 130 150 130 {}
T {N5} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=N6 dir=out}
L 4 130 150 150 150 {}
T {N6} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=N7 dir=out}
L 4 130 170 150 170 {}
T {N7} 125 166 0 1 0.2 0.2 {}
