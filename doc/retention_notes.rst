Retention rails
===============

The cells of scarlet-hold sit between a virtual supply (VVDD) and a virtual ground (VVSS). In active mode a header and a footer tie the rails to VDD and VSS. In retention both switches open and two source followers hold the rails, so the voltage across the cells is set by a 3-bit code instead of by the array's own leakage. The cell wells stay on VDD and VSS, so the cells get reverse body bias in retention while the switches get none.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Devices
     - Reason
   * - sh_header
     - pfet_01v8, W = 80 um, L = 0.35 um, 16 fingers, VDD to VVDD
     - At L = 0.35 um the off current is about a thousand times below that at 0.15 um at ff, 125 C. The width brings VVDD back within 5% of VDD about 5 ns after SLP falls.
   * - sh_footer
     - two stacked nfet_01v8, W = 8 um, L = 0.15 um, VVSS to VSS
     - VVSS sits 10 to 250 mV above VSS in retention, where a stack gains little, so the width sets the leakage.
   * - sh_raildecap
     - two nfet_01v8 gates, W = 84 um, L = 7 um, gate on VVDD, source and drain on VVSS, body on VSS
     - About 9 pF at 1.8 V (6.7 pF at 0.5 V). One read or write of a row moves about 0.1 pC, or about 11 mV.
   * - sh_vclamp
     - nfet_03v3_nvt, W = 5 um, L = 0.7 um, drain VDD, gate VGP, source VVDD, body VSS
     - The native device has a negative threshold, so VVDD sits 0 to 0.4 V above VGP at 27 C. The model bins stop at L = 0.9 um.
   * - sh_gclamp
     - pfet_01v8_lvt, W = 4 um, L = 0.5 um, source and n-well on VVSS, drain VSS
     - With the well on its source the follower has no body effect.
   * - sh_ladder
     - 17 res_xhigh_po_0p35 segments, 14 Mohm in all, body on VSS
     - 0.13 uA at tt, 1.8 V. See the temperature note below.
   * - sh_trimmux
     - 3-to-8 decoder and two 8:1 transmission-gate muxes, every device at L = 0.35 or 0.5 um
     - About 1 nA at ff, 125 C. The off gates leak into taps of up to 3.5 Mohm, so they are long.
   * - sh_retctl
     - sky130_fd_sc_hd__dfrtp_1, buf_4 for SLP, inv_4 for SLPB
     - RET drives both D and RESET_B.

Modes
-----

In active mode (RET low) the flop in sh_retctl is held clear, SLP is low and SLPB is high, so VVDD = VDD and VVSS = 0. The followers then have equal drain and source voltages and carry no current.

RET must change only just after a rising CLK edge. A rise is clocked in at the next rising edge, so an access in flight completes. SLP then rises and SLPB falls, and both switches turn off. The array's leakage pulls VVDD down and VVSS up until the followers catch them at VVDD = VGP - Vgs(nvt) and VVSS = VGN + Vsg(lvt). At 125 C this takes microseconds, and far longer at -40 C.

A fall of RET clears the flop at once, without a clock edge. SLP falls about 0.4 ns later, and the rails are back as below, measured with RET falling at 10 ns from the retention operating point:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VVDD within 5% of VDD
     - VVSS within 5% of VDD
     - VVDD within 1%
     - VVSS within 1%
     - Peak supply current
   * - tt, 1.8 V, 27 C, code 1
     - 5.0 ns
     - 7.7 ns
     - 9.8 ns
     - 12.2 ns
     - 4.5 mA
   * - ss, 1.62 V, -40 C, code 5
     - 4.5 ns
     - 6.5 ns
     - 9.6 ns
     - 11.3 ns
     - 2.1 mA

VVSS first rises through the rail decoupling as VVDD is pulled up, and then returns through the footer.

Trim codes
----------

The ladder taps are fixed fractions of VDD. VGP carries most of the code. VGN stays near VSS and falls by 1% of VDD a code, because the cells hold best with VVSS low: there the pfets, which leak far more than the nfets in this process, get the most reverse body bias. At ff, 125 C and a 0.36 V cell the hold SNM was 114 mV with the cell centred at 0.25 V and 49 mV centred at 0.9 V.

.. list-table:: Taps as fractions of VDD
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - VGP (Pk)
     - 0.002
     - 0.106
     - 0.216
     - 0.325
     - 0.439
     - 0.556
     - 0.681
     - 0.822
   * - VGN (Nk)
     - 0.08
     - 0.07
     - 0.06
     - 0.05
     - 0.04
     - 0.03
     - 0.02
     - 0.01

.. list-table:: Rails and currents per code, tt, 1.8 V, 27 C, nominal die (retention transient, currents in nA)
   :header-rows: 1

   * - Code
     - VVDD (V)
     - VVSS (V)
     - Cell (V)
     - Core
     - Ladder
     - vclamp
     - Header
     - gclamp
     - Footer
   * - 7
     - 1.534
     - 0.093
     - 1.441
     - 1.23
     - 129
     - 0.58
     - 9.4e-07
     - 0.61
     - 0.00025
   * - 6
     - 1.344
     - 0.074
     - 1.271
     - 0.83
     - 129
     - 0.21
     - 1e-06
     - 0.21
     - 0.00023
   * - 5
     - 1.172
     - 0.062
     - 1.111
     - 0.71
     - 129
     - 0.089
     - 1.1e-06
     - 0.09
     - 0.00022
   * - 4
     - 1.009
     - 0.055
     - 0.954
     - 0.66
     - 129
     - 0.045
     - 1.2e-06
     - 0.045
     - 0.00021
   * - 3
     - 0.848
     - 0.052
     - 0.796
     - 0.65
     - 129
     - 0.025
     - 1.3e-06
     - 0.025
     - 0.00021
   * - 2
     - 0.693
     - 0.051
     - 0.641
     - 0.64
     - 129
     - 0.015
     - 1.3e-06
     - 0.016
     - 0.0002
   * - 1
     - 0.536
     - 0.052
     - 0.483
     - 0.63
     - 129
     - 0.0097
     - 1.4e-06
     - 0.01
     - 0.00021
   * - 0
     - 0.389
     - 0.054
     - 0.335
     - 0.63
     - 129
     - 0.0065
     - 1.5e-06
     - 0.0069
     - 0.00021

.. list-table:: Rails and currents per code, ff, 1.98 V, 125 C, nominal die (currents in nA)
   :header-rows: 1

   * - Code
     - VVDD (V)
     - VVSS (V)
     - Cell (V)
     - Core
     - Ladder
     - vclamp
     - Header
     - gclamp
     - Footer
   * - 7
     - 1.578
     - 0.158
     - 1.420
     - 1845
     - 167
     - 821
     - 0.021
     - 811
     - 0.14
   * - 6
     - 1.371
     - 0.131
     - 1.240
     - 1443
     - 167
     - 419
     - 0.023
     - 406
     - 0.13
   * - 5
     - 1.185
     - 0.112
     - 1.073
     - 1251
     - 167
     - 226
     - 0.024
     - 218
     - 0.12
   * - 4
     - 1.009
     - 0.098
     - 0.911
     - 1154
     - 167
     - 128
     - 0.026
     - 121
     - 0.12
   * - 3
     - 0.837
     - 0.085
     - 0.751
     - 1100
     - 167
     - 73.5
     - 0.027
     - 67.8
     - 0.11
   * - 2
     - 0.671
     - 0.075
     - 0.597
     - 1070
     - 167
     - 43.2
     - 0.028
     - 38.8
     - 0.11
   * - 1
     - 0.506
     - 0.066
     - 0.440
     - 1053
     - 167
     - 25.3
     - 0.03
     - 22.3
     - 0.1
   * - 0
     - 0.351
     - 0.059
     - 0.292
     - 1044
     - 167
     - 15.2
     - 0.031
     - 13.3
     - 0.097


The followers carry the array's current where the core current exceeds the switches' leakage. At 27 and 125 C at every process corner, each follower carries more than 5/6 of its rail's current at code 1 (code 2 at sf, 125 C, where code 1 loses every cell). At -40 C the cells leak femtoamperes, and the rails then settle where the remaining junction and switch leakages balance.

Ladder temperature coefficient
------------------------------

The kit's res_xhigh_po body has tc1 = -1.47e-3 - 5e-7 * Rs per kelvin (Rs in ohm per square) and tc2 = 2.7e-6 per square kelvin, so tc1 lies between -2.3e-3 and -2.6e-3 over the resistor corners. ngspice runs the model without them, so the ladder current that a run prints is low when hot and high when cold. At ff, 125 C (Rs = 1700) the real current is 1.26 times the printed one, and at -40 C it is 0.85 times. The retention bench prints both (i_ladder_ua as simulated and i_ladder_tc_ua with the kit's coefficients). The ladder was sized so that the corrected current stays near 0.21 uA at ff, 1.98 V, 125 C.

Retention bench
---------------

``python3 benches/retention.py`` runs one die, as signoff hands it over. The reusable steps are in benches/retention_lib.py.

1. Two ngspice processes in pipe mode hold the whole core with the ladder, mux and control, the row drivers (A and B low) and the precharge (PCHB low). One has the checkerboard as .nodeset on every q_r_c and qb_r_c, the other the inverse. Both have the same netlist, so they draw the same die, which the bench checks on the ladder taps.
2. For each code from 7 down, both processes solve the operating point. A cell is intact only if each storage node lies within 10% of the cell voltage from its own rail (tools/intact.py). The search stops after the first code with a lost cell. A fall back to a transient operating point is a failure, and gmin is then raised a decade. SLP and SLPB are checked in every solution, and every ladder tap must lie inside the supply and in order. The taps also get a starting guess from the resistor lengths, because Newton iteration failed at some codes without one.
3. A code that loses cells is solved again by a new process whose pattern starts at the failed solution's rails. At sf, -40 C the first solution of codes 1 to 4 put every cell on its metastable point, while the second found every cell intact (a single cell at those rails has 100 mV of hold SNM). The second answer stands.
4. rtl/trim_search.sv runs in Icarus on those outcomes (tools/run_search.py) and returns the kept code.
5. A 100 ns transient, started from the operating point of a process whose pattern starts at the kept code's rails, gives the currents. The kept code is also solved one decade lower in gmin. A process with RET low gives the ungated current, and gmin is raised a decade while the pattern is lost there (at sf, -40 C gmin stepping put every cell on its metastable point at 1e-20 and 1e-19).
6. benches/butterfly.py gives the hold SNM of one cell at the kept code's rails and one code lower.

.. list-table:: Figures
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - i_ret_ua
     - Current out of the VSS of the core, the ladder and the mux, averaged from 50 to 100 ns. This is every current that the core (cells, replica column, switches, followers, decoupling), the ladder and the mux draw, including bitline leakage through the pass gates.
   * - i_ungated_ua
     - Current out of the core's VSS with RET low, same code and pattern
   * - ret_ratio
     - i_ungated_ua / i_ret_ua
   * - i_ladder_ua, i_ladder_tc_ua
     - Ladder current as simulated, and with the kit's temperature coefficients
   * - vclamp_share, gclamp_share
     - Follower drain current over follower plus switch current on the same rail, from device probes
   * - hold_snm_mv, snm_gain_mv_per_step
     - Hold SNM at the kept code, and its difference to one code lower
   * - gmin_used, gmin_rail_shift_mv
     - Largest gmin that any operating point needed, and the rail move when the kept code is solved one decade lower

Known limits
------------

* gmin = 1e-16 still moved the rails at sf, -40 C by up to 250 mV and made every code pass. The bench starts at 1e-20, where 1e-18 and 1e-20 agree within 2 mV.
* Code 0 gives 0.34 V at tt rather than 0.25 V, because VGP cannot go below VSS and the native follower sits 0.39 V above it at 6 pA.
* The steps are about 150 mV at 1.8 V and 27 C. At 1.62 V the low steps come close to 140 mV.
* At -40 C the cells carry attoamperes. The butterfly breaks the cell loop with a 1 Tohm resistor on the open side, which then carries more current than the cell and gives a single lobe where the cell holds 115 mV (ss, code 0). The hold SNM at ss and sf needs that resistor far larger (1e20 ohm gave the 115 mV).
