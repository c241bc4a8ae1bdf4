Periphery timing and leakage
============================

scarlet-hold is a synchronous single-port memory. Every access takes one cycle of CLK. The bit lines are precharged while CLK is low, and the access itself runs while CLK is high. A row is one word, so every access reads or writes all 16 bits of the addressed row.

Inputs
------

EN, WE, ADDR[3:0] and DIN[15:0] are sampled on the rising edge of CLK by kit flip-flops (sky130_fd_sc_hd__dfxtp_1) behind a clock buffer. Change them away from the rising edge. The testbenches change them at the falling edge, which gives 10 ns of setup and hold at 50 MHz.

An access takes place only when EN is high at the rising edge. A cycle without an access leaves the bit lines precharged, the word lines low and DOUT unchanged.

Read
----

A delayed copy of the clock raises the word line enable once the address flip-flops and their complements have settled. Both predecoders are gated by this enable, so no word line can glitch while the address changes. The precharge turns off at about the same time, and the word line follows two gate stages later.

The replica word line rises together with the addressed word line through a copy of the word line driver. Four replica cells discharge the replica bit line, which raises the sense enable (SAE). SAE fires the sense amplifiers, which hold the result in an output latch, and it also closes the word line enable, so the word line pulse of a read ends at SAE. DOUT changes 0.2 to 0.5 ns after SAE and is then held until the next read. Writes and idle cycles do not change DOUT.

The sense amplifier is a cross-coupled latch that the bit lines drive directly through isolation devices until SAE rises.

A bit line carries only 16 cells, so it moves faster than the gates that time SAE. When SAE fires, the bit line split is already above 1.3 V at every corner (table below), and one bit line of every column is almost fully discharged in each read. The specification's sense margin of 100 mV is therefore met many times over, and the project's row column_sae_split holds it at every corner.

Write
-----

In a write, the write enable turns on the write drivers about 0.1 ns before the word line rises, and the word line stays high until CLK falls. The write drivers and the precharge change over only after the word line has fallen, so a cell is never open to the precharge while it is being written.

Retention
---------

While SLP is high, EN is ignored at every rising edge, the word lines stay low and the bit lines stay precharged. SLP is sampled together with EN, so an access sampled at the edge where SLP rises completes normally, and SLP blocks the accesses of the following edges. SLP falls asynchronously when RET falls, and the first rising edge after that may carry an access, provided that SLP fell at least 1 ns before it.

Event sequence
--------------

The table gives the schematic timing of the column bench after the rising edge of CLK at the macro pin, for the write of cycle 1 and the read of cycle 2. The column bench holds bit 15 with its 16 cells, its precharge, write driver and sense amplifier, the replica column and sh_replica, sh_ctrl, sh_retctl and sh_rowdec, with the kit cells on their extracted layout. All times are taken at 50 % of VDD, and CLK falls at 10 ns. The figures come from ``signoff sim signoff/scarlet_hold.toml column --corner tt`` and ``--corner ss``, which print them as event_*_ns.

.. list-table::
   :header-rows: 1

   * - Event
     - tt, 1.8 V, 27 C (ns)
     - ss, 1.62 V, -40 C (ns)
   * - Delayed clock rises
     - 1.16
     - 1.97
   * - Word line enable rises
     - 1.41
     - 2.33
   * - Precharge off (PCHB rises)
     - 1.48
     - 2.48
   * - Word line rises
     - 1.79
     - 3.00
   * - Replica bit line falls through VDD/2
     - 1.80
     - 2.91
   * - SAE rises
     - 2.13
     - 3.47
   * - DOUT valid
     - 2.42
     - 3.93
   * - Word line falls in a read
     - 2.77
     - 4.49
   * - Write enable rises in a write
     - 1.65
     - 2.90
   * - Written cell flips
     - 1.98
     - 3.38
   * - Word line falls in a write
     - 11.82
     - 12.72
   * - Precharge on (PCHB falls)
     - 12.33
     - 14.21

At ss the replica bit line crosses VDD/2 before the word line reaches it, because four cells discharge RBL as soon as RWL passes their threshold. SAE still follows the word line by 0.47 ns, since three gates lie between RBL and SAE.

Read access
-----------

The read access time is measured from CLK at 50 % to DOUT at 50 %. Every live bit of a read must cross in its own direction between the clock edge and the sample taken 0.1 ns before the next edge, and must sit within 10 % of its rail at the sample, or the run fails. The specification limits the access to 8 ns at ss, 1.62 V, at -40 C and 125 C, and the rowcol bench judges it on the whole macro.

On the whole schematic macro, ``signoff sim signoff/scarlet_hold.toml rowcol --corner ss`` gives 4.32 ns at -40 C and 3.81 ns at 125 C, with all 62 bits of the critical row and column correct, in about 520 s of CPU a run.

The column bench gives the slowest of its six reads and the smallest bit line split when SAE rises, from ``signoff sim signoff/scarlet_hold.toml column --corner CORNER`` (``--at temp=125`` for the second ss line), on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temperature (C)
     - Access time (ns)
     - Smallest bit line split at SAE (mV)
     - CPU time (s)
   * - tt
     - 1.80
     - 27
     - 2.65
     - 1692
     - 28
   * - ss
     - 1.62
     - -40
     - 4.34
     - 1585
     - 30
   * - ss
     - 1.62
     - 125
     - 3.90
     - 1390
     - 31
   * - sf
     - 1.62
     - -40
     - 3.60
     - 1652
     - 43
   * - fs
     - 1.98
     - 125
     - 2.26
     - 1409
     - 36
   * - ff
     - 1.98
     - 125
     - 1.91
     - 1713
     - 34

The kit cells on their extracted layout made the column about 0.9 ns slower at tt than the kit's plain netlists did, most of it in the delay line that times the word line enable.

Leakage in retention
--------------------

In retention the word lines are held low, SAE is low and the bit lines stay precharged, so every pull-up that is off sees the full supply across it. A pfet_01v8 at L = 0.15 um leaks about 0.18 uA per um there at ff, 1.98 V, 125 C, while a pfet_01v8_hvt of the same size leaks about 0.1 nA per um, as the kit's own standard cells do. Every periphery pfet that is off in retention is therefore hvt: the WL driver pull-up (W = 4 um), its copy on RWL in sh_ctrl, the RBL detector and the SAE driver (W = 8 um) in sh_replica, and the output latch, its gate stacks and the DOUT driver in sh_sense. The word lines stay actively low, and no supply is gated.

The standby bench holds each periphery block on a supply of its own, with RET high and CLK stopped after one edge, and averages each supply current over the last 50 ns of a 200 ns transient. The table gives the blocks at ff, 1.98 V, 125 C from ``signoff sim signoff/scarlet_hold.toml standby --corner ff``, before the fix (standard pfets, kit cells from their plain netlists) and after it. The array, clamps, ladder and mux are not in this bench, and the current that the precharge feeds into the array's bit lines is counted with the array by the retention bench. A run takes about 8 s of CPU.

.. list-table::
   :header-rows: 1

   * - Block
     - Before (nA)
     - After (nA)
   * - sh_ctrl
     - 626
     - 89
   * - sh_retctl
     - 7
     - 7
   * - sh_rowdec (16 WL drivers and predecoders)
     - 8618
     - 23
   * - sh_replica
     - 1013
     - 1.4
   * - 16 sh_precharge
     - 13
     - 13
   * - 16 sh_wdrv
     - 1.3
     - 1.4
   * - 16 sh_sense
     - 4161
     - 29
   * - Periphery
     - 14440
     - 164

What remains is mostly the kit's flip-flops in sh_ctrl. The project's row periphery_standby_ff holds the periphery below 0.5 uA at ff. At fs, 1.98 V, 125 C the same bench gives 96 nA.
