v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word line driver, NAND2 and inverter, WL = A and B} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=B}
C {opin.sym} -400 -90 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {NAND pull-up, loads only the WL inverter} 160 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VDD}
T {matches MPA} 680 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 170 0 0 {name=MNA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 140 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 80 170 0 0 {name=l10 lab=A}
C {lab_pin.sym} 120 200 0 0 {name=l11 lab=NS}
C {lab_pin.sym} 120 170 0 0 {name=l12 lab=VSS}
T {stacked pull-down, its fall starts WL rise} 160 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 170 0 0 {name=MNB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 140 0 0 {name=l13 lab=NS}
C {lab_pin.sym} 600 170 0 0 {name=l14 lab=B}
C {lab_pin.sym} 640 200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 640 170 0 0 {name=l16 lab=VSS}
T {matches MNA} 680 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 340 0 0 {name=MPW W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 310 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 120 370 0 0 {name=l19 lab=WL}
C {lab_pin.sym} 120 340 0 0 {name=l20 lab=VDD}
T {hvt, off in retention: 0.4 nA at ff, 125 C against 0.55 uA for a 3 um standard pfet. W=4 keeps WL rise below 0.5 ns at ss into 34 pass gates and wire, about 40 fF} 160 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=MNW W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 310 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 600 340 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 640 370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 640 340 0 0 {name=l24 lab=VSS}
T {WL fall ends the read pulse at SAE, 1 um keeps it near the rise} 680 330 0 0 0.15 0.15 {}
