v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail decoupling between VVDD and VVSS} -60 -360 0 0 0.3 0.3 {}
T {two gates of 588 um2 give about 9 pF, so the charge of one read or write of a row moves a rail by less than 30 mV} 40 -160 0 0 0.15 0.15 {}
T {long L keeps the source and drain junctions on VVSS small} 240 -160 0 0 0.15 0.15 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VVDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VVSS}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MDC0 W=84 L=7 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VVSS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VVDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VVSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MDC1 W=84 L=7 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VVSS}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VVDD}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VVSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
