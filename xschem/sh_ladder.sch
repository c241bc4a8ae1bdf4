v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim ladder, res_xhigh_po string from VDD to VSS} -60 -360 0 0 0.3 0.3 {}
T {14 Mohm in all gives 0.17 uA at ff, 1.98 V, res low as simulated, 0.21 uA with the kit tc1 and tc2 that ngspice drops} 40 -160 0 0 0.15 0.15 {}
T {Taps are fractions of VDD. VGP sets the cell voltage. VGN stays near VSS and falls 1% of VDD a code, because the cells hold best with VVSS low, where the leaky pfets get the most reverse body bias} -60 -330 0 0 0.15 0.15 {}
T {R9 puts code 1 at 0.195 VDD, 0.31 V of VGP above code 0 at 1.62 V, which gives 171 mV of cell voltage on the ss die at 125 C. A die searched at 125 C that keeps code 1 loses about 0.12 V of cell voltage at sf, -40 C, as VVSS rises, and the nominal sf die then holds 99.9 mV. Codes 2 to 7 step 0.11 to 0.14 VDD (R10 to R15), 111 to 126 mV of cell voltage at 1.62 V} 600 -110 0 0 0.15 0.15 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -190 0 0 {name=p3 lab=P0}
C {opin.sym} -300 -160 0 0 {name=p4 lab=P1}
C {opin.sym} -300 -130 0 0 {name=p5 lab=P2}
C {opin.sym} -300 -100 0 0 {name=p6 lab=P3}
C {opin.sym} -300 -70 0 0 {name=p7 lab=P4}
C {opin.sym} -300 -40 0 0 {name=p8 lab=P5}
C {opin.sym} -300 -10 0 0 {name=p9 lab=P6}
C {opin.sym} -300 20 0 0 {name=p10 lab=P7}
C {opin.sym} -300 50 0 0 {name=p11 lab=N0}
C {opin.sym} -300 80 0 0 {name=p12 lab=N1}
C {opin.sym} -300 110 0 0 {name=p13 lab=N2}
C {opin.sym} -300 140 0 0 {name=p14 lab=N3}
C {opin.sym} -300 170 0 0 {name=p15 lab=N4}
C {opin.sym} -300 200 0 0 {name=p16 lab=N5}
C {opin.sym} -300 230 0 0 {name=p17 lab=N6}
C {opin.sym} -300 260 0 0 {name=p18 lab=N7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=R0 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -200 0 0 {name=R1 L=15.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l4 lab=N7}
C {lab_pin.sym} 200 -170 0 0 {name=l5 lab=P0}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -200 0 0 {name=R2 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l7 lab=N6}
C {lab_pin.sym} 400 -170 0 0 {name=l8 lab=N7}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -200 0 0 {name=R3 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l10 lab=N5}
C {lab_pin.sym} 600 -170 0 0 {name=l11 lab=N6}
C {lab_pin.sym} 580 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -200 0 0 {name=R4 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l13 lab=N4}
C {lab_pin.sym} 800 -170 0 0 {name=l14 lab=N5}
C {lab_pin.sym} 780 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -200 0 0 {name=R5 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l16 lab=N3}
C {lab_pin.sym} 1000 -170 0 0 {name=l17 lab=N4}
C {lab_pin.sym} 980 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -40 0 0 {name=R6 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -70 0 0 {name=l19 lab=N2}
C {lab_pin.sym} 0 -10 0 0 {name=l20 lab=N3}
C {lab_pin.sym} -20 -40 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -40 0 0 {name=R7 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -70 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 200 -10 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 180 -40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -40 0 0 {name=R8 L=19.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -70 0 0 {name=l25 lab=N0}
C {lab_pin.sym} 400 -10 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 380 -40 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -40 0 0 {name=R9 L=218.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -70 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 600 -10 0 0 {name=l29 lab=N0}
C {lab_pin.sym} 580 -40 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -40 0 0 {name=R10 L=208.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -70 0 0 {name=l31 lab=P2}
C {lab_pin.sym} 800 -10 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 780 -40 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -40 0 0 {name=R11 L=207.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -70 0 0 {name=l34 lab=P3}
C {lab_pin.sym} 1000 -10 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 980 -40 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 120 0 0 {name=R12 L=216.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l37 lab=P4}
C {lab_pin.sym} 0 150 0 0 {name=l38 lab=P3}
C {lab_pin.sym} -20 120 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 120 0 0 {name=R13 L=222.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l40 lab=P5}
C {lab_pin.sym} 200 150 0 0 {name=l41 lab=P4}
C {lab_pin.sym} 180 120 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 120 0 0 {name=R14 L=237.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 0 0 {name=l43 lab=P6}
C {lab_pin.sym} 400 150 0 0 {name=l44 lab=P5}
C {lab_pin.sym} 380 120 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 120 0 0 {name=R15 L=267.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l46 lab=P7}
C {lab_pin.sym} 600 150 0 0 {name=l47 lab=P6}
C {lab_pin.sym} 580 120 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 120 0 0 {name=R16 L=168.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 800 150 0 0 {name=l50 lab=P7}
C {lab_pin.sym} 780 120 0 0 {name=l51 lab=VSS}
