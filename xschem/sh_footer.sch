v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Footer switch, VVSS to VSS, off while SLPB is low} -60 -360 0 0 0.3 0.3 {}
T {VVSS sits 10 to 250 mV above VSS in retention, where a stack gains little, so W sets the leakage; W=8 keeps it below 1/5 of the clamped array at every corner at 27 and 125 C} 40 -160 0 0 0.15 0.15 {}
T {matches MFTT, about 210 ohm for the pair; the rail decoupling carries the read current} 240 -160 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=SLPB}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VVSS}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MFTT W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VVSS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SLPB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MFTB W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=SLPB}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
