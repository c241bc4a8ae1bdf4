Wake from retention
===================

The wake bench (``benches/wake.py``) starts the whole sh_macro in retention at the trim code that the search keeps, lets RET fall, and reads every word back through DOUT into capture flops. A bit counts only when it is read correctly with VVDD and VVSS back within 5 % of VDD and VSS, so a header or footer that never turns on gives fewer than 256 bits.

You run it at one corner with ``signoff sim signoff/scarlet_hold.toml wake --corner CORNER``. It runs the nominal die only. The core inside the macro is the schematic (``spice/sh_core.spice``), and every kit cell runs from its extracted layout.

Sequence
--------

The bench first runs the retention search of the die at 1.62 V and 125 C, as the retention bench does, and keeps its code. It then solves the kept code with the checkerboard on the array deck at the corner's own supply and temperature, exactly as the retention bench holds it, and solves sh_retctl alone from gmin 1e-18 down. Both answers seed one deck of the whole macro at the corner. Every cell's Q, the rails, the ladder taps, VGP and VGN come from the array deck, and every node of the control from its own solution. The input flops, the DOUT latches and the capture flops get nodesets too, with every capture flop's slave at 0. CLK runs at 50 MHz with 0.1 ns edges, and every input is driven through 100 ohm. Each DOUT is loaded by a sky130_fd_sc_hd__dfxtp_1 capture flop on the same clock.

.. list-table:: Events of one run
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - Retention operating point, CLK low, RET high, EN low, address 15
   * - 10
     - First rising edge of CLK, in retention
   * - 11
     - RET falls and EN rises
   * - 30
     - First read (word 15), 19 ns after RET falls
   * - 50 to 330
     - Reads of words 0 to 14, one on each rising edge, the address changing 1 ns after each edge
   * - 331
     - EN falls
   * - 50 to 350
     - Each read is captured on the edge after it, and the capture flops' Q is sampled 5 ns after that edge
   * - 355
     - Cells judged against VDD and VSS, end of run

Word 15 is the critical row, so it is read first. The rows alternate in parity after it, so every DOUT bit of the checkerboard flips on every read and each read shows its own edge on all 16 bits. The DOUT latches start opposite to the first read for the same reason.

Above 0 C the retention state is the wake transient's own operating point, so no separate op is run. It is solved by Newton iteration alone, because gmin and source stepping can clear the retention flop, with vntol at 0.1 mV, since stack nodes between off devices carry about 1e-20 S at -40 C. Where Newton iteration falls back to a transient op, the bench ends ngspice at once and solves again one decade higher in gmin in a fresh process, up to the last of the shared gmin steps (1e-18). A singular matrix stops the run at once.

Below 0 C Newton iteration finds no retention point of the whole macro at any of the gmin steps. There the macro first relaxes without its rail decoupling, which carries no DC current: ngspice's transient op runs 300 s in steps of at most 0.2 s, the steps of the retention bench's relaxations, with every cell held in the checkerboard, every DOUT latch opposite to the first read and the retention flop held by hold elements (each carries current only while its pair stands below half its rails, and the run fails where one does at the end). Every node of the relaxed state then starts the wake transient, decoupling included, as an initial condition, and Newton iteration solves the devices' internal nodes around them. Without the hold elements the relaxation from the nodesets flipped 79 cells and some DOUT latches at ss. The relaxed state is shown settled through its rails, which must match the array deck's settled point within 1 mV, not node by node: nodes between off devices inside the periphery's flops still drift at -40 C (design notes, Cold wake from a relaxed macro).

The macro's rails at 0 ns must agree with the array deck's within 1 mV, whatever gmin the macro needed, so a figure never rests on a gmin that moves the rails.

Judging a run
-------------

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - Retention state
     - VVDD and VVSS at 0 ns within 1 mV of the array deck's rails at the kept code
   * - Retention before wake
     - SLP above 90 % of VDD at 1 ns, and every cell within 10 % of the cell voltage of its own rail
   * - Rails restored
     - VVDD at least 95 % of VDD and VVSS at most 5 % of VDD at the read's rising edge
   * - Bit read
     - The capture flop's Q above 90 % of VDD for a 1, below 10 % for a 0
   * - Correct read
     - Rails restored, all 16 bits read, and every DOUT bit crossing VDD/2 in its own direction inside the read's cycle
   * - Cells after wake
     - Q and QB within 10 % of VDD from VDD and VSS at 355 ns

A DOUT crossing or a rail's entry into its band may find no edge, and such a measure only marks that read or that figure. Every other measure must be printed, or the run fails, because a failed measure in ngspice can leave an earlier value behind. A run with no correct read prints its bit count and then fails.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - t_wake_ns
     - RET falling through VDD/2 to the last DOUT crossing of the first correct read (row wake_time)
   * - wake_bits_correct
     - Bits read correctly through the capture flops at read edges with the rails restored, of 256 (row wake_data_intact)
   * - reads_correct
     - Correct reads, of 16
   * - cells_intact_after_wake
     - Cells holding their bit against VDD and VSS after the last read, of 256
   * - t_rails_ns
     - RET falling to the later of the rails' last entry into its 5 % band before the first read. A rail inside its band from RET falling onward counts 0. Not printed where a rail is outside its band at the first read
   * - vvdd_first_read_v, vvss_first_read_v
     - Rails at the first read's edge
   * - vvdd_lowest_v, vvss_highest_v
     - Lowest VVDD and highest VVSS over all 16 read cycles, read disturbance included
   * - vvdd_ret_v, vvss_ret_v
     - Rails of the macro's retention state at 0 ns
   * - array_rail_shift_mv
     - Larger difference of the two rails between the macro and the array deck
   * - trim_code, trim_error, gmin_used, gmin_array
     - Kept code, the search's error flag, and the gmin of the macro's and the array deck's operating points

Results
-------

Every figure below comes from the schematic core with the kit cells extracted, on the nominal die, one run per corner of ``signoff sim signoff/scarlet_hold.toml wake --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake_ns
     - wake_bits_correct
     - t_rails_ns
     - vvss_highest_v
     - Code, gmin
   * - tt, 1.8 V, 27 C
     - 21.39
     - 256
     - 2.57
     - 0.024
     - 1, 1e-20
   * - ff, 1.98 V, 125 C
     - 20.77
     - 256
     - 2.09
     - 0.028
     - 1, 1e-20
   * - fs, 1.98 V, 125 C
     - 21.12
     - 256
     - 2.19
     - 0.030
     - 2, 1e-20
   * - ss, 1.62 V, -40 C
     - 23.08
     - 256
     - 3.91
     - 0.021
     - 1, 1e-20
   * - sf, 1.62 V, -40 C
     - 22.26
     - 256
     - 3.95
     - 0.018
     - 1, 1e-20

Every read settled within its cycle at every corner. At ss and sf the retention state is the relaxed macro (see above), whose rails matched the array deck's within 0.76 and 0.004 mV.

Known limits
------------

* At -40 C the relaxed retention state is shown settled through its rails alone; internal nodes of the periphery's flops may still drift, and they start the transient where the relaxation left them.
* The rails are judged at each read's rising edge. During a read the bit lines discharge into VVSS, which then rises by up to the figure vvss_highest_v before the footer pulls it back.
* A run costs four to five minutes of CPU: about 50 s for the search, 25 s to load the whole macro and solve its retention point, and 180 to 190 s for the 355 ns transient. A cold run costs five to seven minutes: the search and the array deck's relaxation about a minute, the macro's relaxation 100 to 110 s, and its transient 117 s at ss and 201 s at sf (``signoff sim signoff/scarlet_hold.toml wake --corner ss --samples 0`` and ``--corner sf`` on commit e36dd2d's code, one beside the other).
