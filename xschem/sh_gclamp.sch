v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VVSS follower for retention, own n-well on VVSS} -60 -360 0 0 0.3 0.3 {}
T {well tied to the source removes body effect, so VVSS sits one Vsg above VGN} 40 -160 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=VGN}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VVSS}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MGF W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VVSS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VGN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VVSS}
