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

Benches
-------

Array bench limited to 20 ps steps
   The first array deck gave .tran a 20 ps step and no maximum, and ngspice then never stepped further than 20 ps. The whole macro took 186 s of analysis for 35 ns, so the 1.9 us run would have needed more than 2.5 hours. The benches now give a 2 ns maximum step and KLU, which cut the same 35 ns to 30 s at the same number of Newton iterations per point.
