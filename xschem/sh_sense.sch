v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier with bit line isolation and tail enable, gated NOR output latch} -60 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -70 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPIL W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=SL}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {isolation, the latch follows BL until SAE rises, then is cut off from it} 160 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPIR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=SR}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VDD}
T {matches MPIL} 680 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MNXL W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 0 {name=l9 lab=SL}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=SR}
C {lab_pin.sym} 1160 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=VSS}
T {latch NMOS, 1 um2, dominates the offset, sigma 7 mV over 20 tt_mm seeds} 1200 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=MNXR W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 lab=SR}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=SL}
C {lab_pin.sym} 1680 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1680 0 0 0 {name=l16 lab=VSS}
T {matches MNXL} 1720 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 170 0 0 {name=MPXL W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 140 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 170 0 0 {name=l18 lab=SR}
C {lab_pin.sym} 120 200 0 0 {name=l19 lab=SL}
C {lab_pin.sym} 120 170 0 0 {name=l20 lab=VDD}
T {latch PMOS, long, a minor part of the offset} 160 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 170 0 0 {name=MPXR W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 140 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 600 170 0 0 {name=l22 lab=SL}
C {lab_pin.sym} 640 200 0 0 {name=l23 lab=SR}
C {lab_pin.sym} 640 170 0 0 {name=l24 lab=VDD}
T {matches MPXL} 680 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 170 0 0 {name=MNT W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 140 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1120 170 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 1160 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1160 170 0 0 {name=l28 lab=VSS}
T {tail, resolves 100 mV within 0.5 ns at ss} 1200 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 170 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 140 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1640 170 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 1680 200 0 0 {name=l31 lab=SAEB}
C {lab_pin.sym} 1680 170 0 0 {name=l32 lab=VDD}
T {local SAE inverter} 1720 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 310 0 0 {name=l33 lab=SAEB}
C {lab_pin.sym} 80 340 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 120 370 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 340 0 0 {name=l36 lab=VSS}
T {local SAE inverter} 160 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 340 0 0 {name=MPGLA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 310 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 600 340 0 0 {name=l38 lab=SAEB}
C {lab_pin.sym} 640 370 0 0 {name=l39 lab=PGL}
C {lab_pin.sym} 640 340 0 0 {name=l40 lab=VDD}
T {gate, the latch can set DOUT only while SAE is high, never in a write} 680 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 340 0 0 {name=MPGLB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 310 0 0 {name=l41 lab=PGL}
C {lab_pin.sym} 1120 340 0 0 {name=l42 lab=SL}
C {lab_pin.sym} 1160 370 0 0 {name=l43 lab=RL}
C {lab_pin.sym} 1160 340 0 0 {name=l44 lab=VDD}
T {gate stack} 1200 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 340 0 0 {name=MNGLA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 310 0 0 {name=l45 lab=RL}
C {lab_pin.sym} 1640 340 0 0 {name=l46 lab=SL}
C {lab_pin.sym} 1680 370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1680 340 0 0 {name=l48 lab=VSS}
T {gate} 1720 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 510 0 0 {name=MNGLB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 480 0 0 {name=l49 lab=RL}
C {lab_pin.sym} 80 510 0 0 {name=l50 lab=SAEB}
C {lab_pin.sym} 120 540 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 510 0 0 {name=l52 lab=VSS}
T {gate} 160 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 510 0 0 {name=MPGRA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 480 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 600 510 0 0 {name=l54 lab=SAEB}
C {lab_pin.sym} 640 540 0 0 {name=l55 lab=PGR}
C {lab_pin.sym} 640 510 0 0 {name=l56 lab=VDD}
T {matches MPGLA, equal load on SL and SR} 680 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 510 0 0 {name=MPGRB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 480 0 0 {name=l57 lab=PGR}
C {lab_pin.sym} 1120 510 0 0 {name=l58 lab=SR}
C {lab_pin.sym} 1160 540 0 0 {name=l59 lab=RR}
C {lab_pin.sym} 1160 510 0 0 {name=l60 lab=VDD}
T {gate stack} 1200 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 510 0 0 {name=MNGRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 480 0 0 {name=l61 lab=RR}
C {lab_pin.sym} 1640 510 0 0 {name=l62 lab=SR}
C {lab_pin.sym} 1680 540 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1680 510 0 0 {name=l64 lab=VSS}
T {gate} 1720 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MNGRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 650 0 0 {name=l65 lab=RR}
C {lab_pin.sym} 80 680 0 0 {name=l66 lab=SAEB}
C {lab_pin.sym} 120 710 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 680 0 0 {name=l68 lab=VSS}
T {gate} 160 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 680 0 0 {name=MPMA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 650 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 600 680 0 0 {name=l70 lab=RR}
C {lab_pin.sym} 640 710 0 0 {name=l71 lab=PM}
C {lab_pin.sym} 640 680 0 0 {name=l72 lab=VDD}
T {NOR latch, holds DOUT until the next read. Its pfets, the gate stacks and MPO are hvt because one of each pair is off in retention, and a standard pfet there leaks about 0.18 uA/um at ff, 125 C} 680 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 680 0 0 {name=MPMB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 650 0 0 {name=l73 lab=PM}
C {lab_pin.sym} 1120 680 0 0 {name=l74 lab=N}
C {lab_pin.sym} 1160 710 0 0 {name=l75 lab=M}
C {lab_pin.sym} 1160 680 0 0 {name=l76 lab=VDD}
T {NOR latch stack} 1200 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 680 0 0 {name=MNMA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 650 0 0 {name=l77 lab=M}
C {lab_pin.sym} 1640 680 0 0 {name=l78 lab=RR}
C {lab_pin.sym} 1680 710 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1680 680 0 0 {name=l80 lab=VSS}
T {NOR latch} 1720 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=MNMB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 820 0 0 {name=l81 lab=M}
C {lab_pin.sym} 80 850 0 0 {name=l82 lab=N}
C {lab_pin.sym} 120 880 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l84 lab=VSS}
T {NOR latch} 160 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 850 0 0 {name=MPNA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 820 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 600 850 0 0 {name=l86 lab=RL}
C {lab_pin.sym} 640 880 0 0 {name=l87 lab=PN}
C {lab_pin.sym} 640 850 0 0 {name=l88 lab=VDD}
T {NOR latch} 680 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 850 0 0 {name=MPNB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 820 0 0 {name=l89 lab=PN}
C {lab_pin.sym} 1120 850 0 0 {name=l90 lab=M}
C {lab_pin.sym} 1160 880 0 0 {name=l91 lab=N}
C {lab_pin.sym} 1160 850 0 0 {name=l92 lab=VDD}
T {NOR latch stack} 1200 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 850 0 0 {name=MNNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 820 0 0 {name=l93 lab=N}
C {lab_pin.sym} 1640 850 0 0 {name=l94 lab=RL}
C {lab_pin.sym} 1680 880 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1680 850 0 0 {name=l96 lab=VSS}
T {NOR latch} 1720 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1020 0 0 {name=MNNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 990 0 0 {name=l97 lab=N}
C {lab_pin.sym} 80 1020 0 0 {name=l98 lab=M}
C {lab_pin.sym} 120 1050 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 120 1020 0 0 {name=l100 lab=VSS}
T {NOR latch} 160 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1020 0 0 {name=MPO W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 990 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 600 1020 0 0 {name=l102 lab=M}
C {lab_pin.sym} 640 1050 0 0 {name=l103 lab=DOUT}
C {lab_pin.sym} 640 1020 0 0 {name=l104 lab=VDD}
T {DOUT driver, hvt, a flop input and short wire within 0.8 ns} 680 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1020 0 0 {name=MNO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 990 0 0 {name=l105 lab=DOUT}
C {lab_pin.sym} 1120 1020 0 0 {name=l106 lab=M}
C {lab_pin.sym} 1160 1050 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1160 1020 0 0 {name=l108 lab=VSS}
T {DOUT driver, balanced to MPO} 1200 1010 0 0 0.15 0.15 {}
