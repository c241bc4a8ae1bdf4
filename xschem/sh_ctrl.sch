v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Access control: input flops, WL enable, precharge, write enable, replica WL} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=WE}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=A0}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=A1}
C {ipin.sym} -400 -30 0 0 {name=p6 lab=A2}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=A3}
C {ipin.sym} -400 10 0 0 {name=p8 lab=D0}
C {ipin.sym} -400 30 0 0 {name=p9 lab=D1}
C {ipin.sym} -400 50 0 0 {name=p10 lab=D2}
C {ipin.sym} -400 70 0 0 {name=p11 lab=D3}
C {ipin.sym} -400 90 0 0 {name=p12 lab=D4}
C {ipin.sym} -400 110 0 0 {name=p13 lab=D5}
C {ipin.sym} -400 130 0 0 {name=p14 lab=D6}
C {ipin.sym} -400 150 0 0 {name=p15 lab=D7}
C {ipin.sym} -400 170 0 0 {name=p16 lab=D8}
C {ipin.sym} -400 190 0 0 {name=p17 lab=D9}
C {ipin.sym} -400 210 0 0 {name=p18 lab=D10}
C {ipin.sym} -400 230 0 0 {name=p19 lab=D11}
C {ipin.sym} -400 250 0 0 {name=p20 lab=D12}
C {ipin.sym} -400 270 0 0 {name=p21 lab=D13}
C {ipin.sym} -400 290 0 0 {name=p22 lab=D14}
C {ipin.sym} -400 310 0 0 {name=p23 lab=D15}
C {ipin.sym} -400 330 0 0 {name=p24 lab=SLP}
C {ipin.sym} -400 350 0 0 {name=p25 lab=SAE}
C {opin.sym} -400 370 0 0 {name=p26 lab=AQ0}
C {opin.sym} -400 390 0 0 {name=p27 lab=AQ1}
C {opin.sym} -400 410 0 0 {name=p28 lab=AQ2}
C {opin.sym} -400 430 0 0 {name=p29 lab=AQ3}
C {opin.sym} -400 450 0 0 {name=p30 lab=DQ0}
C {opin.sym} -400 470 0 0 {name=p31 lab=DQ1}
C {opin.sym} -400 490 0 0 {name=p32 lab=DQ2}
C {opin.sym} -400 510 0 0 {name=p33 lab=DQ3}
C {opin.sym} -400 530 0 0 {name=p34 lab=DQ4}
C {opin.sym} -400 550 0 0 {name=p35 lab=DQ5}
C {opin.sym} -400 570 0 0 {name=p36 lab=DQ6}
C {opin.sym} -400 590 0 0 {name=p37 lab=DQ7}
C {opin.sym} -400 610 0 0 {name=p38 lab=DQ8}
C {opin.sym} -400 630 0 0 {name=p39 lab=DQ9}
C {opin.sym} -400 650 0 0 {name=p40 lab=DQ10}
C {opin.sym} -400 670 0 0 {name=p41 lab=DQ11}
C {opin.sym} -400 690 0 0 {name=p42 lab=DQ12}
C {opin.sym} -400 710 0 0 {name=p43 lab=DQ13}
C {opin.sym} -400 730 0 0 {name=p44 lab=DQ14}
C {opin.sym} -400 750 0 0 {name=p45 lab=DQ15}
C {opin.sym} -400 770 0 0 {name=p46 lab=WLEN}
C {opin.sym} -400 790 0 0 {name=p47 lab=RWL}
C {opin.sym} -400 810 0 0 {name=p48 lab=PCHB}
C {opin.sym} -400 830 0 0 {name=p49 lab=WEN}
C {iopin.sym} -400 850 0 0 {name=p50 lab=VDD}
C {iopin.sym} -400 870 0 0 {name=p51 lab=VSS}
C {sky130_stdcells/clkbuf_4.sym} 160 0 0 0 {name=XCKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 200 0 0 0 {name=l2 lab=CKB}
T {clock to 22 flops and the delay line} 260 -10 0 0 0.15 0.15 {}
C {sky130_stdcells/and2b_1.sym} 680 0 0 0 {name=XENG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 -20 0 0 {name=l3 lab=SLP}
C {lab_pin.sym} 620 20 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 740 0 0 0 {name=l5 lab=ENG}
T {EN is ignored while SLP is high} 780 -10 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 0 0 0 {name=XFEN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 -10 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 1110 10 0 0 {name=l7 lab=ENG}
C {lab_pin.sym} 1290 -10 0 0 {name=l8 lab=ACT}
C {sky130_stdcells/dfxbp_1.sym} 1720 0 0 0 {name=XFWE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 -10 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 1630 10 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 1810 -10 0 0 {name=l11 lab=WEQ}
C {lab_pin.sym} 1810 10 0 0 {name=l12 lab=WEQB}
C {sky130_stdcells/dfxtp_1.sym} 160 170 0 0 {name=XFA0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 70 160 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 70 180 0 0 {name=l14 lab=A0}
C {lab_pin.sym} 250 160 0 0 {name=l15 lab=AQ0}
C {sky130_stdcells/dfxtp_1.sym} 680 170 0 0 {name=XFA1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 160 0 0 {name=l16 lab=CKB}
C {lab_pin.sym} 590 180 0 0 {name=l17 lab=A1}
C {lab_pin.sym} 770 160 0 0 {name=l18 lab=AQ1}
C {sky130_stdcells/dfxtp_1.sym} 1200 170 0 0 {name=XFA2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 160 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 1110 180 0 0 {name=l20 lab=A2}
C {lab_pin.sym} 1290 160 0 0 {name=l21 lab=AQ2}
C {sky130_stdcells/dfxtp_1.sym} 1720 170 0 0 {name=XFA3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 160 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 1630 180 0 0 {name=l23 lab=A3}
C {lab_pin.sym} 1810 160 0 0 {name=l24 lab=AQ3}
C {sky130_stdcells/dfxtp_1.sym} 160 340 0 0 {name=XFD0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 70 330 0 0 {name=l25 lab=CKB}
C {lab_pin.sym} 70 350 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 250 330 0 0 {name=l27 lab=DQ0}
C {sky130_stdcells/dfxtp_1.sym} 680 340 0 0 {name=XFD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 330 0 0 {name=l28 lab=CKB}
C {lab_pin.sym} 590 350 0 0 {name=l29 lab=D1}
C {lab_pin.sym} 770 330 0 0 {name=l30 lab=DQ1}
C {sky130_stdcells/dfxtp_1.sym} 1200 340 0 0 {name=XFD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 330 0 0 {name=l31 lab=CKB}
C {lab_pin.sym} 1110 350 0 0 {name=l32 lab=D2}
C {lab_pin.sym} 1290 330 0 0 {name=l33 lab=DQ2}
C {sky130_stdcells/dfxtp_1.sym} 1720 340 0 0 {name=XFD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 330 0 0 {name=l34 lab=CKB}
C {lab_pin.sym} 1630 350 0 0 {name=l35 lab=D3}
C {lab_pin.sym} 1810 330 0 0 {name=l36 lab=DQ3}
C {sky130_stdcells/dfxtp_1.sym} 160 510 0 0 {name=XFD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 70 500 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 70 520 0 0 {name=l38 lab=D4}
C {lab_pin.sym} 250 500 0 0 {name=l39 lab=DQ4}
C {sky130_stdcells/dfxtp_1.sym} 680 510 0 0 {name=XFD5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 500 0 0 {name=l40 lab=CKB}
C {lab_pin.sym} 590 520 0 0 {name=l41 lab=D5}
C {lab_pin.sym} 770 500 0 0 {name=l42 lab=DQ5}
C {sky130_stdcells/dfxtp_1.sym} 1200 510 0 0 {name=XFD6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 500 0 0 {name=l43 lab=CKB}
C {lab_pin.sym} 1110 520 0 0 {name=l44 lab=D6}
C {lab_pin.sym} 1290 500 0 0 {name=l45 lab=DQ6}
C {sky130_stdcells/dfxtp_1.sym} 1720 510 0 0 {name=XFD7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 500 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1630 520 0 0 {name=l47 lab=D7}
C {lab_pin.sym} 1810 500 0 0 {name=l48 lab=DQ7}
C {sky130_stdcells/dfxtp_1.sym} 160 680 0 0 {name=XFD8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 70 670 0 0 {name=l49 lab=CKB}
C {lab_pin.sym} 70 690 0 0 {name=l50 lab=D8}
C {lab_pin.sym} 250 670 0 0 {name=l51 lab=DQ8}
C {sky130_stdcells/dfxtp_1.sym} 680 680 0 0 {name=XFD9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 670 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 590 690 0 0 {name=l53 lab=D9}
C {lab_pin.sym} 770 670 0 0 {name=l54 lab=DQ9}
C {sky130_stdcells/dfxtp_1.sym} 1200 680 0 0 {name=XFD10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 670 0 0 {name=l55 lab=CKB}
C {lab_pin.sym} 1110 690 0 0 {name=l56 lab=D10}
C {lab_pin.sym} 1290 670 0 0 {name=l57 lab=DQ10}
C {sky130_stdcells/dfxtp_1.sym} 1720 680 0 0 {name=XFD11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 670 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 1630 690 0 0 {name=l59 lab=D11}
C {lab_pin.sym} 1810 670 0 0 {name=l60 lab=DQ11}
C {sky130_stdcells/dfxtp_1.sym} 160 850 0 0 {name=XFD12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 70 840 0 0 {name=l61 lab=CKB}
C {lab_pin.sym} 70 860 0 0 {name=l62 lab=D12}
C {lab_pin.sym} 250 840 0 0 {name=l63 lab=DQ12}
C {sky130_stdcells/dfxtp_1.sym} 680 850 0 0 {name=XFD13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 840 0 0 {name=l64 lab=CKB}
C {lab_pin.sym} 590 860 0 0 {name=l65 lab=D13}
C {lab_pin.sym} 770 840 0 0 {name=l66 lab=DQ13}
C {sky130_stdcells/dfxtp_1.sym} 1200 850 0 0 {name=XFD14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 840 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 1110 860 0 0 {name=l68 lab=D14}
C {lab_pin.sym} 1290 840 0 0 {name=l69 lab=DQ14}
C {sky130_stdcells/dfxtp_1.sym} 1720 850 0 0 {name=XFD15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1630 840 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 1630 860 0 0 {name=l71 lab=D15}
C {lab_pin.sym} 1810 840 0 0 {name=l72 lab=DQ15}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 160 1020 0 0 {name=XDL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 1020 0 0 {name=l73 lab=CKB}
C {lab_pin.sym} 200 1020 0 0 {name=l74 lab=CK1}
T {three delay cells hold WLEN past the address flops and their complements at every corner} 260 1010 0 0 0.15 0.15 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 680 1020 0 0 {name=XDL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 1020 0 0 {name=l75 lab=CK1}
C {lab_pin.sym} 720 1020 0 0 {name=l76 lab=CK2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1200 1020 0 0 {name=XDL3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1020 0 0 {name=l77 lab=CK2}
C {lab_pin.sym} 1240 1020 0 0 {name=l78 lab=CKD}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1720 1020 0 0 {name=XDL4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1680 1020 0 0 {name=l79 lab=CKD}
C {lab_pin.sym} 1760 1020 0 0 {name=l80 lab=CK4}
T {stretch holds precharge off and write on until the WL has fallen} 1820 1010 0 0 0.15 0.15 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 160 1190 0 0 {name=XDL5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 1190 0 0 {name=l81 lab=CK4}
C {lab_pin.sym} 200 1190 0 0 {name=l82 lab=CK5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 680 1190 0 0 {name=XDL6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 1190 0 0 {name=l83 lab=CK5}
C {lab_pin.sym} 720 1190 0 0 {name=l84 lab=CKDD}
C {sky130_stdcells/and3b_4.sym} 1200 1190 0 0 {name=XWLEN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 1150 0 0 {name=l85 lab=SAE}
C {lab_pin.sym} 1140 1190 0 0 {name=l86 lab=ACT}
C {lab_pin.sym} 1140 1230 0 0 {name=l87 lab=CKD}
C {lab_pin.sym} 1260 1190 0 0 {name=l88 lab=WLEN}
T {WL enable, a read ends at SAE, a write at the clock fall} 1300 1180 0 0 0.15 0.15 {}
C {sky130_stdcells/o21ai_2.sym} 1720 1190 0 0 {name=XPCN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 1150 0 0 {name=l89 lab=CKD}
C {lab_pin.sym} 1640 1190 0 0 {name=l90 lab=CKDD}
C {lab_pin.sym} 1640 1230 0 0 {name=l91 lab=ACT}
C {lab_pin.sym} 1800 1190 0 0 {name=l92 lab=PCHN}
T {inverting gates only, so PCHB and WEN are two stages after CKD and lead the WL by two} 1820 1180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_6.sym} 160 1360 0 0 {name=XPCHB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 1360 0 0 {name=l93 lab=PCHN}
C {lab_pin.sym} 200 1360 0 0 {name=l94 lab=PCHB}
T {drives 17 precharge units, about 90 fF} 260 1350 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_4.sym} 680 1360 0 0 {name=XWEN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 1340 0 0 {name=l95 lab=PCHN}
C {lab_pin.sym} 620 1380 0 0 {name=l96 lab=WEQB}
C {lab_pin.sym} 740 1360 0 0 {name=l97 lab=WEN}
T {drives 16 write drivers, about 70 fF} 780 1350 0 0 0.15 0.15 {}
C {sky130_stdcells/and3b_2.sym} 1200 1360 0 0 {name=XRPD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 1320 0 0 {name=l98 lab=WEQ}
C {lab_pin.sym} 1140 1360 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1140 1400 0 0 {name=l100 lab=WLEN}
C {lab_pin.sym} 1260 1360 0 0 {name=l101 lab=RPD}
T {replica of a predecoder, RWL rises only in a read} 1300 1350 0 0 0.15 0.15 {}
T {copy of sh_wldrv, hvt pull-up included, so RWL rises as a WL does} 100 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2040 0 0 {name=MPRA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2010 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 80 2040 0 0 {name=l103 lab=RPD}
C {lab_pin.sym} 120 2070 0 0 {name=l104 lab=RNB}
C {lab_pin.sym} 120 2040 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2040 0 0 {name=MPRB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2010 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 380 2040 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 420 2070 0 0 {name=l108 lab=RNB}
C {lab_pin.sym} 420 2040 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2040 0 0 {name=MNRA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2010 0 0 {name=l110 lab=RNB}
C {lab_pin.sym} 680 2040 0 0 {name=l111 lab=RPD}
C {lab_pin.sym} 720 2070 0 0 {name=l112 lab=RNS}
C {lab_pin.sym} 720 2040 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2040 0 0 {name=MNRB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2010 0 0 {name=l114 lab=RNS}
C {lab_pin.sym} 980 2040 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1020 2070 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1020 2040 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 2040 0 0 {name=MPRW W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2010 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1280 2040 0 0 {name=l119 lab=RNB}
C {lab_pin.sym} 1320 2070 0 0 {name=l120 lab=RWL}
C {lab_pin.sym} 1320 2040 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2040 0 0 {name=MNRW W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2010 0 0 {name=l122 lab=RWL}
C {lab_pin.sym} 1580 2040 0 0 {name=l123 lab=RNB}
C {lab_pin.sym} 1620 2070 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1620 2040 0 0 {name=l125 lab=VSS}
