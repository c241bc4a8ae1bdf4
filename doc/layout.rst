Core layout
===========

``layout/sh_core.tcl`` draws sh_core in Magic: the 16 x 16 array of bit cells, the replica column, the tap rows, the rail decoupling, the header and footer, and both followers. You build it with ``make layout``, which writes ``build/layout/sh_core.gds``. Every shape is painted by the script. It loops over the regular array and the finger rows, and the switches and clamps are drawn by hand in it. The layout follows spice/sh_core.spice device for device, so a change to a leaf that sh_core uses must be drawn as well, or LVS fails.

.. image:: plots/sh_core.png
   :alt: The drawn core, with the array at the bottom, the rail decoupling above it and the switches and buses at the top

The plot was made from the drawn layout with ``make layout-plot``.

Bit cell
--------

The cell is 5.39 um wide and 0.935 um tall (5.04 um2), drawn under the kit's ordinary logic rules. The pull-down and pass gate of each side share one vertical n-diffusion, and the pull-ups sit in an n-well down the middle of the cell, which runs on through the whole column. The pass gates and pull-ups have their poly on one row, and the pull-downs on a second row. The two halves are mirror images in diffusion, gates and contacts. The cross-coupling cannot be mirrored as well, because two mirrored wires that cross the axis meet on it. The left inverter's gate therefore crosses the axis on the lower gate row and the right inverter's on the upper row, and each lands on a poly contact beside the other side's storage node. The storage nodes see slightly different poly wiring, and nothing else differs.

.. list-table:: Bit cell devices
   :header-rows: 1

   * - Device
     - W / L (um)
     - Source, body
   * - Pull-up, pfet_01v8
     - 0.42 / 0.15
     - VVDD, n-well on VDD
   * - Pull-down, nfet_01v8
     - 0.84 / 0.15
     - VVSS, substrate on VSS
   * - Pass gate, nfet_01v8
     - 0.42 / 0.15
     - bit line, substrate on VSS

Neighbours are mirrored in both directions, so that they share contacts and straps. Rows pair up on the VVSS contact and rail at their common edge, and on the bit line and VVDD contacts at the other edge. Columns share the word line contact and the VVSS strap at their common edge. The cell draws its shared contacts whole, and its mirrored neighbour draws the same shapes on top of them.

.. list-table:: Metal use
   :header-rows: 1

   * - Layer
     - Carries
   * - li
     - Storage nodes, gate contacts, device strips
   * - met1
     - One word line per row, one VVSS rail per pair of rows, device lines in the switches and decoupling
   * - met2
     - BL and BLB, a VVDD strap on each column's axis, a VVSS strap on each column edge, jumpers and gate ports
   * - met3
     - The VVSS, VVDD, VSS and VDD buses over the switches

Core
----

The replica column is the same cell, placed 0.6 um to the right of bit 15, so that its word lines stay apart from the array's. Its cells tie QB to VVDD with one li strap over the right pull-up, and its BLB contacts are joined to VDD below the array. Replica rows 0 to 3 are tied to RWL and rows 4 to 15 to VSS by two met2 straps on the right. A tap row with a VDD n-well tap and a VSS substrate tap is placed below and above the array, which keeps every transistor of the array within 9 um of a tap. VVSS never touches the substrate, because it only ever lands on n-diffusion inside the substrate.

The rail straps run up from every column through the tap row and the three decoupling rows to the buses, so every column is fed alike. Each decoupling row is an nfet_01v8 device of 12 fingers W=7.6 L=7 (638 um2 of gate) with its own substrate tap row above it. The lowest row has its gate on VVDD and its sources and drains on VSS, and the two rows above it have their gates on VDD and their sources and drains on VVSS. No capacitance is placed between the rails, because at wake it would lift VVSS with VVDD (Design notes, Core layout). Above the decoupling, the vclamp (16 fingers of nfet_03v3_nvt W=0.42 L=0.8), the header (16 fingers of pfet_01v8 W=5 L=0.35 in its own VDD well), the footer (two stacked pairs of nfet_01v8 fingers W=4 L=0.15) and the gclamp (pfet_01v8_lvt W=4 L=0.5 in its own n-well, tapped to VVSS) share one strip. The met3 buses run over that strip. VDD and VSS also reach the tap rows through two met2 spines on the right.

.. list-table:: Ports, each labelled in the top cell
   :header-rows: 1

   * - Ports
     - Layer
     - Edge
   * - WL0 to WL15
     - met1
     - left
   * - BL0 to BL15, BLB0 to BLB15, RBL, RWL
     - met2
     - bottom
   * - SLP, SLPB, VGP, VGN
     - met2
     - top
   * - VDD, VSS, VVDD, VVSS
     - met3
     - left end of the buses

Checks
------

The drawn core has its own configuration of kind analog, signoff/scarlet_hold_core.toml. You run all of its checks with ``signoff run signoff/scarlet_hold_core.toml``, which took 4 minutes 53 seconds on two cores and ended SIGNOFF PASS. The results below are from that run. ``signoff extract signoff/scarlet_hold_core.toml sh_core`` writes the extracted netlist alone in seconds.

.. list-table:: Checks of the drawn core
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS in netgen against spice/sh_core.spice
     - 1,655 devices and 58 ports match
   * - Extraction, capacitance only
     - 1,305 fF of wiring
   * - Area, the core's bounding box (at most 5,000 um2)
     - 4,980 um2, 95.53 um by 52.13 um
   * - Planted fault, the gclamp's well tapped to VSS
     - caught by LVS
   * - Cell voltage within 5% of VDD after SLP falls (at most 10 ns), bench core_wake on the extracted core
     - tt 2.95, ss 3.93, ff 2.72, sf 4.07, fs 2.86 ns
   * - Corner cells of the checkerboard correct 18 ns after SLP falls (at least 4), bench core_wake
     - 4 at every corner

signoff requires a configuration of kind analog to simulate its block, so the core has a bench of its own. core_wake starts from retention at code 1, given as initial conditions (the rails at 0.4 and 0.06 VDD and a checkerboard in every cell), with the bit lines precharged and the word lines low. It releases the header and footer through 200 ohm and measures the time from SLP falling to a cell voltage within 5% of VDD. The 10 ns bound is the plan's wake budget for the rails. Design notes (Core layout) records why the bench no longer relaxes to its start, and how the split decoupling brought the restore time from 10.1 to 11.7 ns down to these figures.

signoff/scarlet_hold.toml gives sh_core the same layout key. Every deck that includes spice/sh_macro.spice (the array and rowcol benches) therefore simulates the extracted core, with word 15 and bit 15 checked and the other cells as extracted loads. The retention and wake benches type out their own schematic core.

Extracted against schematic
---------------------------

The rowcol bench runs the whole macro and checks word 15 and bit 15. The table compares the extracted core (``signoff sim signoff/scarlet_hold.toml rowcol --corner tt``) with the schematic core (the same command with ``--schematic``). Every other block is on its schematic in both. Access is the slowest live bit from the clock edge, and power is the supply's average over alternating writes and reads.

.. list-table:: rowcol at tt, 1.8 V
   :header-rows: 1

   * - Temperature
     - Core
     - Bits correct
     - Access (ns)
     - Power (uW)
   * - 27 C
     - extracted
     - 62 of 62
     - 1.898
     - 205.9
   * - 27 C
     - schematic
     - 62 of 62
     - 1.846
     - 195.3
   * - -40 C
     - extracted
     - 62 of 62
     - 1.900
     - 194.0
   * - -40 C
     - schematic
     - 62 of 62
     - 1.923
     - 178.7
   * - 125 C
     - extracted
     - 62 of 62
     - 1.948
     - 227.8
   * - 125 C
     - schematic
     - 62 of 62
     - 1.898
     - 210.7

The core's wiring adds 1.2 pF in all: about 0.9 fF on each storage node, 24 fF on each word line, 4.6 fF on each bit line, and the rest on the four supplies. It costs 5 to 9% of active power. A run on the extracted core took 11.3 minutes of CPU against 7.4 on the schematic, with three runs sharing two cores.

The array bench now runs on the extracted core as well. At tt it read 512 of 512 checkerboard bits and 256 of 256 address bits, at 205.9 uW of active power and 14.6 minutes of CPU (``signoff sim signoff/scarlet_hold.toml array --corner tt``).
