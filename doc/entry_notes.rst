Retention entry
===============

When RET rises, the next rising edge of CLK clocks it into sh_retctl, SLP rises and SLPB falls, and the header and footer turn off. From then on only the array's own leakage moves the rails. VVDD falls and VVSS rises, discharging the rail decoupling, until the followers catch them at their retention values. The cell leakage falls steeply as the cell voltage shrinks, so the last few hundred millivolts above the clamp take most of the time. VVDD first steps 30 to 35 mV above VDD as SLP couples through the header's gate. VVSS rises to 70 to 80 mV within a few microseconds at ff and is then pulled back to about 35 mV, because the falling VVDD draws displacement current through the decoupling. It returns to its clamp once VVDD stops. Every cell held its bit through every run, and the rails of every settled run ended on the DC retention point that the retention bench solves at the same code (within 0.1 mV). At ff, code 0 was intact both in DC and at the end of the transient. So no cell was lost in any run, and no flip time was measured. With CLK running for 8 us at ff, the rails stayed within 1 mV of a run whose CLK stops 100 cycles after RET. The long runs therefore stop the clock, which lets the time step grow to its maximum.

The search holds retention for ``dwell_cycles`` clock cycles at every code from 7 down, and each entry starts from VDD. At ff and tt the longest entry measured at 125 C is 550 us (tt, 1.8 V, code 1), and code 0 took about 1.45 times as long as code 1 at ff. The 16-bit counter's maximum of 65,535 cycles of 20 ns (1.31 ms) was chosen as twice those figures, but ss is far slower. At ss, 1.62 V, 125 C and code 0, VVDD comes within 10 mV of its DC retention value only 4.88 ms after RET rises, and at 1.31 ms it is still 189 mV above it. The cell then holds 0.586 V, more than code 1 holds once settled (0.571 V), so the search judges code 0 at about the cell voltage of code 1, and a die whose cells fail between the two keeps a code one step low. The dwell must therefore be at least 9.8 ms, twice the ss figure, which is 490,000 cycles of 20 ns and needs a 19-bit counter. The 16-bit counter was too short, and the counter is now 19 bits wide, up to 524,287 cycles (10.5 ms; see the design notes). At 27 C, VVDD had covered only a sixth of its way to the clamp after 2 ms, so a search that runs cold would need a dwell of tens of milliseconds.

Results
-------

Every figure comes from ``benches/entry.py`` on the schematic (leaf cells netlisted from xschem, estimated wire loads in sh_core), for the nominal die, with the checkerboard stored. The settling time runs from RET rising to the last time that the rail is more than 10 mV from its end value. A rail counts as settled only if its end slope, carried over the whole run, stays inside 10 mV. In every settled case, the time to come within 10 mV of the DC retention value was the same within 0.2 us.

.. list-table:: Entry transients, CLK stopped 100 cycles after RET except where noted
   :header-rows: 1

   * - Run (corner, supply, temperature, code)
     - Stop
     - VVDD settles
     - VVSS settles
     - End rails (V)
     - Cells intact at end
   * - ff, 1.98 V, 125 C, code 1
     - 500 us
     - 112.1 us
     - 113.4 us
     - 0.5059, 0.0656
     - 256
   * - ff, 1.98 V, 125 C, code 0
     - 500 us
     - 163.3 us
     - 155.8 us
     - 0.3513, 0.0588
     - 256
   * - ff, 1.98 V, 125 C, code 1, CLK running
     - 8 us
     - not settled
     - not settled
     - 1.291, 0.065
     - 256
   * - tt, 1.8 V, 125 C, code 1 (kept by the search)
     - 2000 us
     - 550.1 us
     - 473.5 us
     - 0.5157, 0.0329
     - 256
   * - tt, 1.62 V, 125 C, code 1
     - 3000 us
     - 390.7 us
     - 357.9 us
     - 0.4864, 0.0361
     - 256
   * - tt, 1.8 V, 27 C, code 1
     - 2000 us
     - not settled
     - not settled
     - 1.586, 0.101
     - 256
   * - ss, 1.62 V, 125 C, code 0 (recorded run)
     - 5000 us
     - not settled
     - 646.9 us
     - 0.4202, 0.0117
     - 256
   * - ss, 1.62 V, -40 C, code 1 (recorded run, gmin 1e-20)
     - 2000 us
     - no fall
     - not settled
     - 1.633, 0.0229
     - 256

At tt and 27 C, VVDD was still falling at 0.073 mV/us at the end, and VVSS was rising at 0.008 mV/us, against a DC retention point of 0.536 V and 0.052 V. One run at tt, 1.8 V, -40 C and code 1 (1 ms, gmin 1e-18) was rejected, because its operating point came out with VVDD at 1.747 V while the header was on. In that run VVDD then rose from 1.824 V to 1.893 V and VVSS from 0.019 V to 0.093 V, which no leakage path can do. The cell currents at -40 C lie far below ngspice's default current tolerance of 1 pA, which is the likely cause. The run gives no figure.

The two recorded runs come from ``make entry-recorded``, which runs ``python3 benches/entry.py --process ss --vdd 1.62 --temp 125 --code 0 --stop-us 5000 --tmax-ns 200 --clock-cycles 100 --jobs 1 --no-plot --out build/recorded/entry`` and a cold case at -40 C, code 1, gmin 1e-20 and a 500 ns maximum step. Both are on the schematic.

At ss, 125 C and code 0 the bench found no DC retention point of its own, because the control flop came out cleared even after the code's own state was seeded. The DC value is therefore taken from the retention bench at the same corner, supply and temperature (0.4112 V and 0.0116 V, the ss crossing held at 125 C). VVDD came within 50 mV of it at 3.01 ms, within 20 mV at 4.10 ms and within 10 mV at 4.88 ms, and it ended 9 mV above it, still falling at 0.010 mV/us. VVSS settled at 647 us, within 0.2 mV of its DC value.

At ss, -40 C and code 1 entry makes almost no progress in 2 ms. VVDD steps 11 mV above VDD as SLP couples through the header's gate and stays there, against a DC retention value of 0.579 V. VVSS dips to -0.6 mV and then rises at a steady 11 uV/us to 0.023 V, against 0.064 V. VVDD also rose by 2 mV over the run although no path can lift it above VDD, so the run resolves the cold currents no better than the rejected tt run, and only the absence of progress is taken from it. The search runs at 125 C, so the cold entry does not set the dwell. The bench's DC reference refuses a Newton point below 0 C (see the design notes). In the make target's cold run that reference was stopped after 55 minutes at gmin 1e-18, and the bench then ran the transient without it. A run of the same case with ``--no-reference`` gave the same figures.

.. figure:: plots/entry_ff_125c.png

   VVDD and VVSS after RET rises, ff, 1.98 V, 125 C, codes 1 and 0, schematic

Running the bench
-----------------

``python3 benches/entry.py`` runs the six ff and tt cases of the table in build/entry, two at a time, one thread each, and draws the plot. It first runs the trim search on the tt die at the search conditions to find the kept code. It prints ``CASE.name = value`` lines, for example ``ff_1p98v_125c_code1_clock100.entry_settle_vvdd_us``. If a rail has not settled, its settling time is not printed. A line that begins with ``#`` then says so, and ``entry_first_loss_us`` is printed only when a cell loses its bit. You can run one case with ``--process``, ``--vdd``, ``--temp``, ``--code`` (a number, or ``kept``) and ``--stop-us``. The stop time bounds each run, and ``--no-reference`` skips the DC retention point. Any ngspice error, a fallback to a transient operating point, a start that does not hold the pattern with the switches on, and a missing or garbled waveform file all make the script exit non-zero.
