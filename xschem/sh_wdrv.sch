v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, NMOS pull-downs gated by WEN} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=WEN}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=BLB}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {data inverter, minimum size} 160 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {data inverter, minimum size} 680 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 170 0 0 {name=MNBLE W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 140 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 80 170 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 120 200 0 0 {name=l11 lab=NBL}
C {lab_pin.sym} 120 170 0 0 {name=l12 lab=VSS}
T {stack of two 1 um devices is 2.4 times a pass gate, flips the cell at sf, -40 C} 160 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 170 0 0 {name=MNBLD W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 140 0 0 {name=l13 lab=NBL}
C {lab_pin.sym} 600 170 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 640 200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 640 170 0 0 {name=l16 lab=VSS}
T {pulls BL low for D = 0} 680 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MNBLBE W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 310 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 120 370 0 0 {name=l19 lab=NBLB}
C {lab_pin.sym} 120 340 0 0 {name=l20 lab=VSS}
T {matches MNBLE} 160 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=MNBLBD W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 310 0 0 {name=l21 lab=NBLB}
C {lab_pin.sym} 600 340 0 0 {name=l22 lab=D}
C {lab_pin.sym} 640 370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 640 340 0 0 {name=l24 lab=VSS}
T {pulls BLB low for D = 1} 680 330 0 0 0.15 0.15 {}
