Access timing
=============

scarlet-hold is a synchronous single-port memory. Every access takes one cycle of CLK. The bit lines are precharged while CLK is low, and the access itself runs while CLK is high. A row is one word, so every access reads or writes all 16 bits of the addressed row.

Inputs
------

EN, WE, ADDR[3:0] and DIN[15:0] are sampled on the rising edge of CLK by kit flip-flops (sky130_fd_sc_hd__dfxtp_1) behind a clock buffer. Change them away from the rising edge. The testbenches change them at the falling edge, which gives 10 ns of setup and hold at 50 MHz.

An access takes place only when EN is high at the rising edge. A cycle without an access leaves the bit lines precharged, the word lines low and DOUT unchanged.

Read
----

A delayed copy of the clock raises the word line enable once the address flip-flops and their complements have settled. Both predecoders are gated by this enable, so no word line can glitch while the address changes. The precharge turns off at about the same time, and the word line follows two gate stages later.

The replica word line rises together with the addressed word line through a copy of the word line driver. Four replica cells discharge the replica bit line, which raises the sense enable (SAE). SAE fires the sense amplifiers, which hold the result in an output latch, and it also closes the word line enable, so the word line pulse of a read ends at SAE. DOUT changes 0.2 to 0.4 ns after SAE and is then held until the next read. Writes and idle cycles do not change DOUT.

The sense amplifier is a cross-coupled latch that the bit lines drive directly through isolation devices until SAE rises. Its offset has a standard deviation of 7 mV over 20 mismatch samples at tt, and it takes a 100 mV input to a valid DOUT within 0.5 ns of SAE at ss, 1.62 V, -40 C.

A bit line carries only 16 cells, so it moves faster than the gates that time SAE. When SAE fires, the bit line split is already above 1.2 V at every corner, and one bit line of every column is almost fully discharged in each read.

Write
-----

In a write, the write enable turns on the write drivers at about the time the word line rises, and the word line stays high until CLK falls. The write drivers and the precharge change over only after the word line has fallen, so a cell is never open to the precharge while it is being written.

Retention
---------

While SLP is high, EN is ignored at every rising edge, the word lines stay low and the bit lines stay precharged. SLP is sampled together with EN, so an access sampled at the edge where SLP rises completes normally, and SLP blocks the accesses of the following edges. SLP falls asynchronously when RET falls, and the first rising edge after that may carry an access, provided that SLP fell at least 1 ns before it.

Event sequence
--------------

The table gives the schematic timing of the column testbench (benches/dev_column.sp) after the rising edge of CLK at the macro pin. All times are taken at 50 % of VDD. CLK falls at 10 ns.

.. list-table::
   :header-rows: 1

   * - Event
     - tt, 1.8 V, 27 C (ns)
     - ss, 1.62 V, -40 C (ns)
   * - Delayed clock rises
     - 0.72
     - 1.17
   * - Word line enable rises
     - 0.90
     - 1.44
   * - Precharge off (PCHB rises)
     - 0.99
     - 1.59
   * - Word line rises
     - 1.19
     - 1.90
   * - Replica bit line falls through VDD/2
     - 1.20
     - 1.92
   * - SAE rises
     - 1.46
     - 2.32
   * - DOUT valid
     - 1.68
     - 2.69
   * - Word line falls in a read
     - 1.94
     - 3.11
   * - Write enable rises in a write
     - 1.15
     - 1.94
   * - Written cell flips
     - 1.49
     - 2.75
   * - Word line falls in a write
     - 11.16
     - 11.85
   * - Precharge on (PCHB falls)
     - 11.54
     - 12.53

Read access
-----------

The read access time is measured from CLK at 50 % to DOUT at 50 %, for reads that move DOUT in either direction. The specification limits it to 8 ns at ss, 1.62 V, at -40 C and 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temperature (C)
     - Access time (ns)
     - Smallest bit line split at SAE (mV)
   * - tt
     - 1.80
     - 27
     - 1.74
     - 1617
   * - ss
     - 1.62
     - -40
     - 2.81
     - 1557
   * - ss
     - 1.62
     - 125
     - 2.64
     - 1209
   * - sf
     - 1.62
     - -40
     - 2.38
     - 1654
   * - fs
     - 1.98
     - 125
     - 1.60
     - 1311
   * - ff
     - 1.98
     - 125
     - 1.35
     - 1594

A read that drives DOUT low is about 0.1 ns slower than one that drives it high. These are schematic figures with estimated wire loads. The sign-off figure comes from the extracted critical row and column.
