# scarlet-hold

scarlet-hold is a 256-bit single-port SRAM macro (16 words of 16 bits) on SKY130 for an always-on domain. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. In retention both cell rails are gated: a pfet_01v8 header and an nfet_01v8 footer switch off, and two source followers clamp a virtual supply (VVDD) and a virtual ground (VVSS) around the array. A 3-bit trim code sets the voltage across the cells, and a retention-trim search in SystemVerilog finds the lowest code that keeps the data on each die. The main figure is data kept intact at 125 C while the array's standby current falls at least threefold.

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
                       | sh_raildecap VVDD to VVSS           |
                       | sh_footer  VVSS -> VSS   sh_gclamp  |
                       +------------------+------------------+
                                          | 16 BL/BLB pairs
                 sh_precharge, sh_wdrv, sh_sense (one each per bit) -> DOUT[15:0]
```

A row is one word, so there is no column multiplexer. Word 15 and bit 15 are the critical row and column.

## Results

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Checkerboard and inverse, whole array, tt, 50 MHz | 512 bits | 512 bits | `signoff sim signoff/scarlet_hold.toml array --corner tt` | schematic |
| Address and complement in every word, whole array, tt | 256 bits | 256 bits | same run | schematic |
| Active power, tt, 1.8 V, 27 C, alternating write and read | at most 400 uW | 220.8 uW | same run | schematic |
| Checkerboard and inverse, critical row and column | 62 bits at every corner | 62 bits at tt, ss, ff, sf, fs, each also at -40 and 125 C | `signoff sim ... rowcol --corner CORNER` | schematic |
| Read access, ss, 1.62 V, -40 C and 125 C | at most 8 ns | 2.96 ns and 2.81 ns | `signoff sim ... rowcol --corner ss` | schematic |
| Retention current, ff, 1.98 V, 125 C, nominal die | at most 3 uA | 1.22 uA | `signoff sim ... retention --corner ff --samples 0` | schematic |
| Ungated array current over retention current, ff | at least 3 | 4.12 | same run | schematic |
| Hold SNM at the kept code, nominal die | at least 50 mV (mean - 3 sigma) | tt 191.6, ss 182.1, ff 149.8, sf 51.4, fs 209.8 mV | `signoff sim ... retention --corner CORNER --samples 0` | schematic |
| Kept trim code, searched at 1.62 V and 125 C | | tt 1, ss 1, ff 1, sf 1, fs 3 | same runs | schematic |
| Wake, RET falling to the first correct read | at most 40 ns | tt 20.8, ss 22.0, ff 20.3, sf 21.5, fs 20.7 ns | `signoff sim ... wake --corner CORNER` | schematic |
| Cells intact after wake | 256 bits | 256 at every corner | same runs | schematic |
| Read SNM, ss, 125 C, 20 mismatch samples (stretch) | at least 120 mV (mean - 3 sigma) | 296 mV | `signoff sim ... read_mc --corner ss --at temp=125 --samples 20` | schematic |

The mismatch figures over 20 dice per corner come from the whole sign-off run (`signoff run signoff/scarlet_hold.toml`), whose table is written to build/signoff/scarlet_hold/spec/table.md. The retention figures at 125 C include no temperature coefficient for the res_xhigh_po ladder, which ngspice drops. With the kit's coefficients the ladder draws 0.21 uA at ff, 125 C instead of the printed 0.17 uA, and the retention bench prints both.

Every figure above comes from the schematic (leaf cells netlisted from xschem with junction areas, estimated wire loads in the SPICE levels). No layout exists yet, so no figure comes from an extracted layout, and the Python model is not built yet. signoff/pending lists every row that is not met and every part not built, with its reason.

## Getting started

You need ngspice, xschem, Icarus Verilog, Python 3 with pip, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Two commands do the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, netlists every leaf, types out the array, and runs the main job: the whole-array bench at the typical corner |
| `make test` | Installs the Python packages, builds every netlist, runs the trim search bench in Icarus and the pytest tests |

`make test` is the test command that CI runs. CI then runs `signoff run signoff/scarlet_hold.toml` and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Other targets: `make sweep` runs the bit cell sizing sweeps, `make signoff` runs the whole sign-off, and `signoff sim signoff/scarlet_hold.toml BENCH --corner CORNER` runs one bench at one corner.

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

You must run the search at the lowest supply and the highest temperature at which retention will be held (the benches search at 1.62 V and 125 C). The ladder taps are fractions of VDD, so a code found at a higher supply gives less cell voltage at a lower one, and a code found cold has not seen the rails pulled in by the hot array's leakage. The dwell must be longer than the rails' settling plus a failing cell's flip time at the search temperature, because only leakage moves the rails in entry. A search that wakes too early passes codes that lose data in a long sleep. Entry transients on the schematic (`make entry`) settled in 112 us at ff, 1.98 V, code 1 and in 550 us at tt, 1.8 V, code 1, both at 125 C, so set `dwell_cycles` to its maximum of 65,535 (1.31 ms at 50 MHz). At 27 C the rails had not settled after 2 ms, so a search run cold would need a dwell of tens of milliseconds.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one .sch and .sym each |
| spice/ | sh_rowdec, and sh_core and sh_macro typed out by spice/gen_netlists.py |
| benches/ | ngspice decks and the command benches' scripts |
| rtl/, tb/ | trim_search.sv and its Icarus benches |
| tools/ | The SNM tool, the intact rule and the search runner |
| signoff/ | The sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review, design notes, sweep table and plots |
| tests/ | pytest tests, cases/, fixtures/, faults/ |
