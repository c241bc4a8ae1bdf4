Design notes
============

Each note records a design failure met while building scarlet-hold, with its cause and the fix.

Bit cell and SNM tool
---------------------

Monostable curves read as two lobes
   With an inverter gain below 1 the two transfer curves cross once but leave open gaps on both sides, which the first SNM search took for two lobes. The tool now counts only lobes closed by crossings or a shared corner, and refuses a single-lobe butterfly.

Shared bench resistor coupled the sweep cells
   In the sizing sweep one cell flipping during a write dragged a shared bitline resistor down and flipped the rest, and a shared read resistor sagged under about 100 cells. Every swept cell now has its own BL and BLB resistors.

DC write sweep lost bistable states
   In a deck with many bistable cells, ngspice's restart at the first cell's fold re-solved every cell, so all of them flipped at one BL step. The write trip now comes from a slow transient BL ramp (1.8 V over 2 us).

gmin distorted retention curves at -40 C
   The default gmin of 1 pS bent the hold curves up to 55 mV below VVSS and made a healthy cell look monostable. The sweep and benches/butterfly.py use gmin = 1e-15, and 1e-16 moved the result by less than 1 mV.

Large mismatch decks blew up
   A deck of 1,120 cells spent over 6 minutes in set-up and used about 5 GB. The sweep now writes one deck per pull-down width, 160 cells at most.

Periphery
---------

The figures of the first three notes below came from a development column deck that the column bench has since replaced, and no committed run reproduces them.

Output latch offset
   A NAND SR latch on the sense amplifier outputs gave a 34 mV offset toward the previous DOUT, because the NAND input capacitance depends on the latch state. Both outputs now see a load that is the same in every state.

StrongARM offset too large
   With its input pair on the bitlines, a StrongARM sense amplifier showed about 30 mV sigma in tt_mm, and one seed passed 40 mV even with a 4/0.5 um pair. With its inputs near VDD the pair has little gain, so latch mismatch dominates. The sense amplifier is now an isolated latch with 2.0/0.5 um latch nfets, at 7.1 mV sigma over 20 seeds.

Write enable late
   PCHB from one o21a_4 with WEN derived from it made WEN rise 0.25 ns after the word line at ss, and the write took 0.96 ns. PCHB now comes from o21ai_2 and inv_6, and WEN from nor2_4 with the WE flop's inverted output. With the kit cells on their extracted layout, WEN rises 0.11 ns before the word line at ss, -40 C (``signoff sim signoff/scarlet_hold.toml column --corner ss``).

Full-swing reads
   Not fixed. A 16-cell bit line discharges faster than the SAE path and the word line turn-off, so the split is 1.39 to 1.71 V when SAE rises (``signoff sim signoff/scarlet_hold.toml column --corner CORNER`` at each corner), and ending the word line at SAE cannot limit the swing. By estimate, 16 bit lines of about 25 fF at 1.8 V put about 0.7 pC per read into VVSS, which the rail decoupling and the footer must take.

Off-state pull-ups leaked in retention
   Each WL driver's pull-up (pfet_01v8, W = 3 um, L = 0.15 um) leaked 0.55 uA at ff, 1.98 V, 125 C with its WL low, the SAE driver's pull-up (W = 6 um) about 1.0 uA, and each sense amplifier's output latch and DOUT driver about 0.26 uA. The periphery drew 14.4 uA in retention, several times the gated array. Every pfet that is off in retention is now pfet_01v8_hvt, as in the kit's own cells, and the periphery draws 0.16 uA (``signoff sim signoff/scarlet_hold.toml standby --corner ff``). Long L would have cut the leakage as far, but hvt keeps the gate area small.

Kit cells inside a listed cell stayed plain
   With ``parasitics = "c"`` on the kit cells, signoff still simulated the flip-flops of sh_ctrl and sh_retctl from the kit's plain netlists, because a cell in library.cells hides the layout of the kit cells inside it. sh_ctrl and sh_retctl are now netlisted as plain subcircuits into build/levels and included by the decks, so every kit cell runs from its extracted layout. Internal node names of the extracted cells drop the '#' of the plain netlists (a_1108_47 for a_1108_47#).

Retention rails
---------------

Cell centred at mid-supply collapsed
   At ff, 125 C with a 0.36 V cell, every cell settled with both nodes at 1.02 V, because the leaky pfets got less reverse body bias than the nfets. The taps now hold VVSS near VSS and move VVDD with the code, and hold SNM at that cell voltage rose from 49 to 114 mV.

Newton failed from zero ladder taps
   At code 3 at tt, Newton iteration on the whole array failed to start from zero taps, and gmin stepping then settled a crowbar state with the control flop cleared. The deck now gives every tap a starting guess computed from the resistor lengths.

Control flop cleared after gmin stepping
   The retention control flop could land cleared after gmin stepping, which read as lost cells. Every solution now checks SLP and SLPB and stops the bench when they are not in the retention state.

Ungated run flipped every cell
   The ungated run reused the retention nodesets, which held SLP high during the nodeset phase, and the switches then snapped on. The ungated run has its own deck with RET low and the pattern at VDD and VSS.

gmin of 1e-16 is an artefact at -40 C
   At sf a gmin of 1e-16 moved the rails by up to 250 mV and made every code pass. Values of 1e-18 and 1e-20 agree within 2 mV, so the benches start at 1e-20 and print the rail move one decade lower.

Metastable DC solutions
   At sf, -40 C the first solve of codes 1 to 4 put every cell on its metastable point, although a single cell at those rails has 100 mV of SNM. A failed code is solved again from its own rails, and that second answer stands.

Footer stack gained nothing
   A footer of two stacked W = 16 um devices leaked more than a fifth of the array at ss, 27 and 125 C, because VVSS sits only 13 mV above VSS, too little for a stack to help. The footer is now W = 8 um.

Header too slow
   At W = 40 um the header took 7.6 ns to bring VVDD within 5% at tt. It is now W = 80 um, at 5.0 ns.

Nodesets are slow
   With 512 nodesets each Newton iteration took 0.12 to 0.3 s, against 7 ms without them. The retention bench keeps one ngspice process in pipe mode per pattern and sets the code by alter, with KLU.

Sign slip in the follower shares
   ngspice gives each device's [id] positive in its own conducting direction, pfets included, and a negation made the first shares come out with the wrong sign. The share check caught it.

Butterfly loaded by its open side
   The butterfly broke its loop with a 1 Tohm resistor, which carries about 1e-13 A against a cold cell's 3e-18 A, so ss and sf read a single lobe. The open side is now 1e20 ohm. The sweep also ends a hair past VVDD, since rounding could stop it one step short and leave a lobe open.

Retention runs killed for memory
   Each ngspice process on the core holds about 1.5 GB. With two sessions per run and four runs side by side, the kernel killed processes for want of memory. The search now solves the checkerboard and then the inverse in one process at a time, and a re-solve closes its first process before it starts the next.

Control flop cleared at ss, 125 C
   Once the search moved to 1.62 V and 125 C, Newton iteration failed at ss and fs from the deck's starting guesses, and gmin stepping then walked the retention control flop into its cleared state at every gmin. A starting guess for the mux outputs VGP and VGN, taken from the ladder's resistor lengths, lets Newton converge directly at every code.

Singular matrix at -40 C
   At ss, -40 C and gmin 1e-20, a stack node inside the retention control flop with both of its devices off left the matrix singular for some mismatch dice, and the bench stopped on ngspice's warning. Solving such a point again at the next larger gmin only moved the failure, so a singular matrix now stops a Newton point at once, and points below 0 C relax instead (see the note on the cold operating point below).

Nodesets scale with the whole deck
   A nodeset makes ngspice clear the node's matrix row on every iteration until the first convergence, by a search of every node of the deck. On the whole macro (12,670 equations) the 256 cell nodesets raised an iteration from 24 to 160 ms, and an operating point took 12 to 28 s. The search therefore runs on the array deck (about 6,800 equations), and each cell gets one nodeset, on Q, which gave the same rails to 1 uV as Q and QB together in 45 % less time.

Ammeters on every VDD broke convergence
   With a 0 V ammeter on the VDD of every block, the retention operating point at code 7 fell to gmin stepping and came out with the control flop cleared, although each ammeter alone converged in 40 iterations. The benches now measure each block's VSS and the supply source, which sees the whole VDD pin.

Periphery latches left metastable
   On the whole macro with the kit cells extracted, Newton iteration left several DOUT latches and input flops between the rails, which would have drawn a crowbar current into the macro's figure. The macro deck now seeds each DOUT latch and each input flop's slave node at 0, and every solution checks that the word lines, PCHB, WEN and WLEN are low and that every latch output sits at a rail.

Whole macro failed at fs
   At fs, 1.98 V, 125 C the whole macro's operating point at code 3 fell to gmin stepping, which cleared the control flop, both from the searched rails and after seeding the code's own state. The array deck converged at once. The holds, the currents and the search therefore run on the array deck, and the whole macro runs at ff alone, for its supply current, where it must hold the array deck's rails within 1 mV.

Cold operating point singular with extracted kit cells
   Since the kit cells moved to their extracted layout, Newton iteration finds no retention point at -40 C and gmin 1e-20. At ss the stack node a_1217_47 of the retention flop's slave latch (X1 passing a high to it, X24 off) leaves the matrix singular, and at sf Newton iteration fails and ngspice falls back to gmin stepping, which clears the flop or puts every cell on its metastable point. These did not mend it, on the array deck at code 1:

   * reltol 1e-5 with vntol 0.1 mV and itl1 = 400 (kept, since 0.1 mV is a tenth of the gmin bound);
   * sh_retctl solved alone from 1e-18 down a decade at a time, and every node of it given to the array deck as a nodeset (sf still failed at 1e-20, and at ss the control alone landed cleared at 1e-19);
   * a DC sweep of the temperature from 125 C, each point starting from the last (held to -25 C, then Newton iteration failed at -30 C);
   * a transient with ``uic`` from every node of the 125 C solution, since the kit devices' internal body nodes take no initial condition, start at 0 V and forward-bias the pfet junctions, which flipped the cells;
   * in earlier runs on the array and macro decks, pivtol = 1e-24, Sparse with pivtol = 1e-30, and a larger gmin (1e-15 moved VVDD by 0.5 V).

   What worked is ngspice's transient op from the nodeset state, run long enough to settle (``optran 1 0 0 0.1 100 0``, 100 s in steps of 0.1 s). The capacitance of each node keeps the matrix well conditioned on the way, and the end state is a DC solution once nothing moves. On the sf nominal die at code 1 and 1e-20 it gave VVDD 0.5399 V and VVSS 0.2036 V with the pattern and the flop held, against 0.5399 V and 0.2034 V from Newton iteration at 1e-19, and 10, 100 and 1000 s agreed within 0.07 mV. It costs about 2,400 iterations (24 s) whatever the step, since longer steps need more iterations each. The retention bench relaxes every point of a die below 0 C at gmin 1e-20, checks it one decade lower in the same way, and prints relaxed_holds; the relaxation itself has since changed (Step-capped relaxation).

Relaxation short of settling at ss
   At ss, -40 C the array draws about a femtoampere, and the gclamp's subthreshold conductance against the 9.8 pF of decoupling on VVSS gives a time constant of several hundred seconds. The 100 s relaxation therefore stopped early: on the ss nominal die at code 1 it gave VVDD 0.5726 V and VVSS 0.0266 V, against 0.5787 V and 0.0626 V after 10,000 s. The one-decade gmin check could not see it, because both decades stopped alike. The decoupling devices carry no DC current (the kit's models have no gate current, and their junctions leak attoamperes at -40 C), so relaxed decks now leave them out of the array deck's core. The same die then gave 0.5788 V and 0.0629 V after 100 s, and its hold SNM fell from 210.8 to 200.2 mV (``signoff sim signoff/scarlet_hold.toml retention --corner ss --samples 0``, schematic). The wake deck needs the decoupling in its transient, so the macro relaxes for 10,000 s there.

   The relaxation was then set from three runs of the same command with only its stop and step count changed. On the decks without decoupling, 1,000 s in 100 steps gave VVDD 0.57901 V, VVSS 0.06414 V and 199.79 mV of hold SNM, and 10,000 s in 100 steps gave 0.57897 V, 0.06397 V and 199.84 mV. The 1,000 s relaxation needs about 1,060 iterations against 2,080 for 100 s in 1,000 steps, so the bench then relaxed for 1,000 s in 100 steps. A 100,000 s run was stopped after 20 minutes unfinished.

Relaxations that ran past the time-out
   With 1,000 s in 100 steps, two of the first five ss dice at -40 C passed the retention bench's 20-minute limit (``signoff sim signoff/scarlet_hold.toml retention --corner ss --samples 20``). The hold of one die at gmin 1e-20 took 12,322 iterations (192 s alone on one core), and its check one decade lower ran for more than 14 minutes without an end, while the nominal die settles in about 1,000 iterations at either gmin. Runs of ngspice alone on the two dice's hold decks showed no single setting that suits both. With trtol at 1000 (default 7) the slow die settled in 1,407 iterations at 1e-20 and 429 at 1e-21, but the nominal die took 10,566 and 23,387 and ended 0.4 mV away. Backward Euler, gear and xmu = 0.3 each slowed the nominal die tenfold, and 20 steps of 50 s gave the same count as 100 steps of 10 s. A relaxation then ran with the default control in 20 steps, and a die whose relaxation passed 4,000 iterations went on with trtol 1000 in 100 steps, until the steps were capped (Step-capped relaxation). Started from its settled rails instead of the hot search's, the nominal die also ended 0.6 mV away in VVSS, which bounds how far 1,000 s settles.

   The wake bench relaxed the whole macro with its rail decoupling, and at ss 10,000 s in 1,000 steps and 100,000 s in 100 steps both passed the bench's 30-minute limit. Relaxed without the decoupling, the macro took 8.5 minutes at sf, where its rails agreed with the array deck's within 0.3 mV, and more than 30 minutes at ss. Starting that transient by uic also left the devices' internal body nodes at 0 V. Held at the array deck's relaxed core, retention control, rails and taps by initial conditions, the rest of the macro found no Newton point at 1e-20 or 1e-19 at ss and sf. Relaxing the rest of the macro around those held nodes still ran for more than 20 minutes at ss and at sf. Below 0 C the wake bench then stopped at once instead of running into its 45-minute time-out, and the wake rows stayed open at ss and sf until the macro was relaxed in capped steps (Cold wake from a relaxed macro).

Macro deck on sampled dice
   In the sign-off run 19 of the 20 sampled ff dice failed their retention runs (``.ci/run`` on a clean clone): the whole macro's deck held the rails up to 5 mV away from the array deck's (0.6332 and 0.0819 V against 0.6361 and 0.0873 V on die 1), against the 1 mV check, and die 2 lost its control flop in the macro deck. The two decks number their devices differently, so a sampled die draws other mismatch in each. The macro deck now runs on the nominal die alone, and the row of the whole macro's current is judged there.

Cold rails sit closer together
   The plan expected the rails to drift outward at -40 C, but the gclamp (lvt pfet near Vsg = 0) loses current faster with temperature than the array that it sinks, so VVSS rises. At sf, code 1, VVSS sat at 0.204 V cold against 0.080 V at the 125 C search, the cell had 0.336 V, and the nominal die only 51 mV of hold SNM, so the guard step found hot was short cold. Code 1 now sits at 0.195 VDD instead of 0.106 VDD (R9 of sh_ladder longer and R16 shorter, total unchanged), which gives a 0.31 V first step at 1.62 V. The taps above move up with it and keep their steps. The gclamp gate on VSS and a VGN that tracks the lvt threshold were not taken, because the first gives less (about 73 mV at sf by estimate) and the second adds a block to the always-on path. A first try at 0.18 VDD gave a 0.428 V cold cell at sf, short of the 100 mV aimed at.

Dwell too short at ss, 125 C
   The search's dwell of 65,535 cycles of 20 ns (1.31 ms) rested on entry transients at ff and tt, whose slowest rail settled in 550 us. At ss, 1.62 V, 125 C and code 0 the array leaks far less, and VVDD comes within 10 mV of its DC retention value (0.411 V) only 4.88 ms after RET rises. At the end of the dwell it is still at 0.600 V, so the search judges code 0 with a 0.586 V cell, more than the 0.571 V of code 1 when settled, and a die whose cells fail between the two keeps a code one step low (``make entry-recorded``, schematic). The dwell counter of rtl/trim_search.sv is now 19 bits wide (DWELL_BITS), for a dwell of up to 524,287 cycles (10.5 ms), about twice the ss figure. The bench case "dwell past 16 bits" (tb/tb_trim_search.sv, ``make test``) holds 70,000 cycles against cells that lose data after 65,600 and keeps code 4; with the counter at 16 bits the same case kept code 1.

Benches
-------

Dead reads measured 0 ns
   The access measurement skipped a bit that never crossed VDD/2 and started its maximum at 0 ns, so a stuck or late DOUT gave a short access time and passed. Every live bit must now end the window within 10 % of its rail, and a bit that starts on the wrong side must cross in its own direction inside the window, or the post script fails the run. tests/test_stimulus.py covers a stuck, a late and a slow bit placed first and last.

Development column deck went stale
   When the replica cells moved into sh_core, the development column deck still instantiated the old sh_replica with its cells inside and failed every check, while no row depended on it. It is replaced by the column bench, whose rows column_sae_split and column_function run at every corner.

Wake read showed no edge
   The wake bench first set DOUT opposite to the expected read with a nodeset on the DOUT pin, but the output driver of sh_sense overrides it, so at ff several bits already held their read value and the measure found no crossing. The bench now starts the DOUT latch itself (the cross-coupled NOR nodes M and N) opposite to the read.

Wake counted cells against their own rails
   The wake bench judged the cells after wake against VVDD and VVSS as it measured them at the end of the run, so a header that never turned on still counted 256 bits. The bench now reads every word through DOUT into capture flops and counts a bit only when both rails are within 5 % of VDD and VSS at its read's edge, and it judges the cells against VDD and VSS. tests/test_wake.py feeds it rails that never recover, which give 0 bits and a failed run.

Failed wake operating points cost minutes
   When Newton iteration fails, ngspice falls back to a transient op that starts from zero. On the whole macro at sf, -40 C that fallback took 9 to 12 minutes at each of gmin 1e-18 and 1e-17, and the wake run passed its 30-minute limit. The wake bench now turns gmin and source stepping off, ends ngspice as soon as the fallback starts and solves the next gmin in a fresh process, stops at once on a singular matrix, and raises gmin no further than the shared steps allow (1e-18). A cold run then stopped after 1.5 to 4 minutes.

fs at -40 C gives no figure
   Not fixed. The fs corner is judged at 1.98 V, 125 C, so a recorded run checked it cold (``signoff sim signoff/scarlet_hold.toml retention --corner fs --samples 0 --at temp=-40``, schematic, nominal die, beside a CI run). The search at 1.62 V, 125 C kept code 2, and at -40 C pattern 1's hold relaxed in 65,515 iterations to VVDD 0.6963 V and VVSS 0.0223 V with no cell lost. Its check one decade lower in gmin (1e-21, with trtol 1000) did not finish, even from the point's own rails, so the run gave no figure.

Cold whole macro found no Newton point
   At ss and sf, 1.62 V, -40 C, Newton iteration on the whole macro found no retention point at gmin 1e-20, 1e-19 or 1e-18 from any start tried: the flop's logic levels, every node of sh_retctl solved alone, the array deck's rails and cells, every node of a 1e-16 solution of the macro, itl1 of 150 to 3,000, vntol of 1 uV to 10 mV, and spice3 gmin stepping from 1e-16 inside one session. The matrix was singular at the retention flop's stack node a_1217_47 and, once that was seeded, at the stack node of a capture flop whose slave held 1. At sf even 1e-16 failed. Below 0 C the wake bench now relaxes the macro by ngspice's transient op from the nodeset state, as the retention bench does on the array deck, and the capture flops' slaves start at 0.

Wake rails not compared with the retention bench
   The wake bench took its retention state from a rail guess moved from the 125 C search, so nothing showed that the macro held the rails that the retention bench reports at the corner. At ss the macro's only Newton point (gmin 1e-16) put VVDD at 0.953 V against about 0.46 V on the array deck. The bench now solves the kept code on the array deck at the corner first, seeds the macro with that point, and fails when the macro's rails differ from it by more than 1 mV.

Wake operating point solved twice
   The wake bench ran op to check the retention state and then tran, whose own operating point ngspice solves again from the nodesets. The separate op is gone, and the state is judged from the transient at 0 and 1 ns.

Runs killed by stray processes
   A sign-off run stopped by hand left its retention scripts running, since each ngspice session sits in a process group of its own. They went on starting sessions beside the next run and the kernel killed processes of both for want of memory. Every process of a stopped run must be ended, by its working folder where the group is gone.

CPU time
   The array bench takes about 15 minutes of CPU, a rowcol run about 8, a retention run 2.5 to 6.5 (100 runs), a wake run 3 to 5, and the whole sign-off about an hour on 8 cores. Most of a retention run goes to the 512 nodesets, which slow each Newton iteration twentyfold, and to starting seven ngspice sessions of 1.5 GB each. A retention deck of the array alone, without the periphery that holds the bitlines and word lines, and fewer sessions would cut it.

Retention runs cut from 140 to 480 s to about 90 s
   One retention operating point was profiled before any cut, at tt, 1.62 V, 125 C, code 1, on one core (tables below, ``ngspice -b`` on the bench's own decks with ``rusage all``). Nodesets, not the solver, set the cost: the matrix load took 95 % of each iteration and factor and solve under 2 %. The cuts taken were one nodeset per cell, one ngspice process per pattern for the whole search, the ungated reference and the whole macro at ff alone, the SNM gain and the low-supply hold on the nominal die alone, no decade check at the gmin floor, and re-seeding instead of raising gmin for a lost control state. Mismatch stays on and every code is still solved. At fs the 20 mismatch dice took 86 s of CPU each on average with four runs on four cores (``signoff sim signoff/scarlet_hold.toml retention --corner fs --samples 20``: 9 minutes of wall time, 29 CPU-minutes). The nominal dice took 98 s at tt, 142 s at ff (ungated reference and whole macro included) and 115 s at fs. A cold die (ss, sf) fails after 140 to 290 s, as the note on the cold operating point says.

   .. list-table:: One operating point of the array deck (6,791 equations), 36 or 37 Newton iterations
      :header-rows: 1

      * - Nodesets, solver, mismatch
        - Analysis
        - Per iteration
      * - Q and QB, KLU, off
        - 3.04 s
        - 84 ms
      * - Q only, KLU, off
        - 1.72 s
        - 48 ms
      * - Q only, KLU, on (tt_mm, seed 3)
        - 1.81 s
        - 49 ms
      * - Q only, Sparse, off (with KLU beside it at 2.71 s under the same load)
        - 10.3 s
        - 290 ms
      * - Q only, Sparse, on
        - 11.4 s
        - 310 ms

   Set-up of the array deck took 6.9 s (5.1 s of subcircuit and parameter expansion, 1.6 s of parsing), the same with mismatch on. The whole macro (12,670 equations) took 14 s to set up, and one operating point took 28.2 s in 172 iterations with nodesets at code 7's guesses, 12.2 s in 75 iterations with guesses at the solved code, 2.1 s in 74 iterations without cell nodesets, and 41 s in 93 iterations with Sparse.

CI time of the retention rows
   The retention rows take 100 runs, 20 dice at each corner, and the wake rows five more. In the whole sign-off run of this landing (``.ci/run`` on a clean clone, eight runs on eight cores), the array and the seven rowcol runs took the first 20 minutes, a tt die then took 175 s on average (222 s at most), mostly the search at 125 C with its 16 operating points and about four new sessions where Newton iteration lands on the metastable point, and an ordinary ss die took 240 to 330 s. The ss dice whose trapezoidal steps ring took 10,905 to 64,794 iterations in their first relaxation, finished in 480 to 2,150 s where they finished at all, and die 2 passed the bench's limit, then 40 minutes. The limit is now 25 minutes, so that the few dice past it stop early instead of holding CI near its 120-minute limit; the row stays open at ss (signoff/pending). The 40 cold dice therefore set the CI time, which stays well above its aim of 30 minutes and near the 120-minute limit. The cuts that remain are seeding each search's low codes from the code above (about a quarter of a search) and a relaxation that suits the ringing dice without slowing the others, which none of trtol, backward Euler, gear or xmu did.

   The landing's sign-off run (commit 4f63645) then took 7,165 s. Its work, estimated from the run folders of the stopped run above (array, rowcol, and the tt, ss and ff dice, read from each folder's first and last file times) and from per-die times for the sf and fs dice, is about 48,000 CPU-seconds: 9,700 for the array and the seven rowcol runs, about 36,000 for the 105 retention runs (about 13,000 of it for the eight ringing ss dice), 1,600 for the three wake transients and about 600 for the rest. That is 100 minutes of eight fully used cores, so CI is bound by its work, not by its order, and no reordering brings it near 40 minutes.

   Profiled again before any further cut (``ngspice -b`` on the bench's own decks with ``rusage``, one core, machine otherwise idle):

   - A search point at 125 C, 1.62 V on the array deck (6,800 equations) took 41 Newton iterations and 4.6 s at 112 ms each, and 19 ms each without the 256 cell nodesets. ngspice holds every nodeset through the first phase of Newton iteration and, on every iteration of that phase, clears the nodeset's row against each node of the matrix, so the nodesets take about 80 % of a search point. Setting up a session takes 8 to 10 s (5.4 s of subcircuit and parameter expansion of 336,000 lines). A tt die's 16 search points and about six sessions make up two thirds of its run.
   - A rowcol run (18,179 equations) took 5.7 Newton iterations per accepted time point and 18 ms per iteration, 70 % of it in device evaluation; 150 ns of its 1,292 ns took 78 s.
   - A cold relaxation of the ss nominal die took 1,044 iterations and 13.4 s.

   Attempts that did not cut the time, each run on the same decks:

   - The trim code swept by ``dc`` through behavioural trim sources, so that each code starts from the last: every step fell back to a fresh operating point with gmin stepping (822 iterations and 96 s for the 8 codes) and the control flop came out cleared at code 6. A sweep of the supply in 20 mV steps did the same, so ngspice's DC continuation is of no use on this deck.
   - reltol 1e-4 in place of 1e-5: 40 iterations against 41. The rails and every cell seeded at the solved values: 35 against 41. Sparse in place of KLU: 30 s against 4.6 s.
   - For the ringing dice, with the ss nominal die, ss die 4 and ss die 2 (pattern 1, code 1, gmin 1e-20): the default control took 1,060, 12,322 and 53,817 iterations; backward Euler 20,725, 1,614 and 57,472; backward Euler with trtol 1000 took 10,084 on die 4; itl4 of 40 or 100 left the counts unchanged; reltol 1e-3 gave 823 (0.44 mV off in VVSS) and 12,225. A relaxation of 100 s took 628, 2,360 and 14,507 iterations and one of 10 s 183, 190 and 594, so no short first relaxation tells a ringing die from an ordinary one. The setting that suits one die slows another, and die 2 stays slow under every one.
   - Newton iteration at -40 C with pivtol 1e-30 still found the retention flop's stack node singular, and a 1 TOhm resistor from that node to VSS moved the singular node to a device's source.

   Neither of the two changes to the run's order that were tried helps. signoff starts the benches in the order of the specification's rows (array, rowcol, retention, wake, and so on) whatever their order in the configuration, so the wake bench cannot be moved ahead of the retention dice from there. Starting the drawn core's configuration beside the macro's in ``.ci/run`` ran out of memory: the seven rowcol runs hold about 2.6 GB each and the array run as much, so with the core's five core_wake runs (1.4 GB each) beside them the 23 GB machine ran out within two minutes and the kernel killed rowcol and retention runs. The configurations still run one after the other. ngspice's ``set skywaterpdk`` left the set-up time unchanged (7.3 s of expansion against 7.8 s, under load) and every node voltage identical, so it was not taken either. The search's sessions and nodesets, the ringing relaxations and the rowcol transients stay as they are, and CI time stays open (signoff/pending, ci_time).

Rowcol at sf past its time-out
   In the whole sign-off run on commit 6b1adea (``.ci/run`` on a clean clone) the rowcol run at sf, -40 C was stopped at the bench's 25-minute limit, and rowcol_checkerboard failed. Alone on one core its first 150 ns took 128 s, with 9 Newton iterations for each accepted time point against 5.7 at tt, and the whole 1,292 ns took 1,410 s alone on an idle machine (``signoff sim signoff/scarlet_hold.toml rowcol --corner sf``, extracted core), and the bench's own post script read 62 of 62 bits correct and 3.61 ns of read access from it. Beside seven other runs it takes more than 25 minutes, so the bench's limit is now 60 minutes.

Retention runs that give no figure at sf and fs
   In the whole sign-off run on commit 6b1adea 15 of the 100 retention runs gave no figure. At fs six dice lost the retention flop to gmin stepping at code 1 of the search at 1.62 V, 125 C, also after seeding the code's own state. The hold elements of the control flop (next note) ended that, and in the sign-off run on commit 55c7584 all 20 fs dice gave their figure. The sf dice that read a core current of the wrong sign are the subject of the note on relaxed points below, and the cold dice past the time-out remain (signoff/pending).

Hold elements in place of the cell nodesets
   The 256 cell nodesets took about 80 % of every search point, and the search of the nominal tt die took 57 s of its 100 s alone on one core. Above 0 C the array deck now holds its pattern with one hold element per cell (benches/retention_lib.py), a current into the cell's high node that flows only while the cell's differential is below half its cell voltage, so that none flows at a point judged intact. Both patterns share one process, switched by one source. The nominal tt die then took 40.5 s and its search 19 s, with every judged figure the same to five digits (``signoff sim signoff/scarlet_hold.toml retention --corner tt --samples 0``, schematic). A held deck's lost cells are no longer solved again, since its elements leave a bistable cell no other solution: at fs, code 0 the nodeset deck put every cell at 0.193 V on both nodes, and the held deck found the same cells lost with its elements conducting.

   The first cut failed in two ways. With only the cells held, six of the 20 fs dice still lost the control flop to gmin stepping at code 1 of the search, and the macro deck at ff lost it at its hold, also after seeding again. The flop's two latches are now held in the same way against VDD, a point whose latch stands below half of VDD counts as a lost control, and the macro deck keeps its nodesets. All 20 fs dice then finished with none lost, 25 to 92 s each with six running side by side (``signoff sim signoff/scarlet_hold.toml retention --corner fs -j 6``). Next, ss dice 7 and 16 found no Newton point at code 2 of the inverse at any gmin, from the guess at code 7's taps and mux outputs that the deck still carried: on die 7's deck that point took 4,874 iterations and fell back to a transient op, and 40 iterations without the guess. Without any guess, though, fs die 2 found no point at code 1 and ss die 16 ended at code 4 on a false ladder solution with a tap at 11 V, while fs die 2's code 1 took 44 iterations with the guess at code 1's own taps. A held deck now starts without the guess, and a code whose Newton iteration fails or ends on a false ladder is solved again at once in a fresh deck with the guess at that code's taps and the rails of the code above moved by the tap difference, before gmin is raised. That fresh deck first held its cells with hold elements too, and fs dice 17 and 19 then found no point at code 1 at any gmin, a code where some of their cells are monostable. The fresh deck now holds its cells by nodesets and keeps the flop's hold elements, and both dice then finished alone (benches/retention.py on their files of ``signoff sim signoff/scarlet_hold.toml retention --corner fs -j 6``), in 104.0 and 86.7 s. The nominal ff die gave the same macro current (0.387 uA) and ratio (16.1) as before, and in the sign-off run on commit 55c7584 every tt, ff and fs die gave its figure.

Decade check on the weaker hold only
   Each hold that relaxed was solved again one decade lower in gmin, which at ss and sf made four relaxations of about 1,000 iterations each per die. Only the hold with the smaller cell voltage gives a judged figure, its hold SNM, so only that hold is solved again, in a fresh deck that starts at its own rails. The nominal ss die took 93 s against 103 s, with its rails 0.10 mV and its hold SNM 1.2e-5 mV from the lower decade (``signoff sim signoff/scarlet_hold.toml retention --corner ss --samples 0``).

Relaxed points read no currents
   In the sign-off run on commit 55c7584 sf dice 2, 10 and 12 failed at the relaxed hold of pattern 0 with a core current of -1.5 nA, -7.6 uA and -2.9 nA, where the nominal ss die reads about a femtoampere. A relaxed point is the last step of ngspice's transient op, and its branch currents include the capacitor currents of that step, so they are not DC currents. No row judges a current below 0 C, so a relaxed point now gives no currents and the bench prints that it gives none. Above 0 C the currents still come from a 100 ns transient that starts at a Newton point. Run alone on the sign-off run's files of sf dice 2 and 12 (benches/retention.py with the signoff variables set by hand), the bench then gave 170.0 and 153.1 mV of hold SNM.

CI time after the hold elements
   The sign-off run on commit 55c7584 (``.ci/run`` on a clean clone, 8 cores) took 66 min 57 s and 431 CPU-minutes, against 7,190 s before. The macro's configuration took 3,951 s and the drawn core's 57 s. The array and the seven rowcol runs took the first 16.6 minutes (array 896 s, rowcol sf 995 s). The 100 retention dice ran from 9.5 to 63.8 minutes and took 19,735 CPU-seconds: tt 507 (25 s a die), ff 722, fs 1,750, ss 9,078 and sf 7,677. The 40 cold dice therefore take 85 % of the retention work. Twelve of the 20 ss dice and eight of the 20 sf dice rang in their first relaxation (6,823 to 209,191 iterations against about 1,000), and ss die 10 (from 14.5 to 39.1 minutes) and sf die 16 (from 39.7 to 63.8 minutes) ran into the 25-minute limit, the second setting the end of the run. The wake, column, read SNM and standby benches waited behind the dice and ran from 50.8 to 54.8 minutes. The next sign-off run, on commit cea4542 with the relaxed points giving no currents, took 63 min 14 s and 414 CPU-minutes. There sf dice 2, 10 and 12 gave 170.0, 156.0 and 153.1 mV of hold SNM, sf die 16 finished in 1,363 s, and only ss die 10 passed the limit. CI therefore stayed above the 40 minutes of the plan, and the ringing relaxations were what remained to cut (next notes).

   Three runs on the inverse's hold decks of that sign-off run (``ngspice -b``, one core each, three side by side) measure the settings once more. ss die 10's first relaxation, which had taken 209,191 iterations and passed the limit, took 62,265 iterations and 386 s with trtol 1000 in 100 steps and reached the same rails (0.5755 and 0.0706 V); with gear it had not ended after 13 minutes and was stopped. Gear on the ordinary ss die 1 took 8,904 iterations against about 1,000, with its rails within 0.1 mV of the trapezoidal run's. The stiff settings from the first relaxation on would therefore save the worst dice but cost the ordinary ones about tenfold, as the earlier runs found. No setting of the integration control suited both; a cap on the step did (Step-capped relaxation).

Step-capped relaxation
   The ringing cold relaxations were Newton iteration failing at long steps, not slow settling. A transient from ss die 10's inverse hold deck of the sign-off run on commit cea4542, started from a 10 s transient op (``ngspice -b``, alone), kept 5,553 steps and rejected 1,826 in 211,179 iterations with its step free up to 100 s, the step swinging between 5 ms and 2.6 s to the end. With its step capped at 0.1 s it took 10,008 steps and 20,017 iterations, with none rejected, and reached the same rails (VVDD 0.5755 V, VVSS 0.0706 V). Caps of 1 s and 5 s were still running after 8 minutes and were stopped. ngspice's transient op takes its step size as its largest step, and the bench's 1,000 s in 20 steps had let the steps grow to 20 s.

   Below 0 C a point now relaxes in two parts. ngspice's transient op takes the nodeset state through 1 s in 50 steps, and a transient from there runs for 300 s in steps of at most 0.2 s (benches/retention_lib.py). The point is the transient's last step, and it stands only if no printed node moved more than 0.1 mV over the second half. A relaxation that has not settled runs once more for 900 s, and fails if it still has not.

   The cap and the length were set on the 80 cold holds of that sign-off run (``ngspice -b`` on each die's hold deck, the same start, 400 s in steps of 0.2 s, seven side by side). Every hold took 4,166 to 5,830 iterations, and none rang. The rails matched the sign-off run's printed figures to 0.1 mV, and came within 0.1 mV of their 400 s values by 163 s at most. Then the bench's own runs (``signoff sim signoff/scarlet_hold.toml retention --corner ss -j 7`` and ``--corner sf -j 6``, schematic) gave a figure on all 42 runs, ss die 10 included:

   - ss die 10 gave 180.5 mV of hold SNM, in 172 s alone on one core (it had passed the 25-minute limit);
   - the ss dice took 105 to 302 s each with seven side by side, and 3,612 CPU-seconds in all;
   - the sf dice took 210 to 305 s each with six side by side, and 5,743 CPU-seconds in all (before the next note's cut);
   - ss die 1's checkerboard moved 0.114 mV over the second half at 300 s, so it ran again for 900 s and gave the same rails as the 400 s run;
   - at the ss and sf nominal dice, the SNM gain's point one code lower did not settle, as a cell at that code drifts toward its other state; no row judges it, and the run says that it gives no figure.

Failed Newton points ran ngspice's whole fallback
   When Newton iteration failed at a point above 0 C, ngspice went on to gmin stepping, source stepping and its transient op before the bench saw the failure. On sf die 1, code 0 at 125 C, that took 40.8 s against 17.8 s with gmin stepping alone (``ngspice -b`` on the die's held search deck). Nothing after gmin stepping ever gave a point that stood: the transient op counts as no convergence, and in the sign-off run on commit cea4542 source stepping finished once in 100 dice, at a code that the other pattern lost (sf die 18, code 0). That run had 35 such failures at sf and 9 at fs. The bench's Newton decks now stop after gmin stepping (``optran 1 1 0 0 1 0``), and a failed point is seeded again or moves gmin up, as before. tests/test_retention_paths.py reads the failure that ngspice then prints as no convergence.

Cold wake from a relaxed macro
   With the relaxation's steps capped (Step-capped relaxation), the whole macro without its rail decoupling relaxes at ss, -40 C in 72 to 93 s by ngspice's transient op over 300 s in steps of at most 0.2 s (``ngspice -b`` on the wake bench's deck with the relaxed core, schematic, nominal die), where it had run past 30 minutes. Its first relaxation from the nodesets flipped 79 cells and some DOUT latches, whose state the wake bench must choose: started from a state with the cells held but the DOUT latches free, the first read showed no edge on the bits that already held its value and the run read 42.97 ns of wake time. The relaxation now holds the cells, the DOUT latches and the retention flop with hold elements, and fails where one carries current at the end. Every node of the relaxed state then starts the wake transient, with the decoupling, as an initial condition. ngspice holds those nodes while Newton iteration solves the devices' internal nodes around them, which converged at gmin 1e-20 in 7 to 9 s of CPU. The internal body nodes that had flipped cells under ``uic`` are not held, so they start solved.

   An explicit transient in place of the transient op, to check every node's settling as the retention bench does, failed twice. At ss a node between off devices inside the write-enable flop of sh_ctrl moved by 1.39 V over the last 150 s of 300 s, and at sf one inside an address flop moved by 109 mV. That transient also took several times as long as the transient op on the same deck: about 5 minutes at ss and 8.7 at sf, against 93 s at ss. The relaxed state is therefore shown settled through its rails alone, which must match the array deck's settled point within 1 mV, as at every corner. The floating internal nodes of the periphery's flops start the transient where the relaxation left them. Their flops are clocked before the first read.

   The ss and sf runs (``signoff sim signoff/scarlet_hold.toml wake --corner ss --samples 0`` and ``--corner sf``, schematic, one beside the other) then gave the following:

   - ss: 23.08 ns and 256 bits, with the macro's rails 0.76 mV from the array deck's, in 290 s of CPU;
   - sf: 22.26 ns and 256 bits, 0.004 mV from the array deck's, in 399 s;
   - both rows are met at ss and sf.

CI time after the capped relaxations
   The sign-off run on commit e36dd2d (``.ci/run`` on a clean clone, 8 cores, empty HOME) took 45 min 25 s and 322 CPU-minutes, against 63 min 14 s and 414 CPU-minutes on commit cea4542, and was green: scarlet_hold ended SIGNOFF OPEN with only the six rows that wait for a part failing, and scarlet_hold_core SIGNOFF PASS. Every one of the 102 retention runs and the five wake runs gave its figures. Where the time went, from the run folders' file times:

   - the seven rowcol runs and the array run started at once and ended at 8.6 to 15.0 minutes (rowcol sf 900 s, the array 816 s);
   - the retention runs went from 8.6 to 38.6 minutes and took 12,577 s of wall time summed over the runs: tt 532 (23 to 26 s a die), ff 735, fs 1,632 (50 to 102 s), ss 3,661 (114 to 287 s) and sf 6,017 (244 to 310 s);
   - an sf die spends about 75 s of its search on code 0, where Newton iteration and gmin stepping fail on the held deck for 28 s under load in each pattern before the code is seeded again, and about 68 s on each of its three relaxations (4,220 iterations, against about 3,200 at ss);
   - failed gmin stepping took about 1,000 s at sf, 250 s at fs and 50 s at ss;
   - the wake runs went from 35.3 to 43.4 minutes, sf last (399 s), and the column, read SNM and standby runs and the drawn core's configuration took the rest.

   The run is bound by its work (7.1 cores busy on average), so CI reaches 40 minutes only with about 45 CPU-minutes less. ss die 1 was the only relaxation that ran a second time, for 900 s. The lowest die per corner held tt 198.4, ss 162.6, ff 167.6, sf 99.6 and fs 202.4 mV of hold SNM, and mean - 3 sigma over the 20 dice was tt 190.2, ss 153.2, ff 117.1, sf 103.8 and fs 190.2 mV.

Each analysis ran twice
   The array and rowcol decks had a .tran card and a .control block that called run. ngspice in batch mode ran the transient once for the card and again for the block, which doubled the CPU time, and the second pass broke the power measure. The transient is now started from the control block alone, which ends with quit.

Array bench limited to 20 ps steps
   The first array deck gave .tran a 20 ps step and no maximum, and ngspice then never stepped further than 20 ps. The whole macro took 186 s of analysis for 35 ns, so the 1.9 us run would have needed more than 2.5 hours. The benches now give a 2 ns maximum step and KLU, which cut the same 35 ns to 30 s at the same number of Newton iterations per point.

Entry reference refused a Newton point below 0 C
   Not fixed. The entry bench runs the kit cells from their plain netlists, where Newton iteration converges at -40 C and gmin 1e-20. Its DC reference takes the retention library's session, which below 0 C accepts only a point that ngspice's transient op has relaxed, so it refused the Newton points at 1e-20 and 1e-19 (at 1e-20, VVDD 0.5790 V and VVSS 0.0642 V at ss, code 1, against 0.5790 V and 0.0641 V from the retention bench). At 1e-18 the relaxation was still running after 55 minutes and was stopped, so the recorded cold entry has no DC reference.

Core layout
-----------

Jumper via lost between grid points
   A met2 jumper placed a quarter of the column pitch (1.3475 um) from a strap put both edges of its via1 between 5 nm grid points. Magic rounded them inward, and the GDS writer then found no room for a cut, which shows as a CIF error in ``gds write`` and as no DRC marker. Every coordinate is now snapped to the grid before it is painted.

Tap contacts of mirrored neighbours
   The substrate tap contacts of the tap row cell ran to its edges, so two mirrored neighbours put their outer contacts less than 0.17 um apart (licon.2, mcon.2). The contact rows now stop 0.2 um inside the cell.

Metal 2 flush with its via
   KLayout's m2.5 wants 0.085 um of met2 beyond via1 on two opposite sides, and the jumpers and port lines started flush with their via. They now start 0.03 um below it.

Core configuration without a bench
   The first core configuration held only the area row. signoff fails the specification of a configuration of kind analog whose rows are all sizes, so the core got a bench of its own (core_wake) beside the area row.

Rails restore slower than the wake budget
   The core_wake bench releases the switches through 200 ohm from retention at code 1. With 9 pF of decoupling between the rails, the extracted core took 10.1 to 11.7 ns after SLP fell to bring its cell voltage within 5% of VDD, against the plan's 10 ns, because the decoupling lifted VVSS as the header pulled VVDD up and the 8 um footer then discharged it alone. The decoupling is now split, 4.9 pF from VVDD to VSS and 9.8 pF from VVSS to VDD, with none between the rails, so VVSS no longer follows VVDD up.

Extracted core relaxed to the wrong state
   The core_wake bench first took its retention state from a relaxed operating point, as the retention bench does. At ss, -40 C the extracted core then settled with VVDD at 1.613 V, VVSS at 0.312 V and one corner cell flipped (1.607 V and 0.310 V after 10,000 s), because the femtoampere junction currents that set the DC point differ between the drawn and the schematic devices. The measure of VVDD's rise found nothing and the run gave no figure. The bench now starts from initial conditions: the rails at 0.4 and 0.06 VDD, about where code 1 clamps them, and the checkerboard on every cell. The extracted core then restores its cell voltage in 2.95 ns at tt, 3.93 ns at ss, 2.72 ns at ff, 4.07 ns at sf and 2.86 ns at fs, with all four corner cells kept (``signoff sim signoff/scarlet_hold_core.toml core_wake --corner CORNER``).