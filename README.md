# scarlet-hold

scarlet-hold is a 256-bit single-port SRAM macro (16 words of 16 bits) on SKY130 for an always-on domain. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. In retention both cell rails are gated: a pfet_01v8 header and an nfet_01v8 footer switch off, and two source followers clamp a virtual supply (VVDD) and a virtual ground (VVSS) around the array. A 3-bit trim code sets the voltage across the cells, and a retention-trim search in SystemVerilog finds the lowest code that keeps the data on each die. The main figure is data kept intact at 125 C while the array's standby current falls at least threefold at fast, 1.98 V, 125 C. The ladder draws its current in every mode, so where the array leaks little (slow transistors at 125 C, or room temperature) retention draws more current than the ungated array.

## Block diagram

```
 CLK EN WE ADDR[3:0] DIN[15:0]          RET TRIM[2:0]
   |                                      |      |
 sh_ctrl (input flops, WL pulse,      sh_retctl   sh_trimmux <- sh_ladder
   precharge, SAE from replica)          | SLP/SLPB    | VGP VGN
   |            |                        v             v
 sh_rowdec -> 16 WL -> +----------- sh_core -----------------+
   (4:16, wldrv)       | sh_header  VDD -> VVDD   sh_vclamp  |
                       | 16 x 16 sh_bitcell + replica column |
                       | sh_raildecap VVDD-VSS, VVSS-VDD     |
                       | sh_footer  VVSS -> VSS   sh_gclamp  |
                       +------------------+------------------+
                                          | 16 BL/BLB pairs
                 sh_precharge, sh_wdrv, sh_sense (one each per bit) -> DOUT[15:0]
```

A row is one word, so there is no column multiplexer. Word 15 and bit 15 are the critical row and column.

## Results

The table gives each figure with the run that made it and its source. "Extracted" means the drawn sh_core from its layout, with the other blocks on their schematics and the kit cells on their extracted layout. "Schematic" means the leaf cells netlisted from xschem with junction areas. Single runs are on the nominal die. The figures over 20 mismatch dice per corner come from the whole sign-off run (`signoff run signoff/scarlet_hold.toml`), whose table is written to build/signoff/scarlet_hold/spec/table.md; they are not repeated here. The Python model is not built yet, so no figure comes from it.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Checkerboard and inverse, whole array, tt, 50 MHz | 512 bits | in the sign-off table | `signoff run signoff/scarlet_hold.toml` (bench array at tt) | extracted |
| Address and complement in every word, whole array, tt | 256 bits | in the sign-off table | same run | extracted |
| Active power, tt, 1.8 V, 27 C, alternating write and read | at most 400 uW | in the sign-off table | same run | extracted |
| Checkerboard and inverse, critical row and column, every corner | 62 bits | in the sign-off table | same run (bench rowcol) | extracted |
| Read access, ss, 1.62 V, -40 C and 125 C | at most 8 ns | in the sign-off table | same run (bench rowcol) | extracted |
| Retention current of array, clamps and ladder, ff, 1.98 V, 125 C | at most 3 uA (stretch 1 uA) | 0.264 uA | `signoff sim signoff/scarlet_hold.toml retention --corner ff --samples 0` | schematic |
| Ungated array current over retention current, ff | at least 3 | 16.1 | same run | schematic |
| Whole macro's VDD current in retention, ff, nominal die (project row, ladder as simulated) | at most 1 uA | 0.387 uA | same run | schematic |
| Hold SNM at the kept code | at least 50 mV (mean - 3 sigma) | tt 229.1, ss 199.9, ff 199.5, sf 99.9, fs 165.0 mV on the nominal die; over 20 dice met at every corner in the sign-off run on commit e36dd2d: mean - 3 sigma tt 190.2, ss 153.2, ff 117.1, sf 103.8, fs 190.2 mV, lowest die tt 198.4, ss 162.6, ff 167.6, sf 99.6, fs 202.4 mV | `signoff sim signoff/scarlet_hold.toml retention --corner CORNER --samples 0`, sf from `signoff sim benches/crossings.toml retention --corner sf --samples 0` | schematic |
| Kept trim code, searched at 1.62 V and 125 C | | tt 1, ss 1, ff 1, sf 1, fs 2 | same runs | schematic |
| Wake, RET falling to the first correct read | at most 40 ns | tt 21.39, ff 20.77, fs 21.12, ss 23.08, sf 22.26 ns | `signoff sim signoff/scarlet_hold.toml wake --corner CORNER` | schematic |
| Bits read correctly after wake | 256 bits | 256 at every corner | same runs | schematic |
| Cell voltage within 5% of VDD after SLP falls (project row) | at most 10 ns | tt 2.95, ss 3.93, ff 2.72, sf 4.07, fs 2.86 ns | `signoff run signoff/scarlet_hold_core.toml` | extracted |
| Area of the drawn core (project row) | at most 5,000 um2 | 4,980 um2 | same run | layout |
| Read SNM, ss, 125 C, 20 mismatch samples (stretch) | at least 120 mV (mean - 3 sigma) | 296 mV | `signoff sim signoff/scarlet_hold.toml read_mc --corner ss --at temp=125 --samples 20` | schematic |

The specification's retention current row counts the array with its clamps and ladder: the current out of the VSS of sh_core, sh_ladder and sh_trimmux, with the ladder's share corrected by the kit's tc1 and tc2 of res_xhigh_po, which ngspice drops. The whole macro's figure is the current into its VDD pin with RET high, CLK stopped low and every input low, and so includes the control, the row decoder, the replica column, the write drivers and the sense amplifiers. Its ladder share is as simulated, without the temperature coefficients (0.167 uA against 0.209 uA corrected at ff).

The retention, wake and read SNM benches type out the schematic core. The array and rowcol benches instantiate the drawn core, so their figures come from its extracted netlist with word 15 and bit 15 checked and the other cells as extracted loads. signoff/pending lists every row that is not met and every part not built, with its reason.

## Getting started

You need ngspice, xschem, Icarus Verilog, Python 3 with pip, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Two commands do the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, netlists every leaf, types out the array, and runs the main job: the whole-array bench at the typical corner |
| `make test` | Installs the Python packages, builds every netlist, runs the trim search bench in Icarus and the pytest tests |

`make test` is the test command that CI runs. CI then runs `signoff run` on each configuration in signoff/ (the macro, scarlet_hold.toml, and the drawn core, scarlet_hold_core.toml) and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

The whole CI (`.ci/run` on a clean clone of commit 52798d6, 8 cores) took 29 min 56 s and 199 CPU-minutes. On fewer cores it takes at least its CPU-minutes divided by the cores. The item ci_time in signoff/pending gives where the time goes and an earlier machine's run.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws sh_core in Magic from layout/sh_core.tcl into build/layout/sh_core.gds |
| `make layout-plot` | Writes the picture of the drawn core, doc/plots/sh_core.png |
| `make sweep` | Runs the bit cell sizing sweeps |
| `make entry`, `make entry-recorded` | Entry transients into retention, outside CI |
| `make rail-droop` | Rail droop of the drawn core at each corner, outside CI |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make recorded` | The recorded retention runs: search at 1.98 V held at 1.62 V, gmin one decade lower, entry at ss |
| `make signoff` | The whole sign-off of the macro |

`signoff sim signoff/scarlet_hold.toml BENCH --corner CORNER` runs one bench at one corner, and `signoff run signoff/scarlet_hold_core.toml` runs the drawn core's DRC, LVS, extraction and core_wake bench.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock, 50 MHz. Inputs are sampled on the rising edge |
| EN | in | Access enable, active high. Ignored in retention |
| WE | in | Write when high, read when low |
| ADDR[3:0] | in | Word address |
| DIN[15:0] | in | Write data |
| DOUT[15:0] | out | Read data, held until the next read |
| RET | in | Retention request, active high, changed only right after a rising edge |
| TRIM[2:0] | in | Retention code, 0 gives the lowest cell voltage |
| VDD, VSS | supply | 1.62 to 1.98 V. Cell n-wells stay on VDD and the substrate on VSS |

## Modes

| Mode | RET | Rails | Periphery |
|---|---|---|---|
| Active | 0 | Header and footer on, VVDD = VDD, VVSS = 0 | Precharge in the low phase of CLK, access in the high phase |
| Entry | 1 | Header and footer off, the rails move by the array's own leakage until the followers catch them | EN is ignored, WLs stay low, bitlines stay precharged |
| Retention | 1 | VVDD = VGP - Vgs(nvt), VVSS = VGN + Vsg(lvt) | As in entry |
| Wake | 1 to 0 | Header and footer turn on from RET falling | The first rising edge after RET falls may carry an access |

A rise of RET takes effect at the next rising edge of CLK, so an access in flight completes. A fall turns the header and footer on at once.

## Using the trim search

The search (rtl/trim_search.sv) writes a checkerboard, enters retention at TRIM = 7, 6 and down, holds retention for `dwell_cycles` clock cycles, wakes, reads every word back, and repeats with the inverse pattern. It keeps the lowest code at which both patterns read back, plus one guard step. If the guard step would pass 7, or code 7 fails, it keeps 7 and raises `error`.

You must run the search at the lowest supply and the highest temperature at which retention will be held (the benches search at 1.62 V and 125 C). The ladder taps are fractions of VDD, so a code found at a higher supply gives less cell voltage at a lower one, and a code found cold has not seen the rails pulled in by the hot array's leakage. The dwell must be longer than the rails' settling plus a failing cell's flip time at the search temperature, because only leakage moves the rails in entry. A search that wakes too early passes codes that lose data in a long sleep. Entry transients on the schematic (`make entry`) settled in 112 us at ff, 1.98 V, code 1 and in 550 us at tt, 1.8 V, code 1, both at 125 C, but at ss, 1.62 V, 125 C, code 0 VVDD came within 10 mV of its retention value only after 4.88 ms (`make entry-recorded`). The dwell counter is therefore 19 bits wide: its largest dwell, 524,287 cycles (10.5 ms at 50 MHz), is about twice that figure. Set `dwell_cycles` to at least 490,000 cycles at 50 MHz (9.8 ms); a 16-bit counter's 1.31 ms would let a slow die keep a code one step low. At 27 C the rails had not settled after 2 ms, so a search run cold would need a dwell of tens of milliseconds.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one .sch and .sym each |
| layout/ | sh_core.tcl, the Magic script that draws the core |
| spice/ | sh_rowdec, and sh_core and sh_macro typed out by spice/gen_netlists.py |
| benches/ | ngspice decks and the command benches' scripts |
| rtl/, tb/ | trim_search.sv and its Icarus benches |
| tools/ | The SNM tool, the intact rule and the search runner |
| signoff/ | The sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review, design notes, retention, wake, entry, layout, crossings and periphery documents, sweep table and plots |
| tests/ | pytest tests, cases/, fixtures/, faults/ |
