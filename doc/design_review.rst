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
     - Each code is decided from the DC operating point with the pattern as .nodeset. A cell is intact only if each storage node lies within 10% of the cell voltage from its own rail.
     - retention and wake benches; tests/test_intact.py on known node sets, flipped and metastable ones included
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
     - tb/tb_trim_search.sv cases "short dwell" and "long dwell"; entry transients at ff and tt, 125 C (benches/entry.py), which set the dwell at 65,535 cycles; the entry at ss, 1.62 V, 125 C, code 0 (``make entry-recorded``) needs 4.88 ms, so that dwell is too short and this case is open; the cocotb memory that loses data only after the dwell is open in signoff/pending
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
