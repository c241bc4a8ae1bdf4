scarlet-hold standby bench, periphery leakage in retention by block

.include ../spice/sh_rowdec.spice
.include ../build/levels/sh_ctrl.spice
.include ../build/levels/sh_retctl.spice
.param vdd=1.8

* one supply per block
vctrl VDD_CTRL 0 {vdd}
vretctl VDD_RETCTL 0 {vdd}
vrowdec VDD_ROWDEC 0 {vdd}
vreplica VDD_REPLICA 0 {vdd}
vprecharge VDD_PRECHARGE 0 {vdd}
vwdrv VDD_WDRV 0 {vdd}
vsense VDD_SENSE 0 {vdd}

* RET rises before the one clock edge at 10 ns, then CLK stays low
vclk_source clk_source 0 pwl(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)
rclk_source clk_source CLK 100
vret_source ret_source 0 pwl(0 0 2n 0 2.1n {vdd})
rret_source ret_source RET 100
vlow_source low_source 0 0
rlow_source low_source LOW 100

* control, retention control and decoder
xctrl CLK LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ SLP SAE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN RWL PCHB WEN VDD_CTRL 0 sh_ctrl
xretctl CLK RET SLP SLPB VDD_RETCTL 0 sh_retctl
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD_ROWDEC 0 sh_rowdec

* replica periphery, RBL held by its own precharge
xreplica RWL RBL PCHB SAE VDD_REPLICA 0 sh_replica

* column periphery
xprecharge0 PCHB BL0 BLB0 VDD_PRECHARGE sh_precharge
xprecharge1 PCHB BL1 BLB1 VDD_PRECHARGE sh_precharge
xprecharge2 PCHB BL2 BLB2 VDD_PRECHARGE sh_precharge
xprecharge3 PCHB BL3 BLB3 VDD_PRECHARGE sh_precharge
xprecharge4 PCHB BL4 BLB4 VDD_PRECHARGE sh_precharge
xprecharge5 PCHB BL5 BLB5 VDD_PRECHARGE sh_precharge
xprecharge6 PCHB BL6 BLB6 VDD_PRECHARGE sh_precharge
xprecharge7 PCHB BL7 BLB7 VDD_PRECHARGE sh_precharge
xprecharge8 PCHB BL8 BLB8 VDD_PRECHARGE sh_precharge
xprecharge9 PCHB BL9 BLB9 VDD_PRECHARGE sh_precharge
xprecharge10 PCHB BL10 BLB10 VDD_PRECHARGE sh_precharge
xprecharge11 PCHB BL11 BLB11 VDD_PRECHARGE sh_precharge
xprecharge12 PCHB BL12 BLB12 VDD_PRECHARGE sh_precharge
xprecharge13 PCHB BL13 BLB13 VDD_PRECHARGE sh_precharge
xprecharge14 PCHB BL14 BLB14 VDD_PRECHARGE sh_precharge
xprecharge15 PCHB BL15 BLB15 VDD_PRECHARGE sh_precharge
xwdrv0 WEN DQ0 BL0 BLB0 VDD_WDRV 0 sh_wdrv
xwdrv1 WEN DQ1 BL1 BLB1 VDD_WDRV 0 sh_wdrv
xwdrv2 WEN DQ2 BL2 BLB2 VDD_WDRV 0 sh_wdrv
xwdrv3 WEN DQ3 BL3 BLB3 VDD_WDRV 0 sh_wdrv
xwdrv4 WEN DQ4 BL4 BLB4 VDD_WDRV 0 sh_wdrv
xwdrv5 WEN DQ5 BL5 BLB5 VDD_WDRV 0 sh_wdrv
xwdrv6 WEN DQ6 BL6 BLB6 VDD_WDRV 0 sh_wdrv
xwdrv7 WEN DQ7 BL7 BLB7 VDD_WDRV 0 sh_wdrv
xwdrv8 WEN DQ8 BL8 BLB8 VDD_WDRV 0 sh_wdrv
xwdrv9 WEN DQ9 BL9 BLB9 VDD_WDRV 0 sh_wdrv
xwdrv10 WEN DQ10 BL10 BLB10 VDD_WDRV 0 sh_wdrv
xwdrv11 WEN DQ11 BL11 BLB11 VDD_WDRV 0 sh_wdrv
xwdrv12 WEN DQ12 BL12 BLB12 VDD_WDRV 0 sh_wdrv
xwdrv13 WEN DQ13 BL13 BLB13 VDD_WDRV 0 sh_wdrv
xwdrv14 WEN DQ14 BL14 BLB14 VDD_WDRV 0 sh_wdrv
xwdrv15 WEN DQ15 BL15 BLB15 VDD_WDRV 0 sh_wdrv
xsense0 BL0 BLB0 SAE DOUT0 VDD_SENSE 0 sh_sense
xsense1 BL1 BLB1 SAE DOUT1 VDD_SENSE 0 sh_sense
xsense2 BL2 BLB2 SAE DOUT2 VDD_SENSE 0 sh_sense
xsense3 BL3 BLB3 SAE DOUT3 VDD_SENSE 0 sh_sense
xsense4 BL4 BLB4 SAE DOUT4 VDD_SENSE 0 sh_sense
xsense5 BL5 BLB5 SAE DOUT5 VDD_SENSE 0 sh_sense
xsense6 BL6 BLB6 SAE DOUT6 VDD_SENSE 0 sh_sense
xsense7 BL7 BLB7 SAE DOUT7 VDD_SENSE 0 sh_sense
xsense8 BL8 BLB8 SAE DOUT8 VDD_SENSE 0 sh_sense
xsense9 BL9 BLB9 SAE DOUT9 VDD_SENSE 0 sh_sense
xsense10 BL10 BLB10 SAE DOUT10 VDD_SENSE 0 sh_sense
xsense11 BL11 BLB11 SAE DOUT11 VDD_SENSE 0 sh_sense
xsense12 BL12 BLB12 SAE DOUT12 VDD_SENSE 0 sh_sense
xsense13 BL13 BLB13 SAE DOUT13 VDD_SENSE 0 sh_sense
xsense14 BL14 BLB14 SAE DOUT14 VDD_SENSE 0 sh_sense
xsense15 BL15 BLB15 SAE DOUT15 VDD_SENSE 0 sh_sense

* Half of the DOUT latches start at 1 and half at 0, because a read leaves either
* and the output driver leaks from whichever device is off.
.ic v(xsense0.m)=0 v(xsense1.m)={vdd} v(xsense2.m)=0 v(xsense3.m)={vdd}
+ v(xsense4.m)=0 v(xsense5.m)={vdd} v(xsense6.m)=0 v(xsense7.m)={vdd}
+ v(xsense8.m)=0 v(xsense9.m)={vdd} v(xsense10.m)=0 v(xsense11.m)={vdd}
+ v(xsense12.m)=0 v(xsense13.m)={vdd} v(xsense14.m)=0 v(xsense15.m)={vdd}

.options klu
.save i(vctrl) i(vretctl) i(vrowdec) i(vreplica) i(vprecharge) i(vwdrv) i(vsense) v(slp) v(wl15) v(sae) v(pchb) v(wen)

.control
tran 0.1n 200n 0 2n
meas tran i_ctrl avg i(vctrl) from=150n to=200n
meas tran i_retctl avg i(vretctl) from=150n to=200n
meas tran i_rowdec avg i(vrowdec) from=150n to=200n
meas tran i_replica avg i(vreplica) from=150n to=200n
meas tran i_precharge avg i(vprecharge) from=150n to=200n
meas tran i_wdrv avg i(vwdrv) from=150n to=200n
meas tran i_sense avg i(vsense) from=150n to=200n
meas tran slp_level find v(slp) at=200n
meas tran wl_peak max v(wl15) from=150n to=200n
meas tran sae_peak max v(sae) from=150n to=200n
meas tran pchb_peak max v(pchb) from=150n to=200n
meas tran wen_peak max v(wen) from=150n to=200n

* currents into each block in nA
let ctrl_na = -i_ctrl * 1e9
let retctl_na = -i_retctl * 1e9
let rowdec_na = -i_rowdec * 1e9
let replica_na = -i_replica * 1e9
let precharge_na = -i_precharge * 1e9
let wdrv_na = -i_wdrv * 1e9
let sense_na = -i_sense * 1e9
let total_ua = (ctrl_na + retctl_na + rowdec_na + replica_na + precharge_na + wdrv_na + sense_na) / 1000
echo "i_ctrl_na = $&ctrl_na"
echo "i_retctl_na = $&retctl_na"
echo "i_rowdec_na = $&rowdec_na"
echo "i_replica_na = $&replica_na"
echo "i_precharge_na = $&precharge_na"
echo "i_wdrv_na = $&wdrv_na"
echo "i_sense_na = $&sense_na"
echo "i_periphery_ua = $&total_ua"

* retention state of the periphery's outputs
let slp_v = slp_level
let wl_mv = wl_peak * 1e3
let sae_mv = sae_peak * 1e3
let pchb_mv = pchb_peak * 1e3
let wen_mv = wen_peak * 1e3
echo "slp_v = $&slp_v"
echo "wl15_max_mv = $&wl_mv"
echo "sae_max_mv = $&sae_mv"
echo "pchb_max_mv = $&pchb_mv"
echo "wen_max_mv = $&wen_mv"
quit
.endc

.end
