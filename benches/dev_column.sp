Development bench of one bit column with its periphery

* setup.spice holds the corner (.lib, .temp, .param vdd) and the cell netlists
.include setup.spice
.csparam vdd={vdd}

* supply
vvdd vdd 0 {vdd}

* inputs through a 200 ohm source, 100 ps edges, rising clock edges at 10 ns + 20 ns k
*   cycle 0 idle, 1 write 1 to word 15, 2 read 15, 3 write 0 to 15, 4 read 15,
*   5 write 1 to word 0, 6 read 0, 7 read 15,
*   8 write 1 to word 15 with SLP high (blocked), 9 read 0 right after SLP falls, 10 read 15
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
ven en_s 0 pwl(0 0 20n 0 20.1n {vdd})
vwe we_s 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0)
vadr adr_s 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0 140n 0 140.1n {vdd}
+ 180n {vdd} 180.1n 0 200n 0 200.1n {vdd})
vdin din_s 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
vslp slp_s 0 pwl(0 0 151n 0 151.1n {vdd} 171n {vdd} 171.1n 0)
rclk clk_s clk 200
ren en_s en 200
rwe we_s we 200
ra0 adr_s a0 200
ra1 adr_s a1 200
ra2 adr_s a2 200
ra3 adr_s a3 200
rdin din_s din 200
rslp slp_s slp 200

* control and row decoder
xctl clk en we a0 a1 a2 a3 din din din din din din din din din din din din din din din din
+ slp sae aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen rwl pchb wen vdd 0 sh_ctrl
xdec aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 sh_rowdec

* the column, cells on ideal rails
x0 bl blb wl0 q0 qb0 vdd 0 vdd 0 sh_bitcell
x1 bl blb wl1 q1 qb1 vdd 0 vdd 0 sh_bitcell
x2 bl blb wl2 q2 qb2 vdd 0 vdd 0 sh_bitcell
x3 bl blb wl3 q3 qb3 vdd 0 vdd 0 sh_bitcell
x4 bl blb wl4 q4 qb4 vdd 0 vdd 0 sh_bitcell
x5 bl blb wl5 q5 qb5 vdd 0 vdd 0 sh_bitcell
x6 bl blb wl6 q6 qb6 vdd 0 vdd 0 sh_bitcell
x7 bl blb wl7 q7 qb7 vdd 0 vdd 0 sh_bitcell
x8 bl blb wl8 q8 qb8 vdd 0 vdd 0 sh_bitcell
x9 bl blb wl9 q9 qb9 vdd 0 vdd 0 sh_bitcell
x10 bl blb wl10 q10 qb10 vdd 0 vdd 0 sh_bitcell
x11 bl blb wl11 q11 qb11 vdd 0 vdd 0 sh_bitcell
x12 bl blb wl12 q12 qb12 vdd 0 vdd 0 sh_bitcell
x13 bl blb wl13 q13 qb13 vdd 0 vdd 0 sh_bitcell
x14 bl blb wl14 q14 qb14 vdd 0 vdd 0 sh_bitcell
x15 bl blb wl15 q15 qb15 vdd 0 vdd 0 sh_bitcell
xpre pchb bl blb vdd sh_precharge
xwdrv wen dq0 bl blb vdd 0 sh_wdrv
xsense bl blb sae dout vdd 0 sh_sense
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1
xrep rwl rbl pchb sae vdd 0 vdd 0 sh_replica

* bit line wire, 16 pitches of 2.5 um at 0.2 fF/um
cbl bl 0 8f
cblb blb 0 8f
crbl rbl 0 8f

* Load every WL with the other 15 columns' pass gates (30 x 0.72 fF) and 56 um of wire.
* RWL gets only the wire, since sh_replica carries its own gate load.
cwl0 wl0 0 33f
cwl1 wl1 0 33f
cwl2 wl2 0 33f
cwl3 wl3 0 33f
cwl4 wl4 0 33f
cwl5 wl5 0 33f
cwl6 wl6 0 33f
cwl7 wl7 0 33f
cwl8 wl8 0 33f
cwl9 wl9 0 33f
cwl10 wl10 0 33f
cwl11 wl11 0 33f
cwl12 wl12 0 33f
cwl13 wl13 0 33f
cwl14 wl14 0 33f
cwl15 wl15 0 33f
crwl rwl 0 11f

* other 15 columns on the shared controls, gate width at 1.8 fF/um plus wire
* (PCHB 2.5 um, WEN 2 um, SAE 3.7 um per column)
cpchb pchb 0 80f
cwen wen 0 65f
csae sae 0 111f
caq0 aq0 0 3f
caq1 aq1 0 3f
caq2 aq2 0 3f
caq3 aq3 0 3f
cdq1 dq1 0 4f
cdq2 dq2 0 4f
cdq3 dq3 0 4f
cdq4 dq4 0 4f
cdq5 dq5 0 4f
cdq6 dq6 0 4f
cdq7 dq7 0 4f
cdq8 dq8 0 4f
cdq9 dq9 0 4f
cdq10 dq10 0 4f
cdq11 dq11 0 4f
cdq12 dq12 0 4f
cdq13 dq13 0 4f
cdq14 dq14 0 4f
cdq15 dq15 0 4f

* Start every cell at 0 and DOUT at 0, so that no cell sits metastable after the
* operating point and every read moves DOUT.
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
+ v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd}
+ v(qb6)={vdd} v(qb7)={vdd} v(qb8)={vdd} v(qb9)={vdd} v(qb10)={vdd} v(qb11)={vdd}
+ v(qb12)={vdd} v(qb13)={vdd} v(qb14)={vdd} v(qb15)={vdd}
+ v(xsense.m)={vdd} v(xsense.n)=0

* KLU runs this deck about a third faster than the default solver
.option klu

.control
save clk dout vvdd#branch bl blb sae pchb wl0 wl15 q0 q15 rbl
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
tran 20p 235n
let half = $&vdd / 2
let split = v(bl) - v(blb)
let lo10 = 0.1 * $&vdd
let hi90 = 0.9 * $&vdd
let near = $&vdd - 0.05

* word line glitch on rows never addressed
let glitch = 0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran peak max v(wl$row) from=0 to=235n
  if peak gt glitch
    let glitch = peak
  end
end

* writes: cell node 8 ns after the edge
meas tran q15_w1 find v(q15) at=38n
meas tran q15_w0 find v(q15) at=78n
meas tran q0_w1 find v(q0) at=118n
meas tran t_write_ns trig v(wl15) val=$&half rise=1 targ v(q15) val=$&half rise=1
let t_write_ns = t_write_ns * 1e9

* WL rise at the first access, 10 to 90 percent
meas tran t_wlrise trig v(wl15) val=$&lo10 rise=1 targ v(wl15) val=$&hi90 rise=1

* precharge after the write of cycle 1, PCHB fall to BLB within 50 mV of VDD
meas tran t_pre trig v(pchb) val=$&half fall=1 td=30n targ v(blb) val=$&near rise=1 td=30n

* reads: access time, bit line split at SAE, DOUT before the next edge
foreach cyc 2 4 6 7 9 10
  let edge = 10e-9 + 20e-9 * $cyc
  let t_acc = -1
  let t_sae = -1
  let dsplit = -1
  let dlevel = -1
  meas tran t_acc trig v(clk) val=$&half td=$&edge rise=1 targ v(dout) val=$&half td=$&edge cross=1
  meas tran t_sae when v(sae)=$&half rise=1 td=$&edge
  meas tran dsplit find split at=$&t_sae
  let sample = edge + 9e-9
  meas tran dlevel find v(dout) at=$&sample
  let bit = dlevel gt half
  let t_access_ns = (t_acc) * 1e9
  let sae_ns = (t_sae - edge) * 1e9
  let split_mv = abs(dsplit) * 1e3
  echo "read_cycle$cyc dout = $&bit"
  echo "read_cycle$cyc t_access_ns = $&t_access_ns"
  echo "read_cycle$cyc t_sae_ns = $&sae_ns"
  echo "read_cycle$cyc split_at_sae_mv = $&split_mv"
end

* blocked write while SLP is high
meas tran wl_slp_max max v(wl15) from=170n to=189n
meas tran pchb_slp_max max v(pchb) from=170n to=189n
meas tran q15_slp find v(q15) at=188n
let w3 = q15_slp gt half
let wl_slp_mv = wl_slp_max * 1e3
let pchb_slp_mv = pchb_slp_max * 1e3

* supply power over cycles 1 to 6, three writes and three reads
meas tran i_avg avg i(vvdd) from=20n to=140n
let p_column_uw = -i_avg * $&vdd * 1e6

let w1 = q15_w1 gt half
let w0 = q15_w0 gt half
let w2 = q0_w1 gt half
let wlglitch_mv = glitch * 1e3
let t_wlrise_ns = t_wlrise * 1e9
let t_pre_ns = t_pre * 1e9
echo "write_cycle1 q15 = $&w1"
echo "write_cycle3 q15 = $&w0"
echo "write_cycle5 q0 = $&w2"
echo "t_write_ns = $&t_write_ns"
echo "t_wl_rise_ns = $&t_wlrise_ns"
echo "t_precharge_ns = $&t_pre_ns"
echo "wl_glitch_mv = $&wlglitch_mv"
echo "sleep_cycle8 q15 = $&w3"
echo "sleep_wl15_max_mv = $&wl_slp_mv"
echo "sleep_pchb_max_mv = $&pchb_slp_mv"
echo "p_column_uw = $&p_column_uw"
.endc

.end
