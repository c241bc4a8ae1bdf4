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
vvgp vgp_source 0 {0.195*vdd}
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

* Start from a retention state given as initial conditions: the rails near the clamps at code 1 and a
* checkerboard in every cell. At -40 C the array leaks femtoamperes, so a relaxed operating point sets the
* rails by junction balance alone and the extracted core settles with VVDD near VDD and some cells flipped.
* Without uic the operating point holds these nodes and solves the rest, body nodes included, so the
* transient starts from a consistent state
.ic v(VDD)={vdd} v(vvdd)={0.4*vdd} v(vvss)={0.06*vdd}
.ic v(slp_source)={vdd} v(slp)={vdd} v(slpb_source)=0 v(slpb)=0
.ic v(vgp_source)={0.195*vdd} v(vgp)={0.195*vdd} v(vgn_source)={0.0701*vdd} v(vgn)={0.0701*vdd}
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd} v(BLB3)={vdd} v(BL4)={vdd} v(BLB4)={vdd} v(BL5)={vdd} v(BLB5)={vdd} v(BL6)={vdd} v(BLB6)={vdd} v(BL7)={vdd} v(BLB7)={vdd} v(BL8)={vdd} v(BLB8)={vdd} v(BL9)={vdd} v(BLB9)={vdd} v(BL10)={vdd} v(BLB10)={vdd} v(BL11)={vdd} v(BLB11)={vdd} v(BL12)={vdd} v(BLB12)={vdd} v(BL13)={vdd} v(BLB13)={vdd} v(BL14)={vdd} v(BLB14)={vdd} v(BL15)={vdd} v(BLB15)={vdd} v(RBL)={vdd}
.ic v(WL0)=0 v(WL1)=0 v(WL2)=0 v(WL3)=0 v(WL4)=0 v(WL5)=0 v(WL6)=0 v(WL7)=0 v(WL8)=0 v(WL9)=0 v(WL10)=0 v(WL11)=0 v(WL12)=0 v(WL13)=0 v(WL14)=0 v(WL15)=0 v(RWL)=0
.ic v(xcore.q_0_0)={0.4*vdd} v(xcore.qb_0_0)={0.06*vdd} v(xcore.q_0_1)={0.06*vdd} v(xcore.qb_0_1)={0.4*vdd} v(xcore.q_0_2)={0.4*vdd} v(xcore.qb_0_2)={0.06*vdd} v(xcore.q_0_3)={0.06*vdd} v(xcore.qb_0_3)={0.4*vdd} v(xcore.q_0_4)={0.4*vdd} v(xcore.qb_0_4)={0.06*vdd} v(xcore.q_0_5)={0.06*vdd} v(xcore.qb_0_5)={0.4*vdd} v(xcore.q_0_6)={0.4*vdd} v(xcore.qb_0_6)={0.06*vdd} v(xcore.q_0_7)={0.06*vdd} v(xcore.qb_0_7)={0.4*vdd} v(xcore.q_0_8)={0.4*vdd} v(xcore.qb_0_8)={0.06*vdd} v(xcore.q_0_9)={0.06*vdd} v(xcore.qb_0_9)={0.4*vdd} v(xcore.q_0_10)={0.4*vdd} v(xcore.qb_0_10)={0.06*vdd} v(xcore.q_0_11)={0.06*vdd} v(xcore.qb_0_11)={0.4*vdd} v(xcore.q_0_12)={0.4*vdd} v(xcore.qb_0_12)={0.06*vdd} v(xcore.q_0_13)={0.06*vdd} v(xcore.qb_0_13)={0.4*vdd} v(xcore.q_0_14)={0.4*vdd} v(xcore.qb_0_14)={0.06*vdd} v(xcore.q_0_15)={0.06*vdd} v(xcore.qb_0_15)={0.4*vdd}
.ic v(xcore.q_1_0)={0.06*vdd} v(xcore.qb_1_0)={0.4*vdd} v(xcore.q_1_1)={0.4*vdd} v(xcore.qb_1_1)={0.06*vdd} v(xcore.q_1_2)={0.06*vdd} v(xcore.qb_1_2)={0.4*vdd} v(xcore.q_1_3)={0.4*vdd} v(xcore.qb_1_3)={0.06*vdd} v(xcore.q_1_4)={0.06*vdd} v(xcore.qb_1_4)={0.4*vdd} v(xcore.q_1_5)={0.4*vdd} v(xcore.qb_1_5)={0.06*vdd} v(xcore.q_1_6)={0.06*vdd} v(xcore.qb_1_6)={0.4*vdd} v(xcore.q_1_7)={0.4*vdd} v(xcore.qb_1_7)={0.06*vdd} v(xcore.q_1_8)={0.06*vdd} v(xcore.qb_1_8)={0.4*vdd} v(xcore.q_1_9)={0.4*vdd} v(xcore.qb_1_9)={0.06*vdd} v(xcore.q_1_10)={0.06*vdd} v(xcore.qb_1_10)={0.4*vdd} v(xcore.q_1_11)={0.4*vdd} v(xcore.qb_1_11)={0.06*vdd} v(xcore.q_1_12)={0.06*vdd} v(xcore.qb_1_12)={0.4*vdd} v(xcore.q_1_13)={0.4*vdd} v(xcore.qb_1_13)={0.06*vdd} v(xcore.q_1_14)={0.06*vdd} v(xcore.qb_1_14)={0.4*vdd} v(xcore.q_1_15)={0.4*vdd} v(xcore.qb_1_15)={0.06*vdd}
.ic v(xcore.q_2_0)={0.4*vdd} v(xcore.qb_2_0)={0.06*vdd} v(xcore.q_2_1)={0.06*vdd} v(xcore.qb_2_1)={0.4*vdd} v(xcore.q_2_2)={0.4*vdd} v(xcore.qb_2_2)={0.06*vdd} v(xcore.q_2_3)={0.06*vdd} v(xcore.qb_2_3)={0.4*vdd} v(xcore.q_2_4)={0.4*vdd} v(xcore.qb_2_4)={0.06*vdd} v(xcore.q_2_5)={0.06*vdd} v(xcore.qb_2_5)={0.4*vdd} v(xcore.q_2_6)={0.4*vdd} v(xcore.qb_2_6)={0.06*vdd} v(xcore.q_2_7)={0.06*vdd} v(xcore.qb_2_7)={0.4*vdd} v(xcore.q_2_8)={0.4*vdd} v(xcore.qb_2_8)={0.06*vdd} v(xcore.q_2_9)={0.06*vdd} v(xcore.qb_2_9)={0.4*vdd} v(xcore.q_2_10)={0.4*vdd} v(xcore.qb_2_10)={0.06*vdd} v(xcore.q_2_11)={0.06*vdd} v(xcore.qb_2_11)={0.4*vdd} v(xcore.q_2_12)={0.4*vdd} v(xcore.qb_2_12)={0.06*vdd} v(xcore.q_2_13)={0.06*vdd} v(xcore.qb_2_13)={0.4*vdd} v(xcore.q_2_14)={0.4*vdd} v(xcore.qb_2_14)={0.06*vdd} v(xcore.q_2_15)={0.06*vdd} v(xcore.qb_2_15)={0.4*vdd}
.ic v(xcore.q_3_0)={0.06*vdd} v(xcore.qb_3_0)={0.4*vdd} v(xcore.q_3_1)={0.4*vdd} v(xcore.qb_3_1)={0.06*vdd} v(xcore.q_3_2)={0.06*vdd} v(xcore.qb_3_2)={0.4*vdd} v(xcore.q_3_3)={0.4*vdd} v(xcore.qb_3_3)={0.06*vdd} v(xcore.q_3_4)={0.06*vdd} v(xcore.qb_3_4)={0.4*vdd} v(xcore.q_3_5)={0.4*vdd} v(xcore.qb_3_5)={0.06*vdd} v(xcore.q_3_6)={0.06*vdd} v(xcore.qb_3_6)={0.4*vdd} v(xcore.q_3_7)={0.4*vdd} v(xcore.qb_3_7)={0.06*vdd} v(xcore.q_3_8)={0.06*vdd} v(xcore.qb_3_8)={0.4*vdd} v(xcore.q_3_9)={0.4*vdd} v(xcore.qb_3_9)={0.06*vdd} v(xcore.q_3_10)={0.06*vdd} v(xcore.qb_3_10)={0.4*vdd} v(xcore.q_3_11)={0.4*vdd} v(xcore.qb_3_11)={0.06*vdd} v(xcore.q_3_12)={0.06*vdd} v(xcore.qb_3_12)={0.4*vdd} v(xcore.q_3_13)={0.4*vdd} v(xcore.qb_3_13)={0.06*vdd} v(xcore.q_3_14)={0.06*vdd} v(xcore.qb_3_14)={0.4*vdd} v(xcore.q_3_15)={0.4*vdd} v(xcore.qb_3_15)={0.06*vdd}
.ic v(xcore.q_4_0)={0.4*vdd} v(xcore.qb_4_0)={0.06*vdd} v(xcore.q_4_1)={0.06*vdd} v(xcore.qb_4_1)={0.4*vdd} v(xcore.q_4_2)={0.4*vdd} v(xcore.qb_4_2)={0.06*vdd} v(xcore.q_4_3)={0.06*vdd} v(xcore.qb_4_3)={0.4*vdd} v(xcore.q_4_4)={0.4*vdd} v(xcore.qb_4_4)={0.06*vdd} v(xcore.q_4_5)={0.06*vdd} v(xcore.qb_4_5)={0.4*vdd} v(xcore.q_4_6)={0.4*vdd} v(xcore.qb_4_6)={0.06*vdd} v(xcore.q_4_7)={0.06*vdd} v(xcore.qb_4_7)={0.4*vdd} v(xcore.q_4_8)={0.4*vdd} v(xcore.qb_4_8)={0.06*vdd} v(xcore.q_4_9)={0.06*vdd} v(xcore.qb_4_9)={0.4*vdd} v(xcore.q_4_10)={0.4*vdd} v(xcore.qb_4_10)={0.06*vdd} v(xcore.q_4_11)={0.06*vdd} v(xcore.qb_4_11)={0.4*vdd} v(xcore.q_4_12)={0.4*vdd} v(xcore.qb_4_12)={0.06*vdd} v(xcore.q_4_13)={0.06*vdd} v(xcore.qb_4_13)={0.4*vdd} v(xcore.q_4_14)={0.4*vdd} v(xcore.qb_4_14)={0.06*vdd} v(xcore.q_4_15)={0.06*vdd} v(xcore.qb_4_15)={0.4*vdd}
.ic v(xcore.q_5_0)={0.06*vdd} v(xcore.qb_5_0)={0.4*vdd} v(xcore.q_5_1)={0.4*vdd} v(xcore.qb_5_1)={0.06*vdd} v(xcore.q_5_2)={0.06*vdd} v(xcore.qb_5_2)={0.4*vdd} v(xcore.q_5_3)={0.4*vdd} v(xcore.qb_5_3)={0.06*vdd} v(xcore.q_5_4)={0.06*vdd} v(xcore.qb_5_4)={0.4*vdd} v(xcore.q_5_5)={0.4*vdd} v(xcore.qb_5_5)={0.06*vdd} v(xcore.q_5_6)={0.06*vdd} v(xcore.qb_5_6)={0.4*vdd} v(xcore.q_5_7)={0.4*vdd} v(xcore.qb_5_7)={0.06*vdd} v(xcore.q_5_8)={0.06*vdd} v(xcore.qb_5_8)={0.4*vdd} v(xcore.q_5_9)={0.4*vdd} v(xcore.qb_5_9)={0.06*vdd} v(xcore.q_5_10)={0.06*vdd} v(xcore.qb_5_10)={0.4*vdd} v(xcore.q_5_11)={0.4*vdd} v(xcore.qb_5_11)={0.06*vdd} v(xcore.q_5_12)={0.06*vdd} v(xcore.qb_5_12)={0.4*vdd} v(xcore.q_5_13)={0.4*vdd} v(xcore.qb_5_13)={0.06*vdd} v(xcore.q_5_14)={0.06*vdd} v(xcore.qb_5_14)={0.4*vdd} v(xcore.q_5_15)={0.4*vdd} v(xcore.qb_5_15)={0.06*vdd}
.ic v(xcore.q_6_0)={0.4*vdd} v(xcore.qb_6_0)={0.06*vdd} v(xcore.q_6_1)={0.06*vdd} v(xcore.qb_6_1)={0.4*vdd} v(xcore.q_6_2)={0.4*vdd} v(xcore.qb_6_2)={0.06*vdd} v(xcore.q_6_3)={0.06*vdd} v(xcore.qb_6_3)={0.4*vdd} v(xcore.q_6_4)={0.4*vdd} v(xcore.qb_6_4)={0.06*vdd} v(xcore.q_6_5)={0.06*vdd} v(xcore.qb_6_5)={0.4*vdd} v(xcore.q_6_6)={0.4*vdd} v(xcore.qb_6_6)={0.06*vdd} v(xcore.q_6_7)={0.06*vdd} v(xcore.qb_6_7)={0.4*vdd} v(xcore.q_6_8)={0.4*vdd} v(xcore.qb_6_8)={0.06*vdd} v(xcore.q_6_9)={0.06*vdd} v(xcore.qb_6_9)={0.4*vdd} v(xcore.q_6_10)={0.4*vdd} v(xcore.qb_6_10)={0.06*vdd} v(xcore.q_6_11)={0.06*vdd} v(xcore.qb_6_11)={0.4*vdd} v(xcore.q_6_12)={0.4*vdd} v(xcore.qb_6_12)={0.06*vdd} v(xcore.q_6_13)={0.06*vdd} v(xcore.qb_6_13)={0.4*vdd} v(xcore.q_6_14)={0.4*vdd} v(xcore.qb_6_14)={0.06*vdd} v(xcore.q_6_15)={0.06*vdd} v(xcore.qb_6_15)={0.4*vdd}
.ic v(xcore.q_7_0)={0.06*vdd} v(xcore.qb_7_0)={0.4*vdd} v(xcore.q_7_1)={0.4*vdd} v(xcore.qb_7_1)={0.06*vdd} v(xcore.q_7_2)={0.06*vdd} v(xcore.qb_7_2)={0.4*vdd} v(xcore.q_7_3)={0.4*vdd} v(xcore.qb_7_3)={0.06*vdd} v(xcore.q_7_4)={0.06*vdd} v(xcore.qb_7_4)={0.4*vdd} v(xcore.q_7_5)={0.4*vdd} v(xcore.qb_7_5)={0.06*vdd} v(xcore.q_7_6)={0.06*vdd} v(xcore.qb_7_6)={0.4*vdd} v(xcore.q_7_7)={0.4*vdd} v(xcore.qb_7_7)={0.06*vdd} v(xcore.q_7_8)={0.06*vdd} v(xcore.qb_7_8)={0.4*vdd} v(xcore.q_7_9)={0.4*vdd} v(xcore.qb_7_9)={0.06*vdd} v(xcore.q_7_10)={0.06*vdd} v(xcore.qb_7_10)={0.4*vdd} v(xcore.q_7_11)={0.4*vdd} v(xcore.qb_7_11)={0.06*vdd} v(xcore.q_7_12)={0.06*vdd} v(xcore.qb_7_12)={0.4*vdd} v(xcore.q_7_13)={0.4*vdd} v(xcore.qb_7_13)={0.06*vdd} v(xcore.q_7_14)={0.06*vdd} v(xcore.qb_7_14)={0.4*vdd} v(xcore.q_7_15)={0.4*vdd} v(xcore.qb_7_15)={0.06*vdd}
.ic v(xcore.q_8_0)={0.4*vdd} v(xcore.qb_8_0)={0.06*vdd} v(xcore.q_8_1)={0.06*vdd} v(xcore.qb_8_1)={0.4*vdd} v(xcore.q_8_2)={0.4*vdd} v(xcore.qb_8_2)={0.06*vdd} v(xcore.q_8_3)={0.06*vdd} v(xcore.qb_8_3)={0.4*vdd} v(xcore.q_8_4)={0.4*vdd} v(xcore.qb_8_4)={0.06*vdd} v(xcore.q_8_5)={0.06*vdd} v(xcore.qb_8_5)={0.4*vdd} v(xcore.q_8_6)={0.4*vdd} v(xcore.qb_8_6)={0.06*vdd} v(xcore.q_8_7)={0.06*vdd} v(xcore.qb_8_7)={0.4*vdd} v(xcore.q_8_8)={0.4*vdd} v(xcore.qb_8_8)={0.06*vdd} v(xcore.q_8_9)={0.06*vdd} v(xcore.qb_8_9)={0.4*vdd} v(xcore.q_8_10)={0.4*vdd} v(xcore.qb_8_10)={0.06*vdd} v(xcore.q_8_11)={0.06*vdd} v(xcore.qb_8_11)={0.4*vdd} v(xcore.q_8_12)={0.4*vdd} v(xcore.qb_8_12)={0.06*vdd} v(xcore.q_8_13)={0.06*vdd} v(xcore.qb_8_13)={0.4*vdd} v(xcore.q_8_14)={0.4*vdd} v(xcore.qb_8_14)={0.06*vdd} v(xcore.q_8_15)={0.06*vdd} v(xcore.qb_8_15)={0.4*vdd}
.ic v(xcore.q_9_0)={0.06*vdd} v(xcore.qb_9_0)={0.4*vdd} v(xcore.q_9_1)={0.4*vdd} v(xcore.qb_9_1)={0.06*vdd} v(xcore.q_9_2)={0.06*vdd} v(xcore.qb_9_2)={0.4*vdd} v(xcore.q_9_3)={0.4*vdd} v(xcore.qb_9_3)={0.06*vdd} v(xcore.q_9_4)={0.06*vdd} v(xcore.qb_9_4)={0.4*vdd} v(xcore.q_9_5)={0.4*vdd} v(xcore.qb_9_5)={0.06*vdd} v(xcore.q_9_6)={0.06*vdd} v(xcore.qb_9_6)={0.4*vdd} v(xcore.q_9_7)={0.4*vdd} v(xcore.qb_9_7)={0.06*vdd} v(xcore.q_9_8)={0.06*vdd} v(xcore.qb_9_8)={0.4*vdd} v(xcore.q_9_9)={0.4*vdd} v(xcore.qb_9_9)={0.06*vdd} v(xcore.q_9_10)={0.06*vdd} v(xcore.qb_9_10)={0.4*vdd} v(xcore.q_9_11)={0.4*vdd} v(xcore.qb_9_11)={0.06*vdd} v(xcore.q_9_12)={0.06*vdd} v(xcore.qb_9_12)={0.4*vdd} v(xcore.q_9_13)={0.4*vdd} v(xcore.qb_9_13)={0.06*vdd} v(xcore.q_9_14)={0.06*vdd} v(xcore.qb_9_14)={0.4*vdd} v(xcore.q_9_15)={0.4*vdd} v(xcore.qb_9_15)={0.06*vdd}
.ic v(xcore.q_10_0)={0.4*vdd} v(xcore.qb_10_0)={0.06*vdd} v(xcore.q_10_1)={0.06*vdd} v(xcore.qb_10_1)={0.4*vdd} v(xcore.q_10_2)={0.4*vdd} v(xcore.qb_10_2)={0.06*vdd} v(xcore.q_10_3)={0.06*vdd} v(xcore.qb_10_3)={0.4*vdd} v(xcore.q_10_4)={0.4*vdd} v(xcore.qb_10_4)={0.06*vdd} v(xcore.q_10_5)={0.06*vdd} v(xcore.qb_10_5)={0.4*vdd} v(xcore.q_10_6)={0.4*vdd} v(xcore.qb_10_6)={0.06*vdd} v(xcore.q_10_7)={0.06*vdd} v(xcore.qb_10_7)={0.4*vdd} v(xcore.q_10_8)={0.4*vdd} v(xcore.qb_10_8)={0.06*vdd} v(xcore.q_10_9)={0.06*vdd} v(xcore.qb_10_9)={0.4*vdd} v(xcore.q_10_10)={0.4*vdd} v(xcore.qb_10_10)={0.06*vdd} v(xcore.q_10_11)={0.06*vdd} v(xcore.qb_10_11)={0.4*vdd} v(xcore.q_10_12)={0.4*vdd} v(xcore.qb_10_12)={0.06*vdd} v(xcore.q_10_13)={0.06*vdd} v(xcore.qb_10_13)={0.4*vdd} v(xcore.q_10_14)={0.4*vdd} v(xcore.qb_10_14)={0.06*vdd} v(xcore.q_10_15)={0.06*vdd} v(xcore.qb_10_15)={0.4*vdd}
.ic v(xcore.q_11_0)={0.06*vdd} v(xcore.qb_11_0)={0.4*vdd} v(xcore.q_11_1)={0.4*vdd} v(xcore.qb_11_1)={0.06*vdd} v(xcore.q_11_2)={0.06*vdd} v(xcore.qb_11_2)={0.4*vdd} v(xcore.q_11_3)={0.4*vdd} v(xcore.qb_11_3)={0.06*vdd} v(xcore.q_11_4)={0.06*vdd} v(xcore.qb_11_4)={0.4*vdd} v(xcore.q_11_5)={0.4*vdd} v(xcore.qb_11_5)={0.06*vdd} v(xcore.q_11_6)={0.06*vdd} v(xcore.qb_11_6)={0.4*vdd} v(xcore.q_11_7)={0.4*vdd} v(xcore.qb_11_7)={0.06*vdd} v(xcore.q_11_8)={0.06*vdd} v(xcore.qb_11_8)={0.4*vdd} v(xcore.q_11_9)={0.4*vdd} v(xcore.qb_11_9)={0.06*vdd} v(xcore.q_11_10)={0.06*vdd} v(xcore.qb_11_10)={0.4*vdd} v(xcore.q_11_11)={0.4*vdd} v(xcore.qb_11_11)={0.06*vdd} v(xcore.q_11_12)={0.06*vdd} v(xcore.qb_11_12)={0.4*vdd} v(xcore.q_11_13)={0.4*vdd} v(xcore.qb_11_13)={0.06*vdd} v(xcore.q_11_14)={0.06*vdd} v(xcore.qb_11_14)={0.4*vdd} v(xcore.q_11_15)={0.4*vdd} v(xcore.qb_11_15)={0.06*vdd}
.ic v(xcore.q_12_0)={0.4*vdd} v(xcore.qb_12_0)={0.06*vdd} v(xcore.q_12_1)={0.06*vdd} v(xcore.qb_12_1)={0.4*vdd} v(xcore.q_12_2)={0.4*vdd} v(xcore.qb_12_2)={0.06*vdd} v(xcore.q_12_3)={0.06*vdd} v(xcore.qb_12_3)={0.4*vdd} v(xcore.q_12_4)={0.4*vdd} v(xcore.qb_12_4)={0.06*vdd} v(xcore.q_12_5)={0.06*vdd} v(xcore.qb_12_5)={0.4*vdd} v(xcore.q_12_6)={0.4*vdd} v(xcore.qb_12_6)={0.06*vdd} v(xcore.q_12_7)={0.06*vdd} v(xcore.qb_12_7)={0.4*vdd} v(xcore.q_12_8)={0.4*vdd} v(xcore.qb_12_8)={0.06*vdd} v(xcore.q_12_9)={0.06*vdd} v(xcore.qb_12_9)={0.4*vdd} v(xcore.q_12_10)={0.4*vdd} v(xcore.qb_12_10)={0.06*vdd} v(xcore.q_12_11)={0.06*vdd} v(xcore.qb_12_11)={0.4*vdd} v(xcore.q_12_12)={0.4*vdd} v(xcore.qb_12_12)={0.06*vdd} v(xcore.q_12_13)={0.06*vdd} v(xcore.qb_12_13)={0.4*vdd} v(xcore.q_12_14)={0.4*vdd} v(xcore.qb_12_14)={0.06*vdd} v(xcore.q_12_15)={0.06*vdd} v(xcore.qb_12_15)={0.4*vdd}
.ic v(xcore.q_13_0)={0.06*vdd} v(xcore.qb_13_0)={0.4*vdd} v(xcore.q_13_1)={0.4*vdd} v(xcore.qb_13_1)={0.06*vdd} v(xcore.q_13_2)={0.06*vdd} v(xcore.qb_13_2)={0.4*vdd} v(xcore.q_13_3)={0.4*vdd} v(xcore.qb_13_3)={0.06*vdd} v(xcore.q_13_4)={0.06*vdd} v(xcore.qb_13_4)={0.4*vdd} v(xcore.q_13_5)={0.4*vdd} v(xcore.qb_13_5)={0.06*vdd} v(xcore.q_13_6)={0.06*vdd} v(xcore.qb_13_6)={0.4*vdd} v(xcore.q_13_7)={0.4*vdd} v(xcore.qb_13_7)={0.06*vdd} v(xcore.q_13_8)={0.06*vdd} v(xcore.qb_13_8)={0.4*vdd} v(xcore.q_13_9)={0.4*vdd} v(xcore.qb_13_9)={0.06*vdd} v(xcore.q_13_10)={0.06*vdd} v(xcore.qb_13_10)={0.4*vdd} v(xcore.q_13_11)={0.4*vdd} v(xcore.qb_13_11)={0.06*vdd} v(xcore.q_13_12)={0.06*vdd} v(xcore.qb_13_12)={0.4*vdd} v(xcore.q_13_13)={0.4*vdd} v(xcore.qb_13_13)={0.06*vdd} v(xcore.q_13_14)={0.06*vdd} v(xcore.qb_13_14)={0.4*vdd} v(xcore.q_13_15)={0.4*vdd} v(xcore.qb_13_15)={0.06*vdd}
.ic v(xcore.q_14_0)={0.4*vdd} v(xcore.qb_14_0)={0.06*vdd} v(xcore.q_14_1)={0.06*vdd} v(xcore.qb_14_1)={0.4*vdd} v(xcore.q_14_2)={0.4*vdd} v(xcore.qb_14_2)={0.06*vdd} v(xcore.q_14_3)={0.06*vdd} v(xcore.qb_14_3)={0.4*vdd} v(xcore.q_14_4)={0.4*vdd} v(xcore.qb_14_4)={0.06*vdd} v(xcore.q_14_5)={0.06*vdd} v(xcore.qb_14_5)={0.4*vdd} v(xcore.q_14_6)={0.4*vdd} v(xcore.qb_14_6)={0.06*vdd} v(xcore.q_14_7)={0.06*vdd} v(xcore.qb_14_7)={0.4*vdd} v(xcore.q_14_8)={0.4*vdd} v(xcore.qb_14_8)={0.06*vdd} v(xcore.q_14_9)={0.06*vdd} v(xcore.qb_14_9)={0.4*vdd} v(xcore.q_14_10)={0.4*vdd} v(xcore.qb_14_10)={0.06*vdd} v(xcore.q_14_11)={0.06*vdd} v(xcore.qb_14_11)={0.4*vdd} v(xcore.q_14_12)={0.4*vdd} v(xcore.qb_14_12)={0.06*vdd} v(xcore.q_14_13)={0.06*vdd} v(xcore.qb_14_13)={0.4*vdd} v(xcore.q_14_14)={0.4*vdd} v(xcore.qb_14_14)={0.06*vdd} v(xcore.q_14_15)={0.06*vdd} v(xcore.qb_14_15)={0.4*vdd}
.ic v(xcore.q_15_0)={0.06*vdd} v(xcore.qb_15_0)={0.4*vdd} v(xcore.q_15_1)={0.4*vdd} v(xcore.qb_15_1)={0.06*vdd} v(xcore.q_15_2)={0.06*vdd} v(xcore.qb_15_2)={0.4*vdd} v(xcore.q_15_3)={0.4*vdd} v(xcore.qb_15_3)={0.06*vdd} v(xcore.q_15_4)={0.06*vdd} v(xcore.qb_15_4)={0.4*vdd} v(xcore.q_15_5)={0.4*vdd} v(xcore.qb_15_5)={0.06*vdd} v(xcore.q_15_6)={0.06*vdd} v(xcore.qb_15_6)={0.4*vdd} v(xcore.q_15_7)={0.4*vdd} v(xcore.qb_15_7)={0.06*vdd} v(xcore.q_15_8)={0.06*vdd} v(xcore.qb_15_8)={0.4*vdd} v(xcore.q_15_9)={0.4*vdd} v(xcore.qb_15_9)={0.06*vdd} v(xcore.q_15_10)={0.06*vdd} v(xcore.qb_15_10)={0.4*vdd} v(xcore.q_15_11)={0.4*vdd} v(xcore.qb_15_11)={0.06*vdd} v(xcore.q_15_12)={0.06*vdd} v(xcore.qb_15_12)={0.4*vdd} v(xcore.q_15_13)={0.4*vdd} v(xcore.qb_15_13)={0.06*vdd} v(xcore.q_15_14)={0.06*vdd} v(xcore.qb_15_14)={0.4*vdd} v(xcore.q_15_15)={0.4*vdd} v(xcore.qb_15_15)={0.06*vdd}

* Keep the retention bench's gmin, because the default 1e-12 on every junction lifts VVDD by hundreds
* of millivolts at 27 C and below
.options klu gmin=1e-20
.save v(slp) v(vvdd) v(vvss) v(vdd) v(xcore.q_0_0) v(xcore.q_0_1) v(xcore.q_15_14) v(xcore.q_15_15)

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
meas tran t_vvdd_up when v(vvdd)=$&target rise=1
meas tran vvss_peak max v(vvss) from=2n to=20n
let t_rails_ns = (t_restored - t_release) * 1e9
let t_vvdd_ns = (t_vvdd_up - t_release) * 1e9
let vvss_peak_mv = vvss_peak * 1e3
print t_rails_ns
print t_vvdd_ns
print vvss_peak_mv

* corner cells still hold the checkerboard at the end
meas tran high_first find v(xcore.q_0_0) at=19.9n
meas tran high_last find v(xcore.q_15_15) at=19.9n
meas tran low_first find v(xcore.q_0_1) at=19.9n
meas tran low_last find v(xcore.q_15_14) at=19.9n
let cells_kept = (high_first gt 0.9*supply) + (high_last gt 0.9*supply) + (low_first lt 0.1*supply) + (low_last lt 0.1*supply)
print cells_kept
quit
.endc

.end
