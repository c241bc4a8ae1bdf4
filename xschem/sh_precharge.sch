v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit line precharge and equalize, on while PCHB is low} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=PCHB}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=BL}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=BLB}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPBL W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {returns a written bit line from 0 V to within 50 mV of VDD in 2 ns at ss} 160 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 170 0 0 {name=MPBLB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 140 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 80 170 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 120 200 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 120 170 0 0 {name=l8 lab=VDD}
T {matches MPBL} 160 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=MPEQ W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 310 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 80 340 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 120 370 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 120 340 0 0 {name=l12 lab=VDD}
T {equalize, half width, removes the residual split left by the two pull-ups} 160 330 0 0 0.15 0.15 {}
