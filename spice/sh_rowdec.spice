* Row decoder

.subckt sh_rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
xinv0 A0 VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_1
xinv1 A1 VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_1
xinv2 A2 VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_1
xinv3 A3 VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_1

* Gate both predecoders with WLEN. WLEN rises only after the address flops and these
* inverters have settled, so no predecoded line and no WL can glitch at the clock edge.
* low predecoder, A1 A0
xlo0 A0B A1B WLEN VSS VSS VDD VDD PL0 sky130_fd_sc_hd__and3_2
xlo1 A0 A1B WLEN VSS VSS VDD VDD PL1 sky130_fd_sc_hd__and3_2
xlo2 A0B A1 WLEN VSS VSS VDD VDD PL2 sky130_fd_sc_hd__and3_2
xlo3 A0 A1 WLEN VSS VSS VDD VDD PL3 sky130_fd_sc_hd__and3_2

* high predecoder, A3 A2
xhi0 A2B A3B WLEN VSS VSS VDD VDD PH0 sky130_fd_sc_hd__and3_2
xhi1 A2 A3B WLEN VSS VSS VDD VDD PH1 sky130_fd_sc_hd__and3_2
xhi2 A2B A3 WLEN VSS VSS VDD VDD PH2 sky130_fd_sc_hd__and3_2
xhi3 A2 A3 WLEN VSS VSS VDD VDD PH3 sky130_fd_sc_hd__and3_2

* word line drivers
xwl0 PL0 PH0 WL0 VDD VSS sh_wldrv
xwl1 PL1 PH0 WL1 VDD VSS sh_wldrv
xwl2 PL2 PH0 WL2 VDD VSS sh_wldrv
xwl3 PL3 PH0 WL3 VDD VSS sh_wldrv
xwl4 PL0 PH1 WL4 VDD VSS sh_wldrv
xwl5 PL1 PH1 WL5 VDD VSS sh_wldrv
xwl6 PL2 PH1 WL6 VDD VSS sh_wldrv
xwl7 PL3 PH1 WL7 VDD VSS sh_wldrv
xwl8 PL0 PH2 WL8 VDD VSS sh_wldrv
xwl9 PL1 PH2 WL9 VDD VSS sh_wldrv
xwl10 PL2 PH2 WL10 VDD VSS sh_wldrv
xwl11 PL3 PH2 WL11 VDD VSS sh_wldrv
xwl12 PL0 PH3 WL12 VDD VSS sh_wldrv
xwl13 PL1 PH3 WL13 VDD VSS sh_wldrv
xwl14 PL2 PH3 WL14 VDD VSS sh_wldrv
xwl15 PL3 PH3 WL15 VDD VSS sh_wldrv

.ends sh_rowdec
