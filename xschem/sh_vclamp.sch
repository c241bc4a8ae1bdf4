v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VVDD follower for retention} -60 -360 0 0 0.3 0.3 {}
T {16 fingers of W=0.42 L=0.8, a characterised bin of the nvt device; the binned library refuses other sizes such as W=5 L=0.7} 40 -420 0 0 0.15 0.15 {}
T {native device sources the array current with VVDD 0 to 0.35 V above VGP; L=0.8 keeps that offset within 40 mV of the old W=5 L=0.7 device, where W=4 L=0.5 would sit 250 mV higher} 40 -390 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=VGP}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -200 0 0 {name=MVF0 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VGP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -200 0 0 {name=MVF1 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VGP}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VVDD}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -200 0 0 {name=MVF2 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VGP}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VVDD}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -200 0 0 {name=MVF3 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=VGP}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=VVDD}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -200 0 0 {name=MVF4 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=VGP}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=VVDD}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -200 0 0 {name=MVF5 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=VGP}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=VVDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 -200 0 0 {name=MVF6 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=VGP}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=VVDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 -200 0 0 {name=MVF7 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l30 lab=VGP}
C {lab_pin.sym} 1420 -170 0 0 {name=l31 lab=VVDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -40 0 0 {name=MVF8 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l34 lab=VGP}
C {lab_pin.sym} 20 -10 0 0 {name=l35 lab=VVDD}
C {lab_pin.sym} 20 -40 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -40 0 0 {name=MVF9 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -70 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l38 lab=VGP}
C {lab_pin.sym} 220 -10 0 0 {name=l39 lab=VVDD}
C {lab_pin.sym} 220 -40 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -40 0 0 {name=MVF10 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -70 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -40 0 0 {name=l42 lab=VGP}
C {lab_pin.sym} 420 -10 0 0 {name=l43 lab=VVDD}
C {lab_pin.sym} 420 -40 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -40 0 0 {name=MVF11 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -70 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 -40 0 0 {name=l46 lab=VGP}
C {lab_pin.sym} 620 -10 0 0 {name=l47 lab=VVDD}
C {lab_pin.sym} 620 -40 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -40 0 0 {name=MVF12 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -70 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -40 0 0 {name=l50 lab=VGP}
C {lab_pin.sym} 820 -10 0 0 {name=l51 lab=VVDD}
C {lab_pin.sym} 820 -40 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -40 0 0 {name=MVF13 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -70 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -40 0 0 {name=l54 lab=VGP}
C {lab_pin.sym} 1020 -10 0 0 {name=l55 lab=VVDD}
C {lab_pin.sym} 1020 -40 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 -40 0 0 {name=MVF14 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -70 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -40 0 0 {name=l58 lab=VGP}
C {lab_pin.sym} 1220 -10 0 0 {name=l59 lab=VVDD}
C {lab_pin.sym} 1220 -40 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 -40 0 0 {name=MVF15 W=0.42 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -70 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 -40 0 0 {name=l62 lab=VGP}
C {lab_pin.sym} 1420 -10 0 0 {name=l63 lab=VVDD}
C {lab_pin.sym} 1420 -40 0 0 {name=l64 lab=VSS}
