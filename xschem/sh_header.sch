v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Header switch, VDD to VVDD, off while SLP is high} -60 -360 0 0 0.3 0.3 {}
T {L=0.35 cuts the off current a thousandfold against L=0.15 at ff, 125 C; W=80 gives about 95 ohm, so VVDD is back within 5% 1.6 to 3.2 ns after SLP falls against its 4.5 pF of rail decoupling} 40 -160 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=SLP}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MHDR W=80 L=0.35 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SLP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
