v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VVDD follower for retention} -60 -360 0 0 0.3 0.3 {}
T {native device sources the array current with VVDD 0 to 0.4 V above VGP at 27 C; the model bins stop at L=0.9} 40 -160 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=VGP}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -200 0 0 {name=MVF W=5 L=0.7 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VGP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
