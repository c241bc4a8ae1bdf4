v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -202 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 190 130 190 130 -190 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=TRIM0 dir=in}
L 4 -150 -180 -130 -180 {}
T {TRIM0} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=TRIM1 dir=in}
L 4 -150 -160 -130 -160 {}
T {TRIM1} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=TRIM2 dir=in}
L 4 -150 -140 -130 -140 {}
T {TRIM2} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=P0 dir=in}
L 4 -150 -120 -130 -120 {}
T {P0} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=P1 dir=in}
L 4 -150 -100 -130 -100 {}
T {P1} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=P2 dir=in}
L 4 -150 -80 -130 -80 {}
T {P2} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=P3 dir=in}
L 4 -150 -60 -130 -60 {}
T {P3} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=P4 dir=in}
L 4 -150 -40 -130 -40 {}
T {P4} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=P5 dir=in}
L 4 -150 -20 -130 -20 {}
T {P5} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=P6 dir=in}
L 4 -150 0 -130 0 {}
T {P6} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=P7 dir=in}
L 4 -150 20 -130 20 {}
T {P7} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=N0 dir=in}
L 4 -150 40 -130 40 {}
T {N0} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=N1 dir=in}
L 4 -150 60 -130 60 {}
T {N1} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=N2 dir=in}
L 4 -150 80 -130 80 {}
T {N2} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=N3 dir=in}
L 4 -150 100 -130 100 {}
T {N3} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=N4 dir=in}
L 4 -150 120 -130 120 {}
T {N4} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=N5 dir=in}
L 4 -150 140 -130 140 {}
T {N5} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=N6 dir=in}
L 4 -150 160 -130 160 {}
T {N6} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=N7 dir=in}
L 4 -150 180 -130 180 {}
T {N7} -125 176 0 0 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=VGP dir=out}
L 4 130 -180 150 -180 {}
T {VGP} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=VGN dir=out}
L 4 130 -160 150 -160 {}
T {VGN} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VDD dir=inout}
L 7 130 -140 150 -140 {}
T {VDD} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VSS dir=inout}
L 7 130 -120 150 -120 {}
T {VSS} 125 -124 0 1 0.2 0.2 {}
