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
     - 16 parallel nfet_03v3_nvt, each W = 0.42 um, L = 0.8 um, drain VDD, gate VGP, source VVDD, body VSS
     - The native device has a negative threshold, so VVDD sits 0 to 0.4 V above VGP. W = 0.42, L = 0.8 is a characterised bin of the kit's binned library, which refuses W = 5, L = 0.7. Sixteen fingers hold VVDD within 10 to 40 mV of the former single device from 1 nA to 1 uA, where a W = 4, L = 0.5 device would sit 250 mV higher and leave no low code.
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
     - 0.195
     - 0.305
     - 0.414
     - 0.528
     - 0.645
     - 0.770
     - 0.911
   * - VGN (Nk)
     - 0.08
     - 0.07
     - 0.06
     - 0.05
     - 0.04
     - 0.03
     - 0.02
     - 0.01

.. list-table:: Rails and currents per code, tt, 1.8 V, 27 C, nominal die, ladder before the wider first step (code 1 at 0.106 VDD) (retention transient, currents in nA)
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

.. list-table:: Rails and currents per code, ff, 1.98 V, 125 C, nominal die, ladder before the wider first step (code 1 at 0.106 VDD) (currents in nA)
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


The followers carry the array's current where the core current exceeds the switches' leakage. At 27 and 125 C at every process corner, each follower carried more than 5/6 of its rail's current at code 1 with the ladder before the wider first step (code 2 at sf, 125 C, where that ladder's code 1 lost every cell). At -40 C the cells leak femtoamperes, and the rails then settle where the remaining junction and switch leakages balance.

Ladder temperature coefficient
------------------------------

The kit's res_xhigh_po body has tc1 = -1.47e-3 - 5e-7 * Rs per kelvin (Rs in ohm per square) and tc2 = 2.7e-6 per square kelvin, so tc1 lies between -2.3e-3 and -2.6e-3 over the resistor corners. ngspice runs the model without them, so the ladder current that a run prints is low when hot and high when cold. At ff, 125 C (Rs = 1700) the real current is 1.26 times the printed one, and at -40 C it is 0.85 times. The retention bench applies the coefficients in i_ladder_ua, and so in i_ret_ua and ret_ratio, and prints the current as run beside it (i_ladder_as_run_ua). The ladder was sized so that the corrected current stays near 0.21 uA at ff, 1.98 V, 125 C.

Retention bench
---------------

``python3 benches/retention.py`` runs one die, as signoff hands it over. The reusable steps are in benches/retention_lib.py.

The bench has two decks. The array deck holds sh_core, the ladder, the mux, sh_retctl, the word line drivers, the precharge and sh_replica, with PCHB and the driver inputs at the low level that a stopped CLK gives them in the macro. The macro deck is sh_macro one level down, so that each block's VSS gets its own ammeter, driven by its own sh_ctrl and row decoder with CLK stopped low through the bench source impedance, every input low and DOUT unloaded. The 16 points of a search run on the array deck, which has about 6,800 equations against the macro's 12,670.

Above 0 C the array deck holds its pattern with hold elements instead of nodesets. Each cell has one, a current from its low node into its high node that flows only while the cell's differential is below half its cell voltage and is exactly zero, with zero conductance, above it. A cell is judged intact only with its differential above 0.8 of its cell voltage, so at every accepted point the elements carry nothing and the point solves the circuit without them. Below half its cell voltage an element drives 1 mA or more, far above any cell device's current, so Newton iteration can reach neither the metastable nor the flipped point of a bistable cell, and a cell found lost is monostable at its rails. The two latches of the retention control flop are held in the same way against VDD, and a point whose latch stands below half of VDD has lost its control. The macro deck and the relaxed decks below 0 C keep the nodesets.

1. One ngspice process in pipe mode holds the array deck at 1.62 V and 125 C, and switches from the checkerboard to its inverse by the level of one source (hold_sign). The bench checks on the ladder taps that both patterns drew the same die.
2. For each code from 7 down the process solves the operating point, and the search stops after the first code with a lost cell. A cell is intact only if each storage node lies within 10% of the cell voltage from its own rail (tools/intact.py). Every solution must also keep SLP and SLPB in the retention state, the ladder taps inside the supply and in order, the word lines low and every latch output at a rail.
3. A fall back to a transient op moves gmin up one decade, to 1e-18 at most. A singular matrix fails at once. Below 0 C (ss and sf) Newton iteration finds no point at the gmin floor, so every point of such a die at its corner relaxes instead: ngspice's transient op takes the nodeset state through 1 s in 50 steps (``optran 1 0 0 0.02 1 0``), a transient from there runs for 300 s in steps of at most 0.2 s (``tran 0.2 300 150 0.2``), and its last step stands only if the transient finishes, no printed node moved more than 0.1 mV over its second half, and the checks of step 2 pass. A relaxation that has not settled runs once more for 900 s, and fails if it still has not. Longer steps made Newton iteration fail over and over on half of the cold dice (design notes, Step-capped relaxation). The relaxed deck leaves out the rail decoupling, which carries no DC current but would take thousands of seconds to charge through femtoamperes. A solution with lost control is solved again once by a new process that starts at the code's own mux outputs and at a nearby code's rails moved by the tap difference, and a relaxed or macro solution with lost cells likewise from the failed solution's rails. The held deck starts without a guess at the taps and mux outputs, since a guess at code 7's taps made Newton iteration fail at code 2 on some dice, so where a code finds no Newton point or a false ladder solution it is solved again in the same way before gmin is raised. That second answer stands.
4. rtl/trim_search.sv runs in Icarus on the outcomes (tools/run_search.py) and returns the kept code.
5. The kept code is held at the corner's own supply and temperature on the array deck, the inverse first and then the checkerboard, in one process that starts at the searched rails, or below 0 C in one process for each pattern. A 100 ns transient from the checkerboard's operating point gives the currents. A relaxed point gives none, since its branch currents are those of the last step of its transient op, capacitor currents included, and no row judges a current below 0 C.
6. The hold with the smaller cell voltage, whose rails the judged hold SNM uses, is solved again one decade lower in gmin (1e-21 from the floor) where it needed a gmin above the floor or relaxed, in its own process or, below 0 C, in a fresh deck that starts at the point's own rails, and the butterfly of step 8 is run again one decade lower too. A move of the rails or of the hold SNM above 1 mV, or no answer, fails the run. A hold that Newton iteration solved at the floor, at 27 C or above, rests on picoamperes or more, which 1e-20 S cannot move, so it skips this step and the run says so.
7. At ff alone, a process with RET low gives the ungated current on every die, and on the nominal die the macro deck holds the checkerboard and gives the whole macro's currents. The macro must hold the same rails as the array deck within 1 mV. A sampled die draws other mismatch in the macro deck than in the array deck, so the macro deck runs on the nominal die only.
8. benches/butterfly.py gives the hold SNM of one cell between the rails of the pattern with the smaller cell voltage, at the run's gmin.
9. On the nominal die only, the bench also gives the SNM gain to one code lower and the hold SNM at 1.62 V at the corner's temperature.

.. list-table:: Figures
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - hold_snm_mv
     - Hold SNM at the kept code between the rails of the pattern with the smaller cell voltage
   * - i_ret_ua
     - Current out of the VSS of the core, the ladder and the mux, averaged from 50 to 100 ns, with the ladder's share scaled by the kit's tc1 and tc2. The core's share includes the bitline leakage through the pass gates. Not given below 0 C, where the holds relax.
   * - i_core_ua, i_ladder_ua, i_ladder_as_run_ua, i_mux_ua
     - The parts of i_ret_ua, and the ladder current as ngspice runs it
   * - ret_ratio, i_ungated_ua
     - At ff only: current out of the core's VSS with RET low over i_ret_ua
   * - i_macro_vdd_ua, i_macro_vss_ua, i_macro_vss_BLOCK_ua
     - At ff only: the whole macro's VDD pin, its VSS pin, and the VSS of each block (ctrl, retctl, rowdec, core, replica, ladder, trimmux, wdrv, sense)
   * - vclamp_share, gclamp_share
     - Follower drain current over follower plus switch current on the same rail, from device probes, not given below 0 C
   * - cell_ret_checkerboard_v, cell_ret_inverse_v
     - Cell voltage of each pattern at the kept code at the corner
   * - gmin_used, gmin_rail_shift_mv, gmin_snm_shift_mv
     - Largest gmin that any point needed, and the move of the rails and of the hold SNM of the hold with the smaller cell voltage one decade lower (not printed where the hold with the smaller cell voltage was a Newton point at the floor)
   * - relaxed_holds
     - Holds at the corner (of two) that were found by relaxation rather than Newton iteration
   * - snm_gain_mv_per_step, hold_snm_low_supply_mv
     - Nominal die only: hold SNM at the kept code less that one code lower, and hold SNM at 1.62 V

Recorded runs
-------------

Two runs outside CI move one setting of the retention bench through an environment variable, on the nominal die. With either variable set, the bench prints a line that names the setting in force, and the make target fails if the line is missing. Each run writes its log to build/recorded/NAME.log.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Allowed values
     - Make target
   * - RETENTION_SEARCH_VDD
     - 1.62 V
     - 1.62 to 1.98 V
     - ``make supply-search``
   * - RETENTION_GMIN_FLOOR
     - 1e-20 S
     - above 0 and at most 1e-20 S
     - ``make gmin-decade``

Search supply
~~~~~~~~~~~~~

``make supply-search`` searches at 1.98 V and 125 C and holds the kept code at 1.62 V and 125 C, at ff and at fs (``RETENTION_SEARCH_VDD=1.98 signoff sim benches/crossings.toml retention --corner ff --at vdd=1.62 --samples 0 -j 1``, and the same with ``--corner fs``). The figures are from the schematic core with the kit cells on their extracted layout.

.. list-table:: Searched at 1.98 V, held at 1.62 V, 125 C, nominal die
   :header-rows: 1

   * - Corner
     - Kept code
     - Cell at the search (V)
     - VVDD, VVSS held (V)
     - Cell held (V)
     - Hold SNM (mV)
     - Bits intact
   * - ff
     - 1
     - 0.551
     - 0.5538, 0.0850
     - 0.469
     - 152.9
     - 512 of 512
   * - fs
     - 2
     - 0.588
     - 0.5448, 0.0719
     - 0.473
     - 92.3
     - 512 of 512

Neither corner loses data on the nominal die. At ff code 0 passes the search at 1.98 V but loses cells at 1.62 V, which is the loss that a high search supply risks, and the guard step covers it. The kept code at ff is the one that the search at 1.62 V keeps (see the corner crossings), with the same rails. At fs code 0 fails at 1.98 V, and code 2 keeps 92.3 mV at 1.62 V. Mismatch dice were not run at the high search supply, so the search still runs at 1.62 V.

gmin one decade lower
~~~~~~~~~~~~~~~~~~~~~

``make gmin-decade`` runs the whole ss die, search and holds, with every gmin step one decade lower (``RETENTION_GMIN_FLOOR=1e-21 signoff sim signoff/scarlet_hold.toml retention --corner ss --samples 0 -j 1``). The reference is the same die at the default floor, from the ss crossing (``signoff sim benches/crossings.toml retention --corner ss --samples 0``). Both are schematic runs with the kit cells on their extracted layout.

.. list-table:: ss, 1.62 V, -40 C, nominal die
   :header-rows: 1

   * - Figure
     - gmin floor 1e-20
     - gmin floor 1e-21
     - Difference
   * - Kept code
     - 1
     - 1
     - none
   * - VVDD held (V)
     - 0.57901
     - 0.57885
     - -0.16 mV
   * - VVSS held (V)
     - 0.06414
     - 0.06376
     - -0.38 mV
   * - Cell held (V)
     - 0.51487
     - 0.51509
     - +0.22 mV
   * - Hold SNM (mV)
     - 199.79
     - 199.86
     - +0.07 mV
   * - i_ret_ua
     - 0.0852
     - 0.0852
     - none
   * - gmin_rail_shift_mv
     - 0.39
     - 0.23
     -

The search at 125 C gave the same rails at every code to the 0.1 mV printed, and the same outcome. Only the first solve of code 0, before the bench seeds it again, lost a different number of cells. Both holds at -40 C were relaxed for 1,000 s. The code and the rails at ss therefore rest on the leakage of the devices and not on gmin.

Wake bench
----------

The wake bench (benches/wake.py) is described in the wake document. It takes Die, search_die, ladder_guess and the shared gmin steps from benches/retention_lib.py.

Known limits
------------

* gmin = 1e-16 still moved the rails at sf, -40 C by up to 250 mV and made every code pass. The bench starts at 1e-20 and goes no higher than 1e-18.
* At -40 C Newton iteration finds no operating point at the gmin floor, because the extracted retention flop leaves the matrix singular or nearly so, and gmin stepping clears the flop or puts every cell on its metastable point. The bench relaxes those points instead (step 3). A relaxed point is checked one decade lower in gmin, for its control and for every cell, but no Newton iteration confirms it, and its settling rests on three recorded comparisons: 10, 100 and 1000 s agreed within 0.07 mV on the sf nominal die, at ss 100 s without the decoupling gave the rails of 10,000 s with it within 0.3 mV, and 1,000 s, the setting in use, gave those of 10,000 s within 0.2 mV (see the design notes).
* Code 0 gives 0.34 V at tt rather than 0.25 V, because VGP cannot go below VSS and the native follower sits 0.39 V above it at 6 pA.
* On the ss nominal die at 1.62 V and 125 C the cell voltage steps by 171 mV from code 0 to code 1 (0.400 to 0.571 V) and by 111 to 126 mV above it, below the 140 mV of the plan, because VVSS rises with the code (``signoff sim signoff/scarlet_hold.toml retention --corner ss --samples 0``, schematic). The 0.31 V first step of VGP gives only 171 mV of cell, because the native follower's gate-source voltage falls as VVDD rises.
* At -40 C the cells carry attoamperes, so the butterfly breaks the cell loop with 1e20 ohm on the open side. 1 Tohm carried more current than the cell and gave a single lobe.
