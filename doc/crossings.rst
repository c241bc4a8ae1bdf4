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

The retention part runs the retention bench at the four crossings on the nominal die, and holds the code found at 1.62 V and 125 C at both -40 C and 125 C at ss and sf (``--at temp=125`` on a cold corner). It also runs the wake bench at ss and ff_low_supply. This part waits for the retention bench that is being reworked, and it has not been run yet.
