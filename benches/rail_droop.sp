scarlet-hold rail droop bench, rails of the core in writes and reads at 50 MHz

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

* rail droop and bump from the supply rails, 16 writes and then alternating reads and writes
.save v(xmacro.vvdd) v(xmacro.vvss) v(vdd)

.control
* one analysis only: batch mode would run a .tran card a second time after this block
tran 0.1n 500n 0 2n
let supply = v(vdd)[0]
let droop = supply - v(xmacro.vvdd)
let cell_loss = supply - (v(xmacro.vvdd) - v(xmacro.vvss))
meas tran droop_write max droop from=20n to=310n
meas tran bump_write max v(xmacro.vvss) from=20n to=310n
meas tran droop_mixed max droop from=320n to=500n
meas tran bump_mixed max v(xmacro.vvss) from=320n to=500n
meas tran cell_loss_max max cell_loss from=20n to=500n
let droop_write_mv = droop_write * 1e3
let bump_write_mv = bump_write * 1e3
let droop_mixed_mv = droop_mixed * 1e3
let bump_mixed_mv = bump_mixed * 1e3
let cell_loss_mv = cell_loss_max * 1e3
print droop_write_mv bump_write_mv droop_mixed_mv bump_mixed_mv cell_loss_mv
quit
.endc

.end
