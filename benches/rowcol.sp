scarlet-hold rowcol bench, critical row and column checked at 50 MHz

.include ../spice/sh_macro.spice
.include rowcol_stimulus.spice
.param vdd=1.8

* supply and macro
vsupply VDD 0 {vdd}
xmacro CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 RET TRIM0 TRIM1 TRIM2 VDD 0 sh_macro

* capture flops load DOUT, on a supply of their own
vcapture VDDC 0 {vdd}
xcapture0 CLK DOUT0 0 0 VDDC VDDC capture0 sky130_fd_sc_hd__dfxtp_1
xcapture1 CLK DOUT1 0 0 VDDC VDDC capture1 sky130_fd_sc_hd__dfxtp_1
xcapture2 CLK DOUT2 0 0 VDDC VDDC capture2 sky130_fd_sc_hd__dfxtp_1
xcapture3 CLK DOUT3 0 0 VDDC VDDC capture3 sky130_fd_sc_hd__dfxtp_1
xcapture4 CLK DOUT4 0 0 VDDC VDDC capture4 sky130_fd_sc_hd__dfxtp_1
xcapture5 CLK DOUT5 0 0 VDDC VDDC capture5 sky130_fd_sc_hd__dfxtp_1
xcapture6 CLK DOUT6 0 0 VDDC VDDC capture6 sky130_fd_sc_hd__dfxtp_1
xcapture7 CLK DOUT7 0 0 VDDC VDDC capture7 sky130_fd_sc_hd__dfxtp_1
xcapture8 CLK DOUT8 0 0 VDDC VDDC capture8 sky130_fd_sc_hd__dfxtp_1
xcapture9 CLK DOUT9 0 0 VDDC VDDC capture9 sky130_fd_sc_hd__dfxtp_1
xcapture10 CLK DOUT10 0 0 VDDC VDDC capture10 sky130_fd_sc_hd__dfxtp_1
xcapture11 CLK DOUT11 0 0 VDDC VDDC capture11 sky130_fd_sc_hd__dfxtp_1
xcapture12 CLK DOUT12 0 0 VDDC VDDC capture12 sky130_fd_sc_hd__dfxtp_1
xcapture13 CLK DOUT13 0 0 VDDC VDDC capture13 sky130_fd_sc_hd__dfxtp_1
xcapture14 CLK DOUT14 0 0 VDDC VDDC capture14 sky130_fd_sc_hd__dfxtp_1
xcapture15 CLK DOUT15 0 0 VDDC VDDC capture15 sky130_fd_sc_hd__dfxtp_1

.options klu
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vsupply)

* active power, alternating read and write
.meas tran i_active avg i(vsupply) from=330n to=970n
.meas tran p_active_uw param='-i_active*vdd*1e6'

.control
* one analysis only: batch mode would run a .tran card a second time after this block
tran 0.1n 1292n 0 2n
wrdata rowcol_dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc

.end
