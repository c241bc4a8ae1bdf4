v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bit line periphery: precharge, RWL gate load and the SAE detector and driver} -60 -200 0 0 0.3 0.3 {}
T {gate load, with the eight pass gates of the four driven replica cells in sh_core RWL carries as many as a WL} 1200 840 0 0 0.15 0.15 {}
T {precharge, matches MPBL} 160 1690 0 0 0.15 0.15 {}
T {precharge, half width, stands in for the equalize device on a bit line} 680 1690 0 0 0.15 0.15 {}
T {junction of the write driver, held off} 1200 1690 0 0 0.15 0.15 {}
T {stands in for the sense amplifier latch seen through its isolation} 1720 1690 0 0 0.15 0.15 {}
T {RBL detector, trips near VDD/2. hvt, off in retention} 2240 1690 0 0 0.15 0.15 {}
T {RBL detector} 2760 1690 0 0 0.15 0.15 {}
T {stage gain of about 3} 160 1860 0 0 0.15 0.15 {}
T {stage gain of about 3} 680 1860 0 0 0.15 0.15 {}
T {SAE driver into 16 sense tails and wire, about 130 fF. hvt, since SAE is low in retention: W=8 gives about the drive of a 6 um standard pfet at ss and leaks 0.8 nA at ff, 125 C instead of 1.0 uA} 1200 1860 0 0 0.15 0.15 {}
T {SAE driver pull-down} 1720 1860 0 0 0.15 0.15 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=RWL}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=RBL}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=PCHB}
C {opin.sym} -400 -70 0 0 {name=p4 lab=SAE}
C {iopin.sym} -400 -10 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 850 0 0 {name=MLD0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 820 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1120 850 0 0 {name=l130 lab=RWL}
C {lab_pin.sym} 1160 880 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1160 850 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 850 0 0 {name=MLD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 820 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1640 850 0 0 {name=l134 lab=RWL}
C {lab_pin.sym} 1680 880 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1680 850 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 850 0 0 {name=MLD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 820 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2160 850 0 0 {name=l138 lab=RWL}
C {lab_pin.sym} 2200 880 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2200 850 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 850 0 0 {name=MLD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 820 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 2680 850 0 0 {name=l142 lab=RWL}
C {lab_pin.sym} 2720 880 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2720 850 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1020 0 0 {name=MLD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 990 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 80 1020 0 0 {name=l146 lab=RWL}
C {lab_pin.sym} 120 1050 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 120 1020 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1020 0 0 {name=MLD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 990 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 600 1020 0 0 {name=l150 lab=RWL}
C {lab_pin.sym} 640 1050 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 640 1020 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1020 0 0 {name=MLD6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 990 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1120 1020 0 0 {name=l154 lab=RWL}
C {lab_pin.sym} 1160 1050 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1160 1020 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1020 0 0 {name=MLD7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 990 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1640 1020 0 0 {name=l158 lab=RWL}
C {lab_pin.sym} 1680 1050 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1680 1020 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1020 0 0 {name=MLD8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 990 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2160 1020 0 0 {name=l162 lab=RWL}
C {lab_pin.sym} 2200 1050 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2200 1020 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1020 0 0 {name=MLD9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 990 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2680 1020 0 0 {name=l166 lab=RWL}
C {lab_pin.sym} 2720 1050 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2720 1020 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1190 0 0 {name=MLD10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1160 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 80 1190 0 0 {name=l170 lab=RWL}
C {lab_pin.sym} 120 1220 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 120 1190 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1190 0 0 {name=MLD11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1160 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 600 1190 0 0 {name=l174 lab=RWL}
C {lab_pin.sym} 640 1220 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 640 1190 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1190 0 0 {name=MLD12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1160 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1120 1190 0 0 {name=l178 lab=RWL}
C {lab_pin.sym} 1160 1220 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1160 1190 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1190 0 0 {name=MLD13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1160 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1640 1190 0 0 {name=l182 lab=RWL}
C {lab_pin.sym} 1680 1220 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1680 1190 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1190 0 0 {name=MLD14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 1160 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2160 1190 0 0 {name=l186 lab=RWL}
C {lab_pin.sym} 2200 1220 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2200 1190 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1190 0 0 {name=MLD15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1160 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2680 1190 0 0 {name=l190 lab=RWL}
C {lab_pin.sym} 2720 1220 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2720 1190 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1360 0 0 {name=MLD16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1330 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 80 1360 0 0 {name=l194 lab=RWL}
C {lab_pin.sym} 120 1390 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 120 1360 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1360 0 0 {name=MLD17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1330 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 600 1360 0 0 {name=l198 lab=RWL}
C {lab_pin.sym} 640 1390 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 640 1360 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1360 0 0 {name=MLD18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1330 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1120 1360 0 0 {name=l202 lab=RWL}
C {lab_pin.sym} 1160 1390 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1160 1360 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1360 0 0 {name=MLD19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1330 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1640 1360 0 0 {name=l206 lab=RWL}
C {lab_pin.sym} 1680 1390 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1680 1360 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1360 0 0 {name=MLD20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 1330 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 2160 1360 0 0 {name=l210 lab=RWL}
C {lab_pin.sym} 2200 1390 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 2200 1360 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1360 0 0 {name=MLD21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1330 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 2680 1360 0 0 {name=l214 lab=RWL}
C {lab_pin.sym} 2720 1390 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2720 1360 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1530 0 0 {name=MLD22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1500 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 80 1530 0 0 {name=l218 lab=RWL}
C {lab_pin.sym} 120 1560 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 120 1530 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1530 0 0 {name=MLD23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1500 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 600 1530 0 0 {name=l222 lab=RWL}
C {lab_pin.sym} 640 1560 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 640 1530 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MPPC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1670 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 80 1700 0 0 {name=l242 lab=PCHB}
C {lab_pin.sym} 120 1730 0 0 {name=l243 lab=RBL}
C {lab_pin.sym} 120 1700 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=MPEQ W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1670 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 600 1700 0 0 {name=l246 lab=PCHB}
C {lab_pin.sym} 640 1730 0 0 {name=l247 lab=RBL}
C {lab_pin.sym} 640 1700 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1700 0 0 {name=MNWD W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1670 0 0 {name=l249 lab=RBL}
C {lab_pin.sym} 1120 1700 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1160 1730 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1160 1700 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1700 0 0 {name=MNSA W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1670 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 1640 1700 0 0 {name=l254 lab=RBL}
C {lab_pin.sym} 1680 1730 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1680 1700 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 1700 0 0 {name=MPS1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2200 1670 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 2160 1700 0 0 {name=l258 lab=RBL}
C {lab_pin.sym} 2200 1730 0 0 {name=l259 lab=RS1}
C {lab_pin.sym} 2200 1700 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1700 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1670 0 0 {name=l261 lab=RS1}
C {lab_pin.sym} 2680 1700 0 0 {name=l262 lab=RBL}
C {lab_pin.sym} 2720 1730 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2720 1700 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1870 0 0 {name=MPS2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1840 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 80 1870 0 0 {name=l266 lab=RS1}
C {lab_pin.sym} 120 1900 0 0 {name=l267 lab=RS2}
C {lab_pin.sym} 120 1870 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1870 0 0 {name=MNS2 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1840 0 0 {name=l269 lab=RS2}
C {lab_pin.sym} 600 1870 0 0 {name=l270 lab=RS1}
C {lab_pin.sym} 640 1900 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 640 1870 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 1870 0 0 {name=MPS3 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1840 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1120 1870 0 0 {name=l274 lab=RS2}
C {lab_pin.sym} 1160 1900 0 0 {name=l275 lab=SAE}
C {lab_pin.sym} 1160 1870 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1870 0 0 {name=MNS3 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1840 0 0 {name=l277 lab=SAE}
C {lab_pin.sym} 1640 1870 0 0 {name=l278 lab=RS2}
C {lab_pin.sym} 1680 1900 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1680 1870 0 0 {name=l280 lab=VSS}
