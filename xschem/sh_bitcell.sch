v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell on the gated rails, wells on VDD and VSS} -60 -320 0 0 0.3 0.3 {}
T {PU 0.42 um, the smallest. From the bit cell
sweep, PU/PG = 1 gives a BL write trip of
503 mV mean - 3 sigma at sf, 1.62 V, -40 C
(453 mV at PU 0.84 um), and a wider PU
lowers the retention hold SNM} 60 -265 0 0 0.15 0.15 {}
T {PD 0.84 um. From the bit cell sweep, PD/PG = 2
gives read SNM 421 mV at tt and 315 mV
mean - 3 sigma at ss, 1.62 V, 125 C, and hold
SNM on 0.6/1.2 V rails of 158 mV mean - 3 sigma
at tt (82 mV at PD 0.42 um). Wider PD adds little} 60 -165 0 0 0.15 0.15 {}
T {PG 0.42 um, the smallest, sets the cell read current} 60 -30 0 0 0.15 0.15 {}
T {matches MPUL} 460 -230 0 0 0.15 0.15 {}
T {matches MPDL} 460 -130 0 0 0.15 0.15 {}
T {matches MPGL} 460 -30 0 0 0.15 0.15 {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -190 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -130 0 0 {name=p5 lab=QB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VVDD}
C {iopin.sym} -200 -70 0 0 {name=p7 lab=VVSS}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -10 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPUL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MPDL W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VVSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPGL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPUR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MPDR W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=VVSS}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPGR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
