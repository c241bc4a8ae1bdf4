Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits, and who worked by hand calculation from the kit's model cards. A second reading of the plan and the specification, also without simulation, added cases 9 to 12. The table keeps each failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RET falls just after a rising edge and the first access waits for the second edge, 40 ns later, so the first correct read comes 42 to 48 ns after RET falls against a 40 ns limit.
     - high
     - RET falling turns the header and footer on at once, and the first rising edge after it may carry an access. Wake is 20 ns plus the access time.
     - wake bench, wake_time at every corner, with RET falling 1 ns after an edge
   * - 2
     - Hold SNM gains at most half a volt per volt of cell voltage, so a 100 mV guard step leaves the weakest cell under 50 mV at ss and sf, a checkerboard tests each cell in one state only, and the cap at 7 could drop the guard silently.
     - high
     - Codes at least 140 mV apart at 1.62 V. Each code is tried with the checkerboard and its inverse. The error flag rises when the guard step would pass 7.
     - retention_hold_snm at every corner with the SNM gain per step printed; tb/tb_trim_search.sv cases "inverse fails at 3", "code 7 only", "non-monotone" and "guard reaches 7"
   * - 3
     - The taps are fractions of VDD, so a code found at 1.98 V gives about 0.15 V less cell voltage at 1.62 V, and a die searched high and held low can lose data.
     - high
     - The search runs at the lowest supply of use, and the README says so.
     - the retention and wake benches search at 1.62 V (case 12); the recorded run that searches at 1.98 V and holds at 1.62 V (``make supply-search``) kept code 1 at ff and code 2 at fs, and both held every bit at 1.62 V on the nominal die
   * - 4
     - Near the failure point at -40 C a node's time constant is tens to hundreds of microseconds, so a short dwell decides nothing, and .ic holds the nodes through the DC solve, so a cell that lost a lobe reads as intact.
     - high
     - Each code is decided from the DC operating point. The pattern is held by nodesets, and above 0 C on the array deck by hold elements that carry current only while a cell's differential is below half its cell voltage, so none carries any at a point judged intact. A cell is intact only if each storage node lies within 10% of the cell voltage from its own rail.
     - retention and wake benches; tests/test_intact.py on known node sets, flipped and metastable ones included; tests/test_hold_elements.py (no current at an intact cell or at the edge of the intact band, current toward the bit when flipped, for both patterns)
   * - 5
     - The ratio was taken against the array's retention current alone, and the ladder is lower at res low and 125 C, so the whole retention current gave a ratio of 2.96.
     - high
     - Ratio against the whole retention current. Ladder at least 12 Mohm nominal, array at most 1.2 uA.
     - retention_current and retention_ratio at ff, with the ladder's temperature coefficient stated beside the figure
   * - 6
     - In retention the cells are reverse body biased and the switches are not, so switches sized for droop leak more than the clamped array and the rails follow the switches.
     - high
     - Header and footer off current at most 1/5 of the clamped array's current, by stacking or long L. Rail decoupling holds the droop, and the read WL pulse ends at SAE.
     - retention bench prints each follower's share of the array current at the kept code
   * - 7
     - With 256 identical cells the search keeps the nominal cell's limit plus one step, while a real die is limited by its weakest cell, so the current was understated 1.4 to 2 times.
     - medium
     - Retention current and ratio are judged on 20 mismatch dice, each with its own search.
     - retention_current and retention_ratio with 20 samples at ff
   * - 8
     - ngspice's default gmin of 1e-12 S outweighs the real leakage at -40 C, so the rails and code at ss and sf would be artifacts.
     - medium
     - Retention benches run at the lowest gmin that converges.
     - each retention run prints the rails' move with gmin one decade lower at the kept code (gmin_rail_shift_mv); the recorded run at ss, -40 C with every gmin step one decade lower (``make gmin-decade``) kept code 1 and moved the held rails by at most 0.38 mV
   * - 9
     - The search gives no retention dwell, so it wakes a die while the rails are still near VDD and VSS and keeps a code that loses data in a long sleep.
     - high
     - The search holds retention for dwell_cycles clock cycles, and the README requires a dwell longer than rail settling plus cell flip time at the search temperature.
     - tb/tb_trim_search.sv cases "short dwell" and "long dwell"; entry transients at ff and tt, 125 C (benches/entry.py), which set the dwell at 65,535 cycles; the entry at ss, 1.62 V, 125 C, code 0 (``make entry-recorded``) needs 4.88 ms, so the counter is now 19 bits wide, up to 524,287 cycles (10.5 ms), and the case "dwell past 16 bits" holds a dwell of 70,000 cycles; the cocotb memory that loses data only after the dwell is open in signoff/pending
   * - 10
     - A code found cold is not safe at 125 C, where array leakage pulls the rails in to their clamps.
     - high
     - The search runs at the highest temperature of use, and the README says so.
     - the retention and wake benches search at 125 C and 1.62 V, then hold at the corner's own temperature and supply
   * - 11
     - A decoder that maps two addresses to one row passes every checkerboard bench, since checkerboard data depends only on ADDR[0].
     - high
     - A 32-cycle run writes each word its address and complement and reads all 16 words after the last write.
     - array bench, the project's row array_address_tt
   * - 12
     - The ff and fs benches searched at 1.98 V, so current, ratio and hold SNM were judged one code lower than the die will use.
     - high
     - Each die's search runs at 1.62 V, and current, ratio and wake are measured at the corner's own supply. Hold SNM is also printed at 1.62 V (hold_snm_low_supply_mv).
     - retention and wake benches at ff and fs

Review of the first cut
-----------------------

The landed first cut was then read as a design review: its netlists, benches and the logs of a whole CI run, with single blocks simulated again at one corner where a case needed a figure. Cases 13 to 27 are that review's cases, cases 28 to 31 came up while the core was drawn, and cases 32 and 33 while the corners were run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At sf, 1.62 V, code 1 the cell had 0.463 V at 125 C but only 0.354 V at -40 C, because the gclamp (lvt pfet near Vsg = 0) loses current faster than the array that it sinks, so the guard step found hot was spent cold and the nominal die kept 51 mV of hold SNM.
     - high
     - Code 1 of the ladder moves from 0.106 to 0.195 VDD (R9 longer, R16 shorter, total unchanged), a 0.31 V first step of VGP at 1.62 V. The gclamp gate on VSS and a VGN that tracks the lvt threshold were not taken (design notes, Cold rails sit closer together).
     - retention_hold_snm over 20 dice at every corner; retention runs at ss and sf with 20 dice; the retention crossings at ss and sf, 125 C
   * - 14
     - The SAE driver pull-up (pfet_01v8 W=6 L=0.15) leaked 1.0 uA at ff, 125 C with SAE low, 82% of the judged retention current.
     - high (stretch)
     - The pull-up is pfet_01v8_hvt W=8 (0.8 nA), and the replica column's periphery, with the SAE driver, now sits outside sh_core in sh_replica, so the core holds only the array, the replica cells and the rails.
     - standby bench and the row periphery_standby_ff; retention_current and retention_current_stretch
   * - 15
     - Each WL driver pull-up leaked 0.55 uA at ff, 125 C, and the periphery drew 14.4 uA in retention against the array's 1.2 uA.
     - medium
     - Every periphery pfet that is off in retention is pfet_01v8_hvt (WL drivers, the RWL copy, the SAE detector and driver, the sense output latch and DOUT driver). WLs stay actively low. The periphery draws 0.164 uA.
     - periphery_standby_ff; the whole macro's supply current printed by the retention run at ff
   * - 16
     - About 45 kit standard cells ran from the kit's plain SPICE without junction areas, so the WL pulse delay line, predecode and header drive were optimistic.
     - medium
     - Every kit cell runs from its extracted layout (parasitics = "c"). sh_ctrl and sh_retctl became levels that the decks include, because a listed cell hides the layout of the kit cells inside it.
     - every bench with kit cells
   * - 17
     - An idle bench source stood in for the control in the retention bench: PCHB and the WL driver inputs came through 1 kOhm, the sense amplifiers and write drivers were off the bit lines, and CLK was held at 0.
     - medium
     - The macro deck runs sh_macro one level down, driven by its own sh_ctrl and row decoder with CLK stopped low through the bench source impedance. The array deck of the search holds PCHB and the driver inputs at the levels that a stopped CLK gives them in the macro, and the macro's retention point must match it within 1 mV.
     - retention run at ff (whole macro deck); wake bench at every corner (macro rails against the array deck)
   * - 18
     - The vclamp device (nfet_03v3_nvt W=5 L=0.7) lies outside the binned library's characterised geometries.
     - low
     - 16 parallel nfet_03v3_nvt W=0.42 L=0.8, a characterised bin, which holds VVDD within 10 to 40 mV of the old device. A single W=4 L=0.5 sat 250 mV higher.
     - retention bench; LVS of the drawn core
   * - 19
     - The access measure skipped a bit that never crossed, so a dead or late DOUT at ss, 125 C read 0 ns and passed.
     - high
     - Every live bit must cross the right way inside its window and end within 10% of its rail at the sample, or the run fails.
     - tests/test_stimulus.py (a stuck bit, every bit stuck, a late bit, a slow bit first and last, a flipped bit, a glitch)
   * - 20
     - 13 of 100 retention runs crashed. At fs gmin stepping cleared the control flop at code 1, and at sf the ungated reference found no gmin that held the pattern, so hold SNM was not measured there.
     - high
     - A lost control state is solved again once from the code's own mux outputs instead of raising gmin. Below 0 C every point relaxes on a core without its decoupling: ngspice's transient op from the nodeset state over 1 s, then a transient of 300 s in steps of at most 0.2 s whose nodes must settle within 0.1 mV over its second half. The ungated reference runs at ff alone, where the ratio row needs it.
     - tests/test_retention_paths.py (fallback, singular matrix, lost control, missing vector, wrong sign, no currents at a relaxed point); tests/test_hold_elements.py. In the whole sign-off run on commit 6b1adea six fs dice again lost the flop at code 1 in the search, also after re-seeding; with the flop held by hold elements all 20 fs dice gave their figure in the sign-off run on commit 55c7584. In that run three sf dice read a core current of the wrong sign at a relaxed point, which now gives no currents, and in the sign-off run on commit cea4542 those three gave their figure and only ss die 10 passed the time-out. With the relaxations in capped steps (case 33) all 102 retention runs gave their figure in the sign-off run on commit e36dd2d
   * - 21
     - Nothing bounded how far gmin moved the judged figures, and the butterfly ran at whatever gmin the run needed.
     - medium
     - A run fails where its rails or hold SNM move by more than 1 mV one decade lower in gmin, or where the lower decade gives no answer. The check runs on the hold with the smaller cell voltage, whose rails give the judged hold SNM. It is skipped only where Newton iteration solved that hold at the gmin floor, which happens at 27 C and above, and kept for relaxed points.
     - tests/test_retention_paths.py; every retention run
   * - 22
     - The judged retention current left out the ladder's temperature coefficient, about 40 nA low at ff, 125 C.
     - medium
     - The kit's tc1 and tc2 are applied to the ladder current in i_ret_ua and ret_ratio.
     - retention_current, retention_ratio
   * - 23
     - The retention control and the WL drivers returned to node 0 without an ammeter, so the retention figures left out blocks that stay on.
     - medium
     - The retention bench flattens sh_macro one level with every block's VSS on its own ammeter, and at ff prints the macro's VDD pin current beside the array figure. The README states what the specification's row counts.
     - retention run at ff (i_macro_vdd_ua and the block currents)
   * - 24
     - Wake judged the cells against the rails seen at the end of the run, so a header that never turned on still counted 256.
     - medium
     - Every word is read through DOUT into capture flops after wake, a bit counts only with both rails within 5% at its read's edge, and the cells are judged against VDD and VSS.
     - wake_time and wake_data_intact; tests/test_wake.py (rails that never recover give 0 bits and a failed run, a stuck DOUT bit 248 bits)
   * - 25
     - Hold SNM used the checkerboard's rails only.
     - low
     - The butterfly runs at the smaller cell voltage of the two patterns.
     - retention_hold_snm
   * - 26
     - The tests missed the dead read, the retention failure paths and wake against rails that never recover, and the search lacked three cases.
     - medium
     - Tests of each, and the search cases "pattern 1 fails first", "only code 7 passes" and "code 0 passes" in tb/tb_trim_search.sv.
     - make test
   * - 27
     - A general schematic writer produced six irregular periphery cells with a product switch in its environment, and development decks stood where benches belonged.
     - low
     - The writer is removed and the six schematics are kept by hand. The development column deck became the column bench, with the rows column_sae_split and column_function at every corner and the planted WL driver fault. Every figure in doc/ names its run.
     - column bench at every corner
   * - 28
     - After SLP falls, the decoupling lifts VVSS while the header pulls VVDD up, and the 8 um footer takes 10.1 to 11.7 ns to bring the extracted core's cell voltage within 5% of VDD, against the 10 ns budget.
     - medium
     - The decoupling is split into 4.9 pF from VVDD to VSS and 9.8 pF from VVSS to VDD, with none between the rails. The extracted core now restores its cell voltage in 2.7 to 4.1 ns.
     - core_wake, core_rails_restore at every corner
   * - 29
     - A replica column abutted to bit 15 would share the array rows' word line contacts, shorting WL to RWL or VSS.
     - high
     - The replica column sits 0.6 um apart, with its own straps to RWL and VSS.
     - LVS of sh_core
   * - 30
     - A mirrored bit cell cannot mirror its cross-coupling as well, because mirrored wires meet on the axis.
     - low
     - The inverter gates cross on two poly rows. Devices, diffusion and contacts stay mirrored.
     - LVS of sh_core
   * - 31
     - The gclamp's own well tapped to VSS would put the follower's body on the wrong rail.
     - high
     - The well is tapped to VVSS.
     - the planted fault gclamp_well_on_vss, caught by LVS
   * - 32
     - The core wake bench relaxed the extracted core to its cold DC point, where VVDD sat near VDD and one corner cell had flipped, so no rise of VVDD was found and the run gave no figure.
     - medium
     - The bench starts from a retention state held by initial conditions while the operating point is solved: the rails at 0.4 and 0.06 VDD and a checkerboard in every cell.
     - core_wake, core_rails_restore and core_wake_cells_kept at every corner
   * - 33
     - Cold relaxations ran past the benches' time-outs: some ss dice took more than 20 minutes, and the whole macro with its decoupling more than 30.
     - high
     - Only the weaker hold is relaxed again one decade lower in gmin, and a relaxed point reads no currents. The ringing was Newton iteration failing at steps of up to 20 s, so a relaxation now runs in steps of at most 0.2 s and must settle (design notes, Step-capped relaxation); with it all 20 ss and 20 sf dice gave their figure, ss die 10 in 172 s alone. Below 0 C the wake bench relaxes the whole macro without its decoupling in the same steps, with its cells, DOUT latches and flop held, and starts the wake transient from every node of that state (design notes, Cold wake from a relaxed macro); wake_time and wake_data_intact are met at ss and sf, and in the sign-off run on commit e36dd2d every retention and wake run gave its figure.
     - the sign-off run's retention dice at ss and sf; wake at ss and sf; tests/test_retention_paths.py (settling, the second relaxation); tests/test_wake.py (the relaxed macro's hold elements and its checks)

Review of the wider first step
------------------------------

The change of case 13 went to one reviewer who read only the specification and the changed plan (the retention document, the ladder schematic and the design note on the cold rails) and ran nothing. Cases 34 to 40 are that review's. Figures below are from the schematic. Partial 20-die runs were stopped early to free the machine, so their figures cover the dice named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - 34
     - The ladder note claimed about 100 mV of cold hold SNM at sf with no run behind it, and only the nominal die had been run.
     - high
     - The sf nominal die keeps code 1 and holds 99.9 mV at -40 C (``signoff sim benches/crossings.toml retention --corner sf --samples 0``). The first six sf dice of 20 keep code 2 and hold 144.9 to 181.2 mV, and the first three ss dice with an answer hold 168.2 to 202.1 mV at code 1.
     - retention_hold_snm at ss and sf over 20 dice in the sign-off run
   * - 35
     - Above code 1 the guard is an ordinary step of 111 to 126 mV of cell, about the cold loss, so a die whose lowest hot pass is code 1 could keep code 2 with little cold margin.
     - high
     - Every sf die run so far is such a die, and each holds at least 144.9 mV cold at code 2, because VVSS rises less at the higher code. No design change.
     - retention_hold_snm at sf over 20 dice
   * - 36
     - Dice that split between two kept codes give a bimodal SNM, whose mean minus 3 sigma can fail although every die holds.
     - medium
     - The row is judged as the specification defines it. The nominal sf die keeps code 1 (99.9 mV) and the sampled dice run so far code 2, so a split at sf is possible.
     - retention_hold_snm at sf over 20 dice; any miss is listed in signoff/pending
   * - 37
     - The documents disagreed about sf: one said code 1 loses every cell at 125 C, another that the nominal die kept code 1.
     - medium
     - The first statement belonged to the ladder before the change and is now marked so. With the wider step the sf nominal die passes code 0 at 125 C and keeps code 1.
     - retention crossing sf at 125 C (``--at temp=125``)
   * - 38
     - The tap table, the per-code tables, the step sizes and the schematic note still described the old ladder.
     - medium
     - The tap table gives the new fractions, the per-code tables are marked as the old ladder's, the steps are given as measured (171 mV first, 111 to 126 mV above on the ss nominal die), and the schematic note is corrected.
     - retention document, sh_ladder schematic
   * - 39
     - At the same kept code the wider step costs current at ff.
     - low
     - The ff nominal die keeps code 1 at 0.264 uA and a ratio of 16.1 (``signoff sim signoff/scarlet_hold.toml retention --corner ff --samples 0``), against 3 uA and 3.
     - retention_current and retention_ratio over 20 dice
   * - 40
     - fs at -40 C is not among the corners and was not run.
     - low
     - fs is judged at 1.98 V and 125 C as the specification's corner gives it, and the cold crossings cover ss and sf only.
     - one recorded run of the nominal die at fs, -40 C: code 2 kept, pattern 1 held with no cell lost (cell 0.674 V), but its check one decade lower in gmin did not finish, so it gave no figure (design notes, fs at -40 C gives no figure); open
   * - 41
     - The README gave the threefold saving unconditionally, yet the ladder draws more than the ungated array where that leaks little.
     - medium
     - The README gives the fast, 1.98 V, 125 C condition and where retention costs current.
     - README opening paragraph
