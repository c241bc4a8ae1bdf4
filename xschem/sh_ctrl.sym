v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -272 0 0 0.2 0.2 {}
P 4 5 130 -260 -130 -260 -130 260 130 260 130 -260 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=CLK dir=in}
L 4 -150 -250 -130 -250 {}
T {CLK} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=EN dir=in}
L 4 -150 -230 -130 -230 {}
T {EN} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=WE dir=in}
L 4 -150 -210 -130 -210 {}
T {WE} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=A0 dir=in}
L 4 -150 -190 -130 -190 {}
T {A0} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=A1 dir=in}
L 4 -150 -170 -130 -170 {}
T {A1} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=A2 dir=in}
L 4 -150 -150 -130 -150 {}
T {A2} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=A3 dir=in}
L 4 -150 -130 -130 -130 {}
T {A3} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=D0 dir=in}
L 4 -150 -110 -130 -110 {}
T {D0} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=D1 dir=in}
L 4 -150 -90 -130 -90 {}
T {D1} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=D2 dir=in}
L 4 -150 -70 -130 -70 {}
T {D2} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=D3 dir=in}
L 4 -150 -50 -130 -50 {}
T {D3} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=D4 dir=in}
L 4 -150 -30 -130 -30 {}
T {D4} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=D5 dir=in}
L 4 -150 -10 -130 -10 {}
T {D5} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=D6 dir=in}
L 4 -150 10 -130 10 {}
T {D6} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=D7 dir=in}
L 4 -150 30 -130 30 {}
T {D7} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=D8 dir=in}
L 4 -150 50 -130 50 {}
T {D8} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=D9 dir=in}
L 4 -150 70 -130 70 {}
T {D9} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=D10 dir=in}
L 4 -150 90 -130 90 {}
T {D10} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=D11 dir=in}
L 4 -150 110 -130 110 {}
T {D11} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=D12 dir=in}
L 4 -150 130 -130 130 {}
T {D12} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=D13 dir=in}
L 4 -150 150 -130 150 {}
T {D13} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=D14 dir=in}
L 4 -150 170 -130 170 {}
T {D14} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=D15 dir=in}
L 4 -150 190 -130 190 {}
T {D15} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=SLP dir=in}
L 4 -150 210 -130 210 {}
T {SLP} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=SAE dir=in}
L 4 -150 230 -130 230 {}
T {SAE} -125 226 0 0 0.2 0.2 {}
B 5 147.5 -252.5 152.5 -247.5 {name=AQ0 dir=out}
L 4 130 -250 150 -250 {}
T {AQ0} 125 -254 0 1 0.2 0.2 {}
B 5 147.5 -232.5 152.5 -227.5 {name=AQ1 dir=out}
L 4 130 -230 150 -230 {}
T {AQ1} 125 -234 0 1 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=AQ2 dir=out}
L 4 130 -210 150 -210 {}
T {AQ2} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=AQ3 dir=out}
L 4 130 -190 150 -190 {}
T {AQ3} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=DQ0 dir=out}
L 4 130 -170 150 -170 {}
T {DQ0} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=DQ1 dir=out}
L 4 130 -150 150 -150 {}
T {DQ1} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=DQ2 dir=out}
L 4 130 -130 150 -130 {}
T {DQ2} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=DQ3 dir=out}
L 4 130 -110 150 -110 {}
T {DQ3} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=DQ4 dir=out}
L 4 130 -90 150 -90 {}
T {DQ4} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=DQ5 dir=out}
L 4 130 -70 150 -70 {}
T {DQ5} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=DQ6 dir=out}
L 4 130 -50 150 -50 {}
T {DQ6} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=DQ7 dir=out}
L 4 130 -30 150 -30 {}
T {DQ7} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=DQ8 dir=out}
L 4 130 -10 150 -10 {}
T {DQ8} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=DQ9 dir=out}
L 4 130 10 150 10 {}
T {DQ9} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=DQ10 dir=out}
L 4 130 30 150 30 {}
T {DQ10} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=DQ11 dir=out}
L 4 130 50 150 50 {}
T {DQ11} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=DQ12 dir=out}
L 4 130 70 150 70 {}
T {DQ12} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=DQ13 dir=out}
L 4 130 90 150 90 {}
T {DQ13} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=DQ14 dir=out}
L 4 130 110 150 110 {}
T {DQ14} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=DQ15 dir=out}
L 4 130 130 150 130 {}
T {DQ15} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=WLEN dir=out}
L 4 130 150 150 150 {}
T {WLEN} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=RWL dir=out}
L 4 130 170 150 170 {}
T {RWL} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=PCHB dir=out}
L 4 130 190 150 190 {}
T {PCHB} 125 186 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=WEN dir=out}
L 4 130 210 150 210 {}
T {WEN} 125 206 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=VDD dir=inout}
L 7 130 230 150 230 {}
T {VDD} 125 226 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=VSS dir=inout}
L 7 130 250 150 250 {}
T {VSS} 125 246 0 1 0.2 0.2 {}
