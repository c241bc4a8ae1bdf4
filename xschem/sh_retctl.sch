v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention control, SLP and SLPB for the header and footer} -60 -360 0 0 0.3 0.3 {}
T {RET also drives the active-low reset, so a falling RET clears the flop at once and a rising RET is taken at the next CLK edge} 0 -100 0 0 0.15 0.15 {}
T {buf_4 drives the 80 um header gate, about 0.3 pF} 200 -100 0 0 0.15 0.15 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=RET}
C {opin.sym} -300 -190 0 0 {name=p3 lab=SLP}
C {opin.sym} -300 -160 0 0 {name=p4 lab=SLPB}
C {iopin.sym} -300 -130 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 -200 0 0 {name=xflop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -220 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -90 -200 0 0 {name=l2 lab=RET}
C {lab_pin.sym} -90 -180 0 0 {name=l3 lab=RET}
C {lab_pin.sym} 90 -220 0 0 {name=l4 lab=SLPQ}
C {sky130_stdcells/buf_4.sym} 200 -200 0 0 {name=xslp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -200 0 0 {name=l5 lab=SLPQ}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=SLP}
C {sky130_stdcells/inv_4.sym} 400 -200 0 0 {name=xslpb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 -200 0 0 {name=l7 lab=SLPQ}
C {lab_pin.sym} 440 -200 0 0 {name=l8 lab=SLPB}
