v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail decoupling, each rail against a fixed supply} -60 -360 0 0 0.3 0.3 {}
T {MDC0, about 4.9 pF from VVDD to VSS, holds the droop of VVDD in writes and reads under 30 mV (28 mV at ff)} 0 -130 0 0 0.15 0.15 {}
T {MDC1 and MDC2, about 9.8 pF from VVSS to VDD, hold the read bump of VVSS under 30 mV (29 mV at ff), where two rows of W=84 left 31 mV} 200 -100 0 0 0.15 0.15 {}
T {No capacitance between the rails, because at wake it lifts VVSS with VVDD, and the footer, sized for retention leakage, then needs 8 to 9 ns to pull it back} 0 -70 0 0 0.15 0.15 {}
T {W=91.2 (12 fingers of 7.6 um) fills the core up to its 5,000 um2; long L keeps the junctions on the rails small} 480 -200 0 0 0.15 0.15 {}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VVDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VVSS}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MDC0 W=91.2 L=7 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VVDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MDC1 W=91.2 L=7 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VVSS}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VVSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MDC2 W=91.2 L=7 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VVSS}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VVSS}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
