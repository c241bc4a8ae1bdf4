scarlet-hold core wake bench, rails restored after SLP falls, drawn core

.include ../spice/sh_core.spice
.param vdd=1.8

* supply and core
vsupply VDD 0 {vdd}
xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL SLP SLPB VGP VGN VVDD VVSS VDD 0 sh_core

* retention drivers release the switches 2 ns in, through their output resistance
vslp slp_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rslp slp_source SLP 200
vslpb slpb_source 0 pwl(0 0 2n 0 2.1n {vdd})
rslpb slpb_source SLPB 200

* follower gates from the ladder at code 1, through the mux's megaohm source
vvgp vgp_source 0 {0.1057*vdd}
rvgp vgp_source VGP 1meg
vvgn vgn_source 0 {0.0701*vdd}
rvgn vgn_source VGN 1meg

* precharged bit lines and word lines held low, as the periphery holds them in retention
rbl0 BL0 VDD 2k
rbl1 BL1 VDD 2k
rbl2 BL2 VDD 2k
rbl3 BL3 VDD 2k
rbl4 BL4 VDD 2k
rbl5 BL5 VDD 2k
rbl6 BL6 VDD 2k
rbl7 BL7 VDD 2k
rbl8 BL8 VDD 2k
rbl9 BL9 VDD 2k
rbl10 BL10 VDD 2k
rbl11 BL11 VDD 2k
rbl12 BL12 VDD 2k
rbl13 BL13 VDD 2k
rbl14 BL14 VDD 2k
rbl15 BL15 VDD 2k
rblb0 BLB0 VDD 2k
rblb1 BLB1 VDD 2k
rblb2 BLB2 VDD 2k
rblb3 BLB3 VDD 2k
rblb4 BLB4 VDD 2k
rblb5 BLB5 VDD 2k
rblb6 BLB6 VDD 2k
rblb7 BLB7 VDD 2k
rblb8 BLB8 VDD 2k
rblb9 BLB9 VDD 2k
rblb10 BLB10 VDD 2k
rblb11 BLB11 VDD 2k
rblb12 BLB12 VDD 2k
rblb13 BLB13 VDD 2k
rblb14 BLB14 VDD 2k
rblb15 BLB15 VDD 2k
rrbl RBL VDD 2k
rwl0 WL0 0 1k
rwl1 WL1 0 1k
rwl2 WL2 0 1k
rwl3 WL3 0 1k
rwl4 WL4 0 1k
rwl5 WL5 0 1k
rwl6 WL6 0 1k
rwl7 WL7 0 1k
rwl8 WL8 0 1k
rwl9 WL9 0 1k
rwl10 WL10 0 1k
rwl11 WL11 0 1k
rwl12 WL12 0 1k
rwl13 WL13 0 1k
rwl14 WL14 0 1k
rwl15 WL15 0 1k
rrwl RWL 0 1k

.options klu
.save v(slp) v(vvdd) v(vvss) v(vdd)

* cell voltage back within 5% of the supply
.control
* one analysis only: batch mode would run a .tran card a second time after this block
tran 10p 20n
let supply = v(vdd)[0]
let half = supply / 2
let target = 0.95 * supply
let vcell = v(vvdd) - v(vvss)
meas tran v_cell_start find vcell at=1.9n
meas tran t_release when v(slp)=$&half fall=1
meas tran t_restored when vcell=$&target rise=1
let t_rails_ns = (t_restored - t_release) * 1e9
print t_rails_ns
quit
.endc

.end
