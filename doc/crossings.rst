Corner crossings
================

The five sign-off corners pair slow transistors with the cold end and the low supply, and fast transistors with the hot end and the high supply. The crossings below take each block's shortest bench once outside CI, where the ranges of the specification meet in other ways. ``make crossings`` runs them all, and ``make crossings-periphery`` or ``make crossings-retention`` runs one part. Each run writes its log to build/crossings/BENCH.CORNER.log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - Slow and cold
     - ss
     - ss
     - 1.62
     - -40
     - high
   * - Fast and hot at the low supply
     - ff_low_supply
     - ff
     - 1.62
     - 125
     - low
   * - Fast transistors, high passives
     - ff_high_passives
     - ff
     - 1.98
     - 125
     - high
   * - Slow transistors, low passives
     - ss_low_passives
     - ss
     - 1.62
     - -40
     - low

The corners other than ss are defined in benches/crossings.toml, which includes the sign-off configuration and lies outside signoff/, so CI never runs it. Run a single crossing with, for example, ``signoff sim benches/crossings.toml column --corner ff_low_supply``.

Periphery
---------

The column bench covers the control, the row decoder, the replica column and one column slice, and the standby bench the periphery's leakage in retention. All figures are from the schematic, with the kit cells on their extracted layout, made by ``make crossings-periphery``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Smallest split at SAE (mV)
     - Slowest access (ns)
     - Checks correct
     - Periphery leakage (uA)
   * - column
     - ss
     - 1585
     - 4.34
     - 10 of 10
     -
   * - column
     - ff_low_supply
     - 1408
     - 2.60
     - 10 of 10
     -
   * - column
     - ff_high_passives
     - 1713
     - 1.91
     - 10 of 10
     -
   * - column
     - ss_low_passives
     - 1585
     - 4.34
     - 10 of 10
     -
   * - standby
     - ff_low_supply
     -
     -
     -
     - 0.106
   * - standby
     - ff_high_passives
     -
     -
     -
     - 0.164

Every periphery row holds at every crossing, so none was added to the configuration. The column and standby benches hold no kit resistor or capacitor, so their passive crossings give the figures of the plain ff and ss corners. A crossing of the passives matters to the periphery only through the retention rails, which the retention part covers.

Retention
---------

The retention bench searches the trim code at 1.62 V and 125 C and then holds the kept code at the crossing's own supply and temperature. Both cold corners are also held at 125 C (``--at temp=125``), so that the code found hot is seen at both ends of the temperature range. Every run is on the nominal die without mismatch, so the rows judged over 20 dice (the hold SNM's mean minus 3 sigma, the current and the ratio) are not judged here. The figures are from the schematic core, with the kit cells on their extracted layout. They were made by the commands that ``make crossings-retention`` runs, each ``signoff sim benches/crossings.toml retention --corner CORNER --samples 0`` with the options shown, one run at a time on each of two cores.

.. list-table:: Retention bench at the crossings, nominal die
   :header-rows: 1

   * - Crossing
     - Command options
     - Kept code
     - VVDD, VVSS (V)
     - Cell (V)
     - Hold SNM (mV)
     - Retention current (uA)
     - Miss
   * - Slow and cold
     - ``--corner ss``
     - 1
     - 0.5790, 0.0641
     - 0.515
     - 199.8
     - 0.085
     - none
   * - Slow at 125 C
     - ``--corner ss --at temp=125``
     - 1
     - 0.5849, 0.0144
     - 0.571
     - 225.2
     - 0.145
     - none
   * - Slow transistors, low passives
     - ``--corner ss_low_passives``
     - 1
     - 0.5790, 0.0640
     - 0.515
     - 199.8
     - 0.117
     - none
   * - Slow nfets and fast pfets, cold
     - ``--corner sf``
     - 1
     - 0.6571, 0.2104
     - 0.447
     - 99.9
     - 0.099
     - none
   * - Slow nfets and fast pfets at 125 C
     - ``--corner sf --at temp=125``
     - 1
     - 0.6517, 0.0865
     - 0.565
     - 183.3
     - 0.170
     - none
   * - Fast and hot at the low supply
     - ``--corner ff_low_supply``
     - 1
     - 0.5538, 0.0850
     - 0.469
     - 152.9
     - 0.246
     - none
   * - Fast transistors, high passives
     - ``--corner ff_high_passives``
     - 1
     - 0.6339, 0.0833
     - 0.551
     - 199.5
     - 0.216
     - none

Every crossing keeps code 1 and holds all 512 bits of both patterns (row retention_nominal_tt, met at each). The cold holds were relaxed for 1,000 s at gmin 1e-20, and one decade lower they moved the rails by at most 0.39 mV (ss) and the hold SNM by less than 0.1 uV. The hot holds were Newton points at the gmin floor.

The cold sf crossing is the narrowest. Code 0 passed the search at 125 C with a 0.334 V cell, but at -40 C it loses cells, because VVSS rises from 0.087 V to 0.210 V as the gclamp loses current faster than the array. The guard step is what keeps the data, and the nominal die holds 99.9 mV there. At ss the rails move the other way in VVSS (0.014 V hot, 0.064 V cold), and code 0 still holds at -40 C, with 103.9 mV less hold SNM than code 1. The passives change only the ladder current: ss_low_passives gives the rails of ss within 0.1 mV, and ff_high_passives the rails of ff. At ff_high_passives the retention current is 0.216 uA, against 3 uA in the specification.

The wake bench reads every word back after RET falls from retention at the kept code, with ``signoff sim benches/crossings.toml wake --corner CORNER --samples 0``.

.. list-table:: Wake bench at the crossings, nominal die
   :header-rows: 1

   * - Crossing
     - Kept code
     - Wake time (ns)
     - Bits read correctly
     - Rails restored (ns)
     - Highest VVSS in the reads (V)
     - Miss
   * - Fast and hot at the low supply (``--corner ff_low_supply``)
     - 1
     - 21.44
     - 256
     - 2.77
     - 0.023
     - none
   * - Slow and cold (``--corner ss``)
     - 1
     - none
     - none
     - none
     - none
     - time-out

At ff_low_supply the macro wakes and reads every word. At ss this run gave no figure, so rows wake_time and wake_data_intact were not measured there; the wake bench has since relaxed the macro in capped steps and gives them at ss and sf (design notes, Cold wake from a relaxed macro). The search kept code 1 and the array deck held the rails at 0.5790 V and 0.0640 V after 203 s, but the whole macro's relaxation from the retention state (10,000 s in 1,000 steps) had not finished when signoff stopped the run at its limit of 30 minutes, and no transient ran. The wake bench was changed after this run (Design notes, Relaxations that ran past the time-out), and ss is also a corner of the sign-off, whose run gives the figure there.
