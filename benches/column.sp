scarlet-hold column bench, bit 15 with its replica column and the whole control

.include ../spice/sh_rowdec.spice
.include ../build/levels/sh_ctrl.spice
.include ../build/levels/sh_retctl.spice
.param vdd=1.8
.csparam vdd={vdd}

* supply
vsupply VDD 0 {vdd}

* Inputs change 1 ns after a rising edge, through 100 ohm with 100 ps edges.
* Rising edges at 10 ns + 20 ns k:
*   1 write 1 to word 15, 2 read 15, 3 write 0 to 15, 4 read 15, 5 write 1 to word 0,
*   6 read 0, 7 read 15 with RET rising after edge 6, 8 write 1 to 15 blocked in retention,
*   9 read 0 with RET fallen after edge 8, 10 read 15
vclk_source clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
ven_source en_source 0 pwl(0 0 11n 0 11.1n {vdd})
vwe_source we_source 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0
+ 91n 0 91.1n {vdd} 111n {vdd} 111.1n 0 151n 0 151.1n {vdd} 171n {vdd} 171.1n 0)
vadr_source adr_source 0 pwl(0 0 11n 0 11.1n {vdd} 91n {vdd} 91.1n 0 131n 0 131.1n {vdd}
+ 171n {vdd} 171.1n 0 191n 0 191.1n {vdd})
vdin_source din_source 0 pwl(0 0 11n 0 11.1n {vdd} 51n {vdd} 51.1n 0 91n 0 91.1n {vdd})
vret_source ret_source 0 pwl(0 0 131n 0 131.1n {vdd} 171n {vdd} 171.1n 0)
vlow_source low_source 0 0
rclk_source clk_source CLK 100
ren_source en_source EN 100
rwe_source we_source WE 100
ra0_source adr_source A0 100
ra1_source adr_source A1 100
ra2_source adr_source A2 100
ra3_source adr_source A3 100
rdin_source din_source DIN 100
rret_source ret_source RET 100
rlow_source low_source LOW 100

* control, retention control and row decoder
xctrl CLK EN WE A0 A1 A2 A3 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW DIN
+ SLP SAE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN RWL PCHB WEN VDD 0 sh_ctrl
xretctl CLK RET SLP SLPB VDD 0 sh_retctl
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD 0 sh_rowdec

* bit 15, its cells on the supply rails
x0 BL BLB WL0 Q0 QB0 VDD 0 VDD 0 sh_bitcell
x1 BL BLB WL1 Q1 QB1 VDD 0 VDD 0 sh_bitcell
x2 BL BLB WL2 Q2 QB2 VDD 0 VDD 0 sh_bitcell
x3 BL BLB WL3 Q3 QB3 VDD 0 VDD 0 sh_bitcell
x4 BL BLB WL4 Q4 QB4 VDD 0 VDD 0 sh_bitcell
x5 BL BLB WL5 Q5 QB5 VDD 0 VDD 0 sh_bitcell
x6 BL BLB WL6 Q6 QB6 VDD 0 VDD 0 sh_bitcell
x7 BL BLB WL7 Q7 QB7 VDD 0 VDD 0 sh_bitcell
x8 BL BLB WL8 Q8 QB8 VDD 0 VDD 0 sh_bitcell
x9 BL BLB WL9 Q9 QB9 VDD 0 VDD 0 sh_bitcell
x10 BL BLB WL10 Q10 QB10 VDD 0 VDD 0 sh_bitcell
x11 BL BLB WL11 Q11 QB11 VDD 0 VDD 0 sh_bitcell
x12 BL BLB WL12 Q12 QB12 VDD 0 VDD 0 sh_bitcell
x13 BL BLB WL13 Q13 QB13 VDD 0 VDD 0 sh_bitcell
x14 BL BLB WL14 Q14 QB14 VDD 0 VDD 0 sh_bitcell
x15 BL BLB WL15 Q15 QB15 VDD 0 VDD 0 sh_bitcell
xprecharge PCHB BL BLB VDD sh_precharge
xwdrv WEN DQ15 BL BLB VDD 0 sh_wdrv
xsense BL BLB SAE DOUT VDD 0 sh_sense
xcapture CLK DOUT 0 0 VDD VDD capture sky130_fd_sc_hd__dfxtp_1

* Type the replica column as sh_core holds it: QB on the cell supply, so each cell
* stores 0 on RBL, and the first four open on RWL.
xr_0 RBL VDD RWL RQ0 VDD VDD 0 VDD 0 sh_bitcell
xr_1 RBL VDD RWL RQ1 VDD VDD 0 VDD 0 sh_bitcell
xr_2 RBL VDD RWL RQ2 VDD VDD 0 VDD 0 sh_bitcell
xr_3 RBL VDD RWL RQ3 VDD VDD 0 VDD 0 sh_bitcell
xr_4 RBL VDD 0 RQ4 VDD VDD 0 VDD 0 sh_bitcell
xr_5 RBL VDD 0 RQ5 VDD VDD 0 VDD 0 sh_bitcell
xr_6 RBL VDD 0 RQ6 VDD VDD 0 VDD 0 sh_bitcell
xr_7 RBL VDD 0 RQ7 VDD VDD 0 VDD 0 sh_bitcell
xr_8 RBL VDD 0 RQ8 VDD VDD 0 VDD 0 sh_bitcell
xr_9 RBL VDD 0 RQ9 VDD VDD 0 VDD 0 sh_bitcell
xr_10 RBL VDD 0 RQ10 VDD VDD 0 VDD 0 sh_bitcell
xr_11 RBL VDD 0 RQ11 VDD VDD 0 VDD 0 sh_bitcell
xr_12 RBL VDD 0 RQ12 VDD VDD 0 VDD 0 sh_bitcell
xr_13 RBL VDD 0 RQ13 VDD VDD 0 VDD 0 sh_bitcell
xr_14 RBL VDD 0 RQ14 VDD VDD 0 VDD 0 sh_bitcell
xr_15 RBL VDD 0 RQ15 VDD VDD 0 VDD 0 sh_bitcell
xreplica RWL RBL PCHB SAE VDD 0 sh_replica

* bit line wire, 16 pitches of 2.5 um at 0.2 fF/um
cbl BL 0 8f
cblb BLB 0 8f
crbl RBL 0 8f

* Load every WL with the other 15 columns' pass gates (30 x 0.72 fF) and 56 um of wire.
* RWL gets only the wire, since sh_replica carries its own gate load.
cwl0 WL0 0 33f
cwl1 WL1 0 33f
cwl2 WL2 0 33f
cwl3 WL3 0 33f
cwl4 WL4 0 33f
cwl5 WL5 0 33f
cwl6 WL6 0 33f
cwl7 WL7 0 33f
cwl8 WL8 0 33f
cwl9 WL9 0 33f
cwl10 WL10 0 33f
cwl11 WL11 0 33f
cwl12 WL12 0 33f
cwl13 WL13 0 33f
cwl14 WL14 0 33f
cwl15 WL15 0 33f
crwl RWL 0 11f

* Load the shared controls with the other 15 slices, gate width at 1.8 fF/um plus wire
* (PCHB 2.5 um, WEN 2 um, SAE 3.7 um a slice), and the unused data flops with their drivers.
cpchb PCHB 0 80f
cwen WEN 0 65f
csae SAE 0 111f
cslp SLP 0 14f
cdq0 DQ0 0 4f
cdq1 DQ1 0 4f
cdq2 DQ2 0 4f
cdq3 DQ3 0 4f
cdq4 DQ4 0 4f
cdq5 DQ5 0 4f
cdq6 DQ6 0 4f
cdq7 DQ7 0 4f
cdq8 DQ8 0 4f
cdq9 DQ9 0 4f
cdq10 DQ10 0 4f
cdq11 DQ11 0 4f
cdq12 DQ12 0 4f
cdq13 DQ13 0 4f
cdq14 DQ14 0 4f

* Start every cell at 0 and DOUT at 0, so that no cell sits metastable after the
* operating point and every read moves DOUT.
.ic v(Q0)=0 v(Q1)=0 v(Q2)=0 v(Q3)=0 v(Q4)=0 v(Q5)=0 v(Q6)=0 v(Q7)=0
+ v(Q8)=0 v(Q9)=0 v(Q10)=0 v(Q11)=0 v(Q12)=0 v(Q13)=0 v(Q14)=0 v(Q15)=0
+ v(QB0)={vdd} v(QB1)={vdd} v(QB2)={vdd} v(QB3)={vdd} v(QB4)={vdd} v(QB5)={vdd}
+ v(QB6)={vdd} v(QB7)={vdd} v(QB8)={vdd} v(QB9)={vdd} v(QB10)={vdd} v(QB11)={vdd}
+ v(QB12)={vdd} v(QB13)={vdd} v(QB14)={vdd} v(QB15)={vdd}
+ v(xsense.m)={vdd} v(xsense.n)=0

.options klu
.save v(CLK) v(DOUT) v(BL) v(BLB) v(SAE) v(PCHB) v(RBL) v(Q0) v(Q15) v(SLP) i(vsupply)
+ v(xctrl.CKD) v(WLEN) v(WEN)
+ v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10)
+ v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)

.control
tran 20p 230n 0 0.5n
let half = $&vdd / 2
let near = $&vdd - 0.05
let split = abs(v(BL) - v(BLB))
let checks = 0
let correct = 0

* reads: DOUT must move to its value, and the split is taken where SAE crosses VDD/2
compose read_cycles values 2 4 6 7 9 10
compose read_wants values 1 0 1 0 1 0
let smallest_split = 1e9
let slowest_access = 0
let latest_sae = 0
let missing_sae = 0
let dead_reads = 0
let k = 0
while k < 6
  let edge = 10e-9 + 20e-9 * read_cycles[k]
  let window = edge + 9.9e-9
  let sample = edge + 19.9e-9
  let want = read_wants[k]
  let t_sae = -1
  let t_dout = -1
  let at_sae = -1
  let dout_level = -1
  meas tran t_sae when v(SAE)=$&half rise=1 td=$&edge
  if want eq 1
    meas tran t_dout when v(DOUT)=$&half rise=1 td=$&edge
  else
    meas tran t_dout when v(DOUT)=$&half fall=1 td=$&edge
  end
  meas tran dout_level find v(DOUT) at=$&sample
  if t_sae gt edge and t_sae lt window
    meas tran at_sae find split at=$&t_sae
    let sae_ns = (t_sae - edge) * 1e9
    if sae_ns gt latest_sae
      let latest_sae = sae_ns
    end
  else
    let at_sae = 0
    let missing_sae = missing_sae + 1
  end
  let split_mv = at_sae * 1e3
  if split_mv lt smallest_split
    let smallest_split = split_mv
  end
  let good = 0
  if t_dout gt edge and t_dout lt window
    let access_ns = (t_dout - edge) * 1e9
    if access_ns gt slowest_access
      let slowest_access = access_ns
    end
    if want eq 1 and dout_level gt 0.9 * $&vdd
      let good = 1
    end
    if want eq 0 and dout_level lt 0.1 * $&vdd
      let good = 1
    end
  else
    let access_ns = -1
    let dead_reads = dead_reads + 1
  end
  let checks = checks + 1
  let correct = correct + good
  let cycle = read_cycles[k]
  echo "read in cycle $&cycle: DOUT $&dout_level V, access $&access_ns ns, split $&split_mv mV at SAE"
  let k = k + 1
end

* writes: the cell node just before the next edge
compose write_cells values 15 15 0
compose write_cycles values 1 3 5
compose write_wants values 1 0 1
let k = 0
while k < 3
  let sample = 10e-9 + 20e-9 * write_cycles[k] + 19.9e-9
  let cell = write_cells[k]
  let level = -1
  if cell eq 15
    meas tran level find v(Q15) at=$&sample
  else
    meas tran level find v(Q0) at=$&sample
  end
  let good = 0
  if write_wants[k] eq 1 and level gt 0.9 * $&vdd
    let good = 1
  end
  if write_wants[k] eq 0 and level lt 0.1 * $&vdd
    let good = 1
  end
  let checks = checks + 1
  let correct = correct + good
  let k = k + 1
end

* blocked write in retention: word 15 keeps its 0 and neither WL15 nor PCHB moves
meas tran q15_blocked find v(Q15) at=189.9n
meas tran wl_blocked max v(WL15) from=170n to=190n
meas tran pchb_blocked max v(PCHB) from=170n to=190n
let checks = checks + 1
if q15_blocked lt 0.1 * $&vdd and wl_blocked lt 0.1 and pchb_blocked lt 0.1
  let correct = correct + 1
end

* word line glitch on rows never addressed
let glitch = 0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran peak max v(WL$row) from=0 to=230n
  if peak gt glitch
    let glitch = peak
  end
end

* WL rise at the first read, and BLB back within 50 mV of VDD after the write of cycle 1
meas tran t_wl_rise trig v(WL15) val=$&vdd*0.1 rise=2 targ v(WL15) val=$&vdd*0.9 rise=2
meas tran t_precharge trig v(PCHB) val=$&half fall=1 td=31n targ v(BLB) val=$&near rise=1 td=31n

* event times after the edge of the write in cycle 1 (30 ns) and the read in cycle 2 (50 ns)
meas tran ev_ckd when v(xctrl.CKD)=$&half rise=1 td=50n
meas tran ev_wlen when v(WLEN)=$&half rise=1 td=50n
meas tran ev_pchb_off when v(PCHB)=$&half rise=1 td=50n
meas tran ev_wl when v(WL15)=$&half rise=1 td=50n
meas tran ev_rbl when v(RBL)=$&half fall=1 td=50n
meas tran ev_sae when v(SAE)=$&half rise=1 td=50n
meas tran ev_dout when v(DOUT)=$&half rise=1 td=50n
meas tran ev_wl_read_off when v(WL15)=$&half fall=1 td=50n
meas tran ev_wen when v(WEN)=$&half rise=1 td=30n
meas tran ev_flip when v(Q15)=$&half rise=1 td=30n
meas tran ev_wl_write_off when v(WL15)=$&half fall=1 td=30n
meas tran ev_pchb_on when v(PCHB)=$&half fall=1 td=30n
let event_ns = (ev_ckd - 50e-9) * 1e9
echo "event_ckd_ns = $&event_ns"
let event_ns = (ev_wlen - 50e-9) * 1e9
echo "event_wlen_ns = $&event_ns"
let event_ns = (ev_pchb_off - 50e-9) * 1e9
echo "event_pchb_off_ns = $&event_ns"
let event_ns = (ev_wl - 50e-9) * 1e9
echo "event_wl_ns = $&event_ns"
let event_ns = (ev_rbl - 50e-9) * 1e9
echo "event_rbl_ns = $&event_ns"
let event_ns = (ev_sae - 50e-9) * 1e9
echo "event_sae_ns = $&event_ns"
let event_ns = (ev_dout - 50e-9) * 1e9
echo "event_dout_ns = $&event_ns"
let event_ns = (ev_wl_read_off - 50e-9) * 1e9
echo "event_wl_read_off_ns = $&event_ns"
let event_ns = (ev_wen - 30e-9) * 1e9
echo "event_wen_ns = $&event_ns"
let event_ns = (ev_flip - 30e-9) * 1e9
echo "event_flip_ns = $&event_ns"
let event_ns = (ev_wl_write_off - 30e-9) * 1e9
echo "event_wl_write_off_ns = $&event_ns"
let event_ns = (ev_pchb_on - 30e-9) * 1e9
echo "event_pchb_on_ns = $&event_ns"

* supply power over cycles 1 to 6, three writes and three reads
meas tran i_column avg i(vsupply) from=20n to=140n

let t_wl_rise_ns = t_wl_rise * 1e9
let t_precharge_ns = t_precharge * 1e9
let wl_glitch_mv = glitch * 1e3
let p_column_uw = -i_column * $&vdd * 1e6
echo "split_at_sae_mv = $&smallest_split"
* A read whose DOUT never moved has no access time, so none is printed then.
if dead_reads eq 0
  echo "t_access_ns = $&slowest_access"
else
  echo "no access time: $&dead_reads reads moved DOUT to no valid level inside the window"
end
echo "t_sae_ns = $&latest_sae"
echo "sae_missing = $&missing_sae"
echo "column_checks = $&checks"
echo "column_correct = $&correct"
echo "t_wl_rise_ns = $&t_wl_rise_ns"
echo "t_precharge_ns = $&t_precharge_ns"
echo "wl_glitch_mv = $&wl_glitch_mv"
echo "p_column_uw = $&p_column_uw"
quit
.endc

.end
