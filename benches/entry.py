"""Retention entry transient."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import retention_lib as lib  # noqa: E402
from tools.intact import IntactError, failing_cells  # noqa: E402
from tools.run_search import SearchError  # noqa: E402

if not os.environ.get("PDK_ROOT"):
    raise SystemExit("entry: PDK_ROOT is not set, so the kit's models can't be found")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
KIT = PDK / "libs.tech" / "combined"
CELL_LIBRARY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LEAVES = ["sh_bitcell", "sh_header", "sh_footer", "sh_raildecap", "sh_vclamp", "sh_gclamp", "sh_replica",
          "sh_ladder", "sh_trimmux", "sh_retctl", "sh_wldrv", "sh_precharge"]
KIT_CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_4"]
OUTPUT = ROOT / "build" / "entry"
PLOT = ROOT / "doc" / "plots" / "entry_ff_125c.png"

# Passives of the project's corners (the kit's .lib sections pair every process with typical passives)
PASSIVES = {"tt": ("nom", "typical", "nom", "typical"), "ff": ("low", "low", "low", "low"),
            "ss": ("high", "high", "high", "high"), "sf": ("nom", "typical", "nom", "typical"),
            "fs": ("nom", "typical", "nom", "typical")}
RESISTOR_CORNER = {"nom": "typ", "low": "low", "high": "high"}

SOURCE_OHMS = 1000
EDGE_NS = 0.1
CLOCK_NS = 20.0
FIRST_EDGE_NS = 10.0
RET_AFTER_EDGE_NS = 1.0
RET_NS = FIRST_EDGE_NS + RET_AFTER_EDGE_NS
BAND_V = 0.010
SAMPLES = 2000

RAIL_VECTORS = ["v(vvdd)", "v(vvss)", "v(slp)", "v(slpb)", "v(ret)", "v(vgp)", "v(vgn)", "v(clk)"]

FALLBACK = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.I)


class EntryError(RuntimeError):
    """A run or a waveform that gave no usable answer."""


@dataclass
class Case:
    process: str
    vdd: float
    temp: float
    code: object
    stop_us: float
    tmax_ns: float = 20.0
    gmin: float = 1e-15
    clock_cycles: object = None
    reference: bool = True

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        clock = "" if self.clock_cycles is None else f"_clock{self.clock_cycles}"
        return f"{self.process}_{self.vdd:g}v_{temp}c_code{self.code}{clock}".replace(".", "p")


# The long runs stop CLK 100 cycles after RET, so that the step can grow to TMAX;
# the short ff run keeps CLK running to show that the rails do not depend on it.
# The longest runs come first, so that two at a time finish together
DEFAULT_CASES = [
    Case("tt", 1.8, 125, "kept", 2000, tmax_ns=200, clock_cycles=100),
    Case("tt", 1.62, 125, "kept", 3000, tmax_ns=200, clock_cycles=100),
    Case("ff", 1.98, 125, 1, 8, tmax_ns=20),
    Case("tt", 1.8, 27, "kept", 2000, tmax_ns=500, gmin=1e-17, clock_cycles=100),
    Case("ff", 1.98, 125, 1, 500, tmax_ns=100, clock_cycles=100),
    Case("ff", 1.98, 125, 0, 500, tmax_ns=100, clock_cycles=100),
]


def say(text):
    print(f"entry: {text}", file=sys.stderr, flush=True)


# waveform files and measurements

def read_table(path, columns, names=None):
    """Rows of a wrdata file with one time column and an optional line of names.

    Raises EntryError on anything else, so that a garbled file never measures.
    """
    path = Path(path)
    if not path.is_file():
        raise EntryError(f"{path} is missing")
    rows = []
    lines = path.read_text().splitlines()
    if names is not None:
        if not lines or lines[0].split() != ["time"] + list(names):
            raise EntryError(f"{path} does not begin with the expected vector names")
        lines = lines[1:]
    for number, line in enumerate(lines, 2 if names is not None else 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns + 1:
            raise EntryError(f"{path}:{number} has {len(words)} columns, not {columns + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise EntryError(f"{path}:{number} holds a word that is no number") from None
        if not all(math.isfinite(value) for value in values):
            raise EntryError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise EntryError(f"{path} holds {len(rows)} rows")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise EntryError(f"{path} has time running backwards")
    return rows


def end_slope(times, values, share=0.1):
    """Least-squares slope over the last share of the run, in volts per second."""
    start = times[-1] - share * (times[-1] - times[0])
    points = [(t, v) for t, v in zip(times, values) if t >= start]
    if len(points) < 2:
        raise EntryError("too few points at the end of the run for a slope")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread <= 0:
        raise EntryError("the end of the run spans no time")
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / spread


def end_value(times, values, window):
    """Mean over the last window seconds, which averages out the clock's ripple."""
    start = times[-1] - window
    points = [v for t, v in zip(times, values) if t >= start]
    if not points:
        raise EntryError("no points in the end window")
    return sum(points) / len(points)


def entry_time(times, values, start, target, band=BAND_V):
    """Time from start until values enter and stay within band of target, or None if never."""
    last_out = None
    for t, v in zip(times, values):
        if t >= start and abs(v - target) > band:
            last_out = t
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        return None
    return last_out - start


@dataclass
class Settling:
    final: float
    slope: float
    time: object
    settled: bool
    to_reference: object = None


def settling(times, values, start, reference=None, band=BAND_V, window=CLOCK_NS * 1e-9):
    """Settling of one rail after start.

    The rail counts as settled only if it has kept within band of its end value
    over the last quarter of the run and its end slope, carried over the whole
    run again, stays inside the band. A rail that is still drifting would
    otherwise pass against its own last sample.
    """
    if not times or times[-1] <= start:
        raise EntryError("the waveform ends before the start of entry")
    final = end_value(times, values, window)
    slope = end_slope(times, values)
    time = entry_time(times, values, start, final, band)
    span = times[-1] - start
    settled = time is not None and time <= 0.75 * span and abs(slope) * span <= band
    result = Settling(final, slope, time if settled else None, settled)
    if reference is not None and settled:
        result.to_reference = entry_time(times, values, start, reference, band)
    return result


def first_loss(rows, pattern, rows_count=16, columns=16):
    """Time of the first sample with a lost cell, and the cells lost at the last sample.

    rows hold time, VVDD, VVSS, then Q and QB of every cell in storage_nodes order.
    """
    names = [vector[len("v(xcore."):-1] for vector in lib.storage_nodes()]
    if any(len(row) != 3 + len(names) for row in rows):
        raise EntryError("storage rows do not match the node list")
    first = None
    lost = []
    for row in rows:
        nodes = dict(zip(names, row[3:]))
        try:
            lost = failing_cells(nodes, pattern, row[1], row[2], rows_count, columns)
        except IntactError as error:
            raise EntryError(f"cells at {row[0] * 1e6:.3f} us: {error}") from None
        if lost and first is None:
            first = row[0]
    return first, lost


# decks

def header_text(case):
    res, rescap_res, cap, rescap_cap = PASSIVES[case.process]
    lines = [
        f"* {case.process} models, {res} resistors, {cap} capacitors",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{case.process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{case.process}.spice",
        f".include {KIT}/corners/{case.process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {KIT}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
        f".temp {case.temp:g}",
        f".param vdd={case.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def leaf_text():
    """Leaf netlists with their top subcircuit opened, and the kit cells that sh_retctl uses."""
    parts = []
    for leaf in LEAVES:
        path = ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.is_file():
            raise EntryError(f"{path} is missing (make netlists)")
        body = []
        for line in path.read_text().splitlines():
            if line.lower().startswith("**.subckt") or line.lower().startswith("**.ends"):
                line = line[2:]
            if line.strip().lower() == ".end":
                continue
            body.append(line)
        text = "\n".join(body)
        if not re.search(rf"^\.subckt\s+{leaf}\b", text, re.M | re.I):
            raise EntryError(f"{path} holds no subcircuit {leaf}")
        parts.append(text)
    library = CELL_LIBRARY.read_text()
    for cell in KIT_CELLS:
        found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", library, re.M | re.S | re.I)
        if not found:
            raise EntryError(f"{CELL_LIBRARY} holds no {cell}")
        parts.append(found.group(0))
    return "\n\n".join(parts) + "\n"


def entry_deck(case, code, header, leaves):
    vdd = case.vdd
    taps = " ".join([f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)])
    bitlines = " ".join([f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)])
    wordlines = " ".join(f"wl{r}" for r in range(16))
    ret = RET_NS
    stop_ns = case.stop_us * 1e3
    step_ns = max(1.0, stop_ns / SAMPLES)
    rails = " ".join(RAIL_VECTORS)
    storage = " ".join(lib.storage_nodes())

    # A clock that stops low after some cycles past RET lets the step grow to TMAX.
    # The flop then holds its state statically, and only sh_retctl sees CLK here
    cycles = ""
    if case.clock_cycles is not None:
        cycles = f" {int(case.clock_cycles) + 2}"
    lines = [
        f"* retention entry, {case.process}, {vdd:g} V, {case.temp:g} C, code {code}",
        f".include {header}",
        f".include {leaves}",
        f".include {lib.CORE}",
        f".options klu gmin={case.gmin:g} itl1=400",
        "",
        "* supply",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* clock and retention request through the bench source resistance",
        f"vclk clk_in 0 pulse(0 {vdd:g} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{CLOCK_NS / 2 - EDGE_NS:g}n {CLOCK_NS:g}n{cycles})",
        f"rclk clk_in clk {SOURCE_OHMS}",
        f"vret ret_in 0 pwl(0 0 {ret:g}n 0 {ret + EDGE_NS:g}n {vdd:g})",
        f"rret ret_in ret {SOURCE_OHMS}",
    ]
    for bit in range(3):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"vtrim{bit} trim{bit}_in 0 {level:g}", f"rtrim{bit} trim{bit}_in trim{bit} {SOURCE_OHMS}"]
    lines += [
        "vidle idle_in 0 0",
        f"ridle idle_in idle {SOURCE_OHMS}",
        "",
        "* ladder, mux and retention control",
        f"xladder vdd 0 {taps} sh_ladder",
        f"xtrimmux trim0 trim1 trim2 {taps} vgp vgn vdd 0 sh_trimmux",
        "xretctl clk ret slp slpb vdd 0 sh_retctl",
        "",
        "* word lines held low, bitlines precharged",
    ]
    lines += [f"xwldrv{r} idle idle wl{r} vdd 0 sh_wldrv" for r in range(16)]
    lines += ["xrwldrv idle idle rwl vdd 0 sh_wldrv"]
    lines += [f"xprecharge{c} idle bl{c} blb{c} vdd sh_precharge" for c in range(16)]
    lines += ["xreplica rwl rbl idle sae vdd 0 sh_replica"]
    lines += [
        "",
        f"xcore {bitlines} {wordlines} rwl rbl slp slpb vgp vgn vvdd vvss vdd 0 sh_core",
        "",
        "* checkerboard in the active state",
    ]
    lines += lib.pattern_nodesets(0, vdd, 0.0)
    guess = lib.ladder_guess(leaves, vdd)
    lines += ["", "* ladder taps, starting guess only",
              ".nodeset " + " ".join(f"v({tap})={volts:.4g}" for tap, volts in guess.items())]
    lines += [
        "",
        ".control",
        f"save {rails} {storage}",
        f"tran {step_ns:g}n {stop_ns:g}n 0 {case.tmax_ns:g}n",
        f"wrdata rails.txt {rails}",
        f"linearize v(vvdd) v(vvss) {storage}",
        f"wrdata storage.txt v(vvdd) v(vvss) {storage}",
        "echo entry_run_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def prepare(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set wr_singlescale\nset wr_vecnames\n")
    header = folder / "header.spice"
    header.write_text(header_text(case))
    leaves = folder / "leaves.spice"
    leaves.write_text(leaf_text())
    return header, leaves


def die_for(case, folder, header, leaves):
    folder.mkdir(parents=True, exist_ok=True)
    return lib.Die(header=header, netlist=leaves, folder=folder, vdd=case.vdd, temp=case.temp,
                   res=RESISTOR_CORNER[PASSIVES[case.process][0]])


def kept_code(case, folder, header, leaves, log):
    """Code that the retention bench keeps for the nominal die of the process, at its search conditions."""
    die = die_for(case, folder, header, leaves)
    code, error, _, _ = lib.search_die(die, log=log)
    log(f"search on the {case.process} die at {lib.SEARCH_VDD:g} V, {lib.SEARCH_TEMP:g} C kept code {code}, "
        f"error flag {error}")
    if error:
        raise EntryError(f"the search raised its error flag at {case.process}")
    return code


def dc_rails(case, code, folder, header, leaves, log):
    """VVDD, VVSS and the intact state of the retention operating point at the code."""
    die = die_for(case, folder, header, leaves)
    session = lib.Session(die, 0, lib.GMIN_STEPS[0], log=log)
    try:
        point, session = lib.solve_intact(session, code, log)
    finally:
        session.close()
    return point


def simulate(case, code, folder, header, leaves, log):
    deck = folder / "entry.sp"
    deck.write_text(entry_deck(case, code, header, leaves))
    for stale in ("rails.txt", "storage.txt"):
        (folder / stale).unlink(missing_ok=True)
    log(f"{case.name}: transient to {case.stop_us:g} us in {folder}")
    with open(folder / "entry.log", "w") as output:
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT, text=True)
    text = (folder / "entry.log").read_text()
    if ran.returncode != 0:
        raise EntryError(f"{case.name}: ngspice exited with {ran.returncode}, see {folder / 'entry.log'}")
    if lib.FATAL.search(text):
        raise EntryError(f"{case.name}: ngspice reported an error, see {folder / 'entry.log'}")
    if FALLBACK.search(text):
        raise EntryError(f"{case.name}: the operating point fell back to a transient op")
    if "entry_run_done" not in text:
        raise EntryError(f"{case.name}: the run did not finish, see {folder / 'entry.log'}")
    return text


def check_start(case, rails, storage):
    """The operating point must hold the pattern with the switches on."""
    first = rails[0]
    vvdd, vvss, slp, slpb = first[1], first[2], first[3], first[4]
    if not (slp < 0.1 * case.vdd and slpb > 0.9 * case.vdd):
        raise EntryError(f"{case.name}: control not active at the start (SLP {slp:.3f} V, SLPB {slpb:.3f} V)")
    if abs(vvdd - case.vdd) > 0.01 or abs(vvss) > 0.01:
        raise EntryError(f"{case.name}: rails at {vvdd:.3f} V and {vvss:.3f} V at the start")
    _, lost = first_loss(storage[:1], 0)
    if lost:
        raise EntryError(f"{case.name}: {len(lost)} cells lost in the operating point")


def run_case(case, log=say):
    folder = OUTPUT / case.name
    header, leaves = prepare(case, folder)
    code = case.code
    if not isinstance(code, int):
        raise EntryError(f"{case.name}: code {code!r} is not resolved")

    # run the transient without a DC reference where retention_lib finds none
    point = None
    if case.reference:
        try:
            point = dc_rails(case, code, folder / "dc", header, leaves, log)
            log(f"{case.name}: DC retention at code {code}: VVDD {point.vvdd:.4f} V, VVSS {point.vvss:.4f} V, "
                f"{'intact' if point.intact else f'{len(point.failed)} cells lost'}")
        except lib.RetentionError as error:
            log(f"{case.name}: no DC retention point at code {code}: {error}")

    simulate(case, code, folder, header, leaves, log)
    rails = read_table(folder / "rails.txt", len(RAIL_VECTORS), RAIL_VECTORS)
    storage = read_table(folder / "storage.txt", 2 + len(lib.storage_nodes()),
                         ["v(vvdd)", "v(vvss)"] + lib.storage_nodes())
    check_start(case, rails, storage)
    if rails[-1][3] < 0.9 * case.vdd:
        raise EntryError(f"{case.name}: SLP at {rails[-1][3]:.3f} V at the end, not in retention")

    start = RET_NS * 1e-9
    times = [row[0] for row in rails]
    result = {"case": case, "code": code, "dc": point, "times": times,
              "vvdd": [row[1] for row in rails], "vvss": [row[2] for row in rails]}
    result["settle_vvdd"] = settling(times, result["vvdd"], start, point and point.vvdd)
    result["settle_vvss"] = settling(times, result["vvss"], start, point and point.vvss)
    loss, lost = first_loss(storage, 0)
    result["first_loss"] = None if loss is None else loss - start
    result["lost_end"] = len(lost)
    result["stop_us"] = case.stop_us
    return result


# report

def figures(result):
    name = result["case"].name
    lines = [f"# {name}: {result['case'].process}, {result['case'].vdd:g} V, {result['case'].temp:g} C, "
             f"code {result['code']}, schematic, run to {result['stop_us']:g} us, "
             f"{clock_words(result['case'])}"]
    point = result["dc"]
    if point is None:
        lines.append(f"# {name}: no DC retention point, so no settling to it")
    else:
        lines.append(f"{name}.dc_vvdd_v = {point.vvdd:.5g}")
        lines.append(f"{name}.dc_vvss_v = {point.vvss:.5g}")
        lines.append(f"{name}.dc_cells_intact = {256 - len(point.failed)}")
    for rail in ("vvdd", "vvss"):
        found = result[f"settle_{rail}"]
        lines.append(f"{name}.entry_end_{rail}_v = {found.final:.5g}")
        lines.append(f"{name}.entry_slope_{rail}_mv_per_us = {found.slope * 1e-3:.4g}")
        lines.append(f"{name}.entry_{rail}_settled = {int(found.settled)}")
        if found.settled:
            lines.append(f"{name}.entry_settle_{rail}_us = {found.time * 1e6:.4g}")
            if found.to_reference is not None:
                lines.append(f"{name}.entry_settle_{rail}_dc_us = {found.to_reference * 1e6:.4g}")
            elif point is not None:
                lines.append(f"# {name}: {rail.upper()} ends {abs(found.final - getattr(point, rail)) * 1e3:.1f} mV "
                             f"from its DC value")
        else:
            lines.append(f"# {name}: {rail.upper()} not settled within {result['stop_us']:g} us")
    if result["first_loss"] is None:
        lines.append(f"# {name}: no cell lost its bit within {result['stop_us']:g} us")
    else:
        lines.append(f"{name}.entry_first_loss_us = {result['first_loss'] * 1e6:.4g}")
    lines.append(f"{name}.cells_intact_end = {256 - result['lost_end']}")
    return lines


def clock_words(case):
    if case.clock_cycles is None:
        return "CLK running throughout"
    return f"CLK stopped low {case.clock_cycles} cycles after RET"


def plot(curves, path=PLOT):
    """VVDD and VVSS against time after RET, one line style per (label, times, vvdd, vvss)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=110)
    for (label, times, vvdd, vvss), style in zip(curves, ("-", "--", ":")):
        axes.plot(times, vvdd, style, color="tab:red", label=f"VVDD, {label}")
        axes.plot(times, vvss, style, color="tab:blue", label=f"VVSS, {label}")
    axes.set_xlabel("time after RET rises (us)")
    axes.set_ylabel("V")
    axes.set_title("Entry, ff, 1.98 V, 125 C, schematic", fontsize=9)
    axes.set_xlim(left=-0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    say(f"plot written to {path}")


def ff_curves(results=None):
    """Curves of the ff, 125 C runs, from results or from their waveform files in build/entry."""
    start = RET_NS * 1e-9
    curves = []
    if results is not None:
        for result in sorted(results, key=lambda r: -r["code"]):
            if result["case"].process == "ff" and result["case"].temp == 125:
                times = [(t - start) * 1e6 for t in result["times"]]
                curves.append((f"code {result['code']}", times, result["vvdd"], result["vvss"]))
        return curves
    for code in (1, 0):
        # take the longest run of the code
        runs = []
        for folder in OUTPUT.glob(f"ff_1p98v_125c_code{code}*"):
            if (folder / "rails.txt").is_file():
                rows = read_table(folder / "rails.txt", len(RAIL_VECTORS), RAIL_VECTORS)
                runs.append((rows[-1][0], rows))
        if not runs:
            continue
        rows = max(runs, key=lambda run: run[0])[1]
        curves.append((f"code {code}", [(row[0] - start) * 1e6 for row in rows],
                       [row[1] for row in rows], [row[2] for row in rows]))
    return curves


def parse_arguments():
    parser = argparse.ArgumentParser(description="Retention entry transient of the whole core.")
    parser.add_argument("--process", help="one case: tt, ss, ff, sf or fs")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--code", help="trim code, or 'kept' for the tt bench's search")
    parser.add_argument("--stop-us", type=float, help="transient stop time")
    parser.add_argument("--tmax-ns", type=float, default=20.0)
    parser.add_argument("--gmin", type=float, default=1e-15)
    parser.add_argument("--clock-cycles", type=int, help="clock cycles after RET before CLK stops low")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the runs")
    parser.add_argument("--no-reference", action="store_true", help="skip the DC retention point")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--plot-only", action="store_true", help="plot the ff runs already in build/entry")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    global OUTPUT
    OUTPUT = arguments.out.resolve()
    if arguments.plot_only:
        curves = ff_curves()
        if not curves:
            raise EntryError(f"no ff, 125 C run in {OUTPUT}")
        plot(curves)
        return 0
    if arguments.process:
        missing = [key for key in ("vdd", "temp", "code", "stop_us") if getattr(arguments, key) is None]
        if missing:
            raise EntryError(f"one case needs --{', --'.join(m.replace('_', '-') for m in missing)}")
        code = arguments.code if arguments.code == "kept" else int(arguments.code)
        cases = [Case(arguments.process, arguments.vdd, arguments.temp, code, arguments.stop_us,
                      arguments.tmax_ns, arguments.gmin, arguments.clock_cycles, not arguments.no_reference)]
    else:
        cases = DEFAULT_CASES

    # resolve the kept code once per process
    kept = {}
    for case in cases:
        if case.code == "kept":
            if case.process not in kept:
                folder = OUTPUT / f"search_{case.process}"
                header, leaves = prepare(case, folder)
                kept[case.process] = kept_code(case, folder, header, leaves, say)
                print(f"search_{case.process}.trim_code = {kept[case.process]}", flush=True)
            case.code = kept[case.process]

    # run at most two simulations at once
    jobs = max(1, min(2, arguments.jobs))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, case) for case in cases]
        results, failures = [], []
        for case, future in zip(cases, futures):
            try:
                results.append(future.result())
            except (EntryError, lib.RetentionError, SearchError, IntactError) as error:
                failures.append(f"{case.name}: {error}")
                say(f"failed: {case.name}: {error}")

    for result in results:
        print("\n".join(figures(result)), flush=True)
    curves = ff_curves(results)
    if curves and not arguments.no_plot:
        plot(curves)
    if failures:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EntryError, lib.RetentionError, SearchError) as failure:
        say(f"failed: {failure}")
        sys.exit(1)
