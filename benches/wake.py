"""Wake bench: search on the nominal die, then wake from retention and read every word."""

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import retention_lib as lib  # noqa: E402
from tools.intact import IntactError, failing_cells, pattern_bit  # noqa: E402
from tools.run_search import SearchError  # noqa: E402

MACRO = ROOT / "spice" / "sh_macro.spice"
BITS = WORDS = 16
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
SOURCE_OHMS = 100

# RET falls 1 ns after the second rising edge; the next edge reads word 15, the critical
# row, and the following edges read words 0 to 14
RET_FALL_NS = FIRST_EDGE_NS + PERIOD_NS + 1.0
READ_EDGE_NS = FIRST_EDGE_NS + 2 * PERIOD_NS
READ_ORDER = [WORDS - 1] + list(range(WORDS - 1))
STOP_NS = READ_EDGE_NS + (len(READ_ORDER) + 1) * PERIOD_NS + 10.0
START_CHECK_NS = 1.0
CHECK_NS = STOP_NS - 1.0

# Rails must be back within this share of VDD before the cells are judged against VDD and VSS
RAIL_BAND = 0.05

# DOUT is sampled just before the next edge, the capture flop's Q 5 ns after it
DOUT_SAMPLE_NS = PERIOD_NS - 1.0
CAPTURE_SAMPLE_NS = PERIOD_NS + 5.0


class WakeError(RuntimeError):
    """A wake run that gave no usable answer."""


START = time.monotonic()


def say(text):
    print(f"wake: [{time.monotonic() - START:6.1f} s] {text}", file=sys.stderr, flush=True)


def word(address, pattern):
    return sum(pattern_bit(address, bit, pattern) << bit for bit in range(BITS))


def source(name, points):
    """A PWL input through the bench source impedance, points as (ns, share of vdd)."""
    text = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in points)
    return [f"v{name}_source {name}_source 0 pwl({text})", f"r{name}_source {name}_source {name} {SOURCE_OHMS}"]


def step(level_before, level_after, at_ns):
    return [(0.0, level_before), (at_ns, level_before), (at_ns + EDGE_NS, level_after)]


def clock():
    points = [(0.0, 0)]
    edge = FIRST_EDGE_NS
    while edge < STOP_NS + PERIOD_NS:
        rise = edge - EDGE_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (rise + PERIOD_NS / 2, 1), (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
        edge += PERIOD_NS
    return points


def address_points(bit):
    """Address bit for each read, changed 1 ns after the edge that took the previous address."""
    points = [(0.0, READ_ORDER[0] >> bit & 1)]
    for index, address in enumerate(READ_ORDER[1:]):
        at = READ_EDGE_NS + index * PERIOD_NS + 1.0
        points += [(at, points[-1][1]), (at + EDGE_NS, address >> bit & 1)]
    return points


def read_edge(index):
    return READ_EDGE_NS + index * PERIOD_NS


def deck(die, code, rails, gmin, pattern=0):
    """The whole macro held in retention at its DC state, then RET falls and every word is read."""
    vvdd, vvss = rails
    lines = [
        f"* wake from retention, code {code}",
        f".include {die.header}",
        f".include {die.netlist}",
        f".include {MACRO}",
        f".option gmin={gmin:g} klu itl1=400",
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "",
        "* inputs",
    ]
    lines += source("clk", clock())
    lines += source("ret", step(1, 0, RET_FALL_NS))
    lines += source("en", step(0, 1, RET_FALL_NS))
    lines += source("we", [(0.0, 0)])
    for bit in range(4):
        lines += source(f"addr{bit}", address_points(bit))
    for bit in range(BITS):
        lines += source(f"din{bit}", [(0.0, 0)])
    for bit in range(3):
        lines += source(f"trim{bit}", [(0.0, code >> bit & 1)])

    # macro and the capture flops that load DOUT
    pins = " ".join(["clk", "en", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)]
                    + [f"dout{bit}" for bit in range(BITS)] + ["ret", "trim0", "trim1", "trim2", "vdd", "0"])
    lines += ["", f"xmacro {pins} sh_macro", "vcapture vddc 0 {vdd}"]
    lines += [f"xcapture{bit} clk dout{bit} 0 0 vddc vddc capture{bit} sky130_fd_sc_hd__dfxtp_1" for bit in range(BITS)]

    # retention state: the pattern at its rails, the control flop set, DOUT opposite to the first read
    lines += ["", "* retention state"]
    lines += [".nodeset " + line[len(".nodeset "):].replace("v(", "v(xmacro.")
              for line in lib.pattern_nodesets(pattern, vvdd, vvss)]
    guess = lib.ladder_guess(die.netlist, die.vdd)
    lines.append(".nodeset " + " ".join(f"v(xmacro.{tap})={volts:.4g}" for tap, volts in guess.items()))
    lines.append(f".nodeset v(xmacro.vgp)={guess[f'p{code}']:.4g} v(xmacro.vgn)={guess[f'n{code}']:.4g}")
    high = f"{die.vdd:g}"
    lines.append(".nodeset " + " ".join(f"v(xmacro.{lib.FLOP}.{node})={high if level else '0'}"
                                        for node, level in lib.FLOP_STATE.items()))
    lines.append(f".nodeset v(xmacro.xretctl.slpq)={high} v(xmacro.slp)={high} v(xmacro.slpb)=0")
    lines.append(".nodeset " + " ".join(f"v(xmacro.xctrl.{flop}.a_891_413)=0" for flop in lib.INPUT_FLOPS))

    # Start each DOUT latch (cross-coupled NORs M and N, DOUT = not M) and capture flop opposite to the first read
    first = word(READ_ORDER[0], pattern)
    for bit in range(BITS):
        m = die.vdd if first >> bit & 1 else 0
        lines.append(f".nodeset v(xmacro.xsense{bit}.m)={m:g} v(xmacro.xsense{bit}.n)={die.vdd - m:g} "
                     f"v(dout{bit})={die.vdd - m:g} v(xcapture{bit}.a_891_413)={die.vdd - m:g}")

    # measures
    lines += ["", ".control", f"tran 0.05n {STOP_NS:g}n 0 0.5n"]
    lines.append(f"meas tran t_ret_fall when v(ret)={die.vdd / 2:g} fall=1")
    lines.append(f"meas tran slp_start find v(xmacro.slp) at={START_CHECK_NS:g}n")
    for bit in range(BITS):
        edge = "rise" if first >> bit & 1 else "fall"
        lines.append(f"meas tran t_dout{bit} when v(dout{bit})={die.vdd / 2:g} {edge}=1 from={READ_EDGE_NS:g}n")
    for index in range(len(READ_ORDER)):
        for bit in range(BITS):
            lines.append(f"meas tran dout_{index}_{bit} find v(dout{bit}) at={read_edge(index) + DOUT_SAMPLE_NS:g}n")
            lines.append(f"meas tran capture_{index}_{bit} find v(capture{bit}) "
                         f"at={read_edge(index) + CAPTURE_SAMPLE_NS:g}n")
    for when, tag in ((START_CHECK_NS, "start"), (CHECK_NS, "end")):
        for row in range(WORDS):
            for bit in range(BITS):
                for kind in ("q", "qb"):
                    node = f"xmacro.xcore.{kind}_{row}_{bit}"
                    lines.append(f"meas tran {tag}_{kind}_{row}_{bit} find v({node}) at={when:g}n")
        lines.append(f"meas tran {tag}_vvdd find v(xmacro.vvdd) at={when:g}n")
        lines.append(f"meas tran {tag}_vvss find v(xmacro.vvss) at={when:g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def parse(text):
    return {name.lower(): float(value) for name, value in PRINTED.findall(text)}


def run(die, code, rails, gmin):
    """Run the wake transient at one gmin; a failed operating point fails the run."""
    path = die.folder / "wake.sp"
    path.write_text(deck(die, code, rails, gmin))
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=die.folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=lib.spice_environment(die))
    text = log.read_text()
    if lib.SINGULAR.search(text) or lib.FALLBACK.search(text):
        raise WakeError(f"the retention operating point was singular or fell back to a transient op, see {log}")
    if lib.FATAL.search(text) or done.returncode != 0:
        raise WakeError(f"ngspice failed on {path.name}, see {log}")
    return parse(text)


def storage(values, tag):
    return {f"{kind}_{row}_{bit}": values[f"{tag}_{kind}_{row}_{bit}"]
            for row in range(WORDS) for bit in range(BITS) for kind in ("q", "qb")}


def cells_after_wake(nodes, vdd, vvdd, vvss, pattern=0):
    """Cells holding their bit against VDD and VSS, or none while a rail is not back within 5% of VDD."""
    if vvdd < (1 - RAIL_BAND) * vdd or vvss > RAIL_BAND * vdd:
        return 0
    return WORDS * BITS - len(failing_cells(nodes, pattern, vdd, 0.0, WORDS, BITS))


def bits_read(values, vdd, pattern=0, prefix="dout"):
    """Bits of every read that sit at their level, 0 below 10% and 1 above 90% of VDD."""
    correct = 0
    for index, address in enumerate(READ_ORDER):
        expected = word(address, pattern)
        for bit in range(BITS):
            level = values[f"{prefix}_{index}_{bit}"]
            correct += level > 0.9 * vdd if expected >> bit & 1 else level < 0.1 * vdd
    return correct


def main():
    die = lib.Die.from_environment()
    say(f"{die.corner or 'corner'}: VDD {die.vdd} V, {die.temp} C, seed '{die.seed}', folder {die.folder}")
    if die.seed:
        raise WakeError("the wake bench runs the nominal die only")

    # search at the search conditions, then the retention rails at the corner
    code, error, _, points = lib.search_die(die, log=say)
    searched = points.get((code, 0))
    session = lib.Session(die, 0, lib.GMIN_FLOOR, log=say, tag="_hold", first_code=code,
                          guess=(searched.vvdd, searched.vvss) if searched else None)
    try:
        point, session = lib.solve_intact(session, code, say, near=searched)
    finally:
        session.close()
    if point.failed:
        raise WakeError(f"the kept code {code} loses {len(point.failed)} cells at {die.vdd} V, {die.temp} C")

    # wake transient
    values = run(die, code, (point.vvdd, point.vvss), point.gmin)
    needed = ["t_ret_fall", "slp_start", "start_vvdd", "start_vvss", "end_vvdd", "end_vvss"]
    needed += [f"t_dout{bit}" for bit in range(BITS)]
    needed += [f"{kind}_{index}_{bit}" for kind in ("dout", "capture") for index in range(len(READ_ORDER))
               for bit in range(BITS)]
    absent = [name for name in needed if name not in values]
    if absent:
        raise WakeError(f"no measure for {', '.join(absent[:4])}")

    # retention state before RET falls
    if values["slp_start"] < 0.9 * die.vdd:
        raise WakeError(f"SLP at {values['slp_start']:.3f} V before wake, so the macro was not in retention")
    lost_before = failing_cells(storage(values, "start"), 0, values["start_vvdd"], values["start_vvss"])
    if lost_before:
        raise WakeError(f"{len(lost_before)} cells lost in the retention operating point before wake")

    # first read, every word through DOUT and the capture flops, every cell against VDD and VSS
    t_wake = max(values[f"t_dout{bit}"] for bit in range(BITS)) * 1e9 - values["t_ret_fall"] * 1e9
    intact = cells_after_wake(storage(values, "end"), die.vdd, values["end_vvdd"], values["end_vvss"])
    read = bits_read(values, die.vdd)
    captured = bits_read(values, die.vdd, prefix="capture")

    # a bit counts only if its cell holds it and both DOUT and the capture flop read it
    print(f"t_wake_ns = {t_wake:.4f}")
    print(f"wake_bits_correct = {min(intact, read, captured)}")
    print(f"wake_cells_intact = {intact}")
    print(f"wake_read_bits_correct = {read}")
    print(f"wake_capture_bits_correct = {captured}")
    print(f"trim_code = {code}")
    print(f"trim_error = {error}")
    print(f"vvdd_ret_v = {point.vvdd:.6g}")
    print(f"vvss_ret_v = {point.vvss:.6g}")
    print(f"vvdd_after_wake_v = {values['end_vvdd']:.6g}")
    print(f"vvss_after_wake_v = {values['end_vvss']:.6g}")
    print(f"gmin_used = {point.gmin:g}")
    say("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lib.RetentionError, WakeError, SearchError, IntactError) as failure:
        say(f"failed: {failure}")
        sys.exit(1)
