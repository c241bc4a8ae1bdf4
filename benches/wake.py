"""Wake bench"""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import retention_lib as lib  # noqa: E402
from tools.intact import IntactError, failing_cells, pattern_bit  # noqa: E402
from tools.run_search import SearchError  # noqa: E402

MACRO = ROOT / "spice" / "sh_macro.spice"
BITS = WORDS = 16
PATTERN = 0
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
SOURCE_OHMS = 100

# RET falls 1 ns after a rising edge, and the next edge carries the first read
RET_FALL_NS = FIRST_EDGE_NS + 1.0
FIRST_READ_NS = FIRST_EDGE_NS + PERIOD_NS

# Word 15 first, then 0 to 14. Row parity alternates, so every DOUT bit of the
# checkerboard flips on every read and each read shows its own edge
READ_ORDER = [WORDS - 1] + list(range(WORDS - 1))

# A read's DOUT is captured on the next edge and Q is sampled this long after it
SAMPLE_NS = 5.0

# Rails count as restored within this share of VDD from VDD and VSS
RAIL_SHARE = 0.05

# Logic levels of DOUT and the capture flops' Q
HIGH_SHARE, LOW_SHARE = 0.9, 0.1

START_CHECK_NS = 1.0

# Solve the retention point by Newton iteration alone, since gmin and source stepping
# can clear the retention flop. At -40 C 400 iterations failed where 150 did, so the
# lower limit keeps a failed gmin decade short
NEWTON_LIMIT = 150

# At -40 C the stack nodes between off devices carry about 1e-20 S, and Newton iteration
# moves them by tens of microvolts to the end, so they never meet the default 1 uV
VNTOL = 1e-4
SHORT_OPTRAN = "optran 1 0 0 0.02n 1n 0"

# Below 0 C the macro relaxes without its rail decoupling, in the retention bench's steps,
# with its cells, DOUT latches and control flop held, since unheld they flipped at ss. Every
# node of that state then starts the wake transient. It is shown settled through its rails
# alone (check_reference), because floating nodes inside the periphery's flops still drift
# (design notes, Cold wake from a relaxed macro)
RELAX_COMMAND = f"optran 1 0 0 {lib.RELAX_STEP_S:g} {lib.RELAX_STOP_S:g} 0"

# ngspice prints this once the transient's own operating point has converged
SOLVED = re.compile(r"^\s*Initial Transient Solution", re.M)


def read_edge(index):
    return FIRST_READ_NS + index * PERIOD_NS


def sample_time(index):
    return read_edge(index) + PERIOD_NS + SAMPLE_NS


EN_FALL_NS = read_edge(WORDS - 1) + 1.0
CHECK_NS = sample_time(WORDS - 1)
STOP_NS = CHECK_NS + 0.5


class WakeError(RuntimeError):
    """A wake run that gave no usable answer."""


START = time.monotonic()


def say(text):
    print(f"wake: [{time.monotonic() - START:6.1f} s] {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this script and of the ngspice runs that it has waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def word(address, pattern=PATTERN):
    return sum(pattern_bit(address, bit, pattern) << bit for bit in range(BITS))


def source(name, points):
    """A PWL input through the bench source impedance, points as (ns, share of vdd)."""
    text = " ".join(f"{at:.3f}n {{{level}*vdd}}" for at, level in points)
    return [f"v{name}_source {name}_source 0 pwl({text})", f"r{name}_source {name}_source {name} {SOURCE_OHMS}"]


def levels(first, changes):
    """PWL points of a logic input that starts at first and moves at each (ns, level)."""
    points, level = [(0.0, first)], first
    for at, after in changes:
        if after != level:
            points += [(at, level), (at + EDGE_NS, after)]
            level = after
    return points


def clock_edges():
    count = int((STOP_NS - FIRST_EDGE_NS) // PERIOD_NS) + 1
    return [FIRST_EDGE_NS + index * PERIOD_NS for index in range(count)]


def clock():
    points = [(0.0, 0)]
    for edge in clock_edges():
        rise = edge - EDGE_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (rise + PERIOD_NS / 2, 1), (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
    return points


def cell_nodes():
    return [f"xmacro.xcore.{kind}_{row}_{bit}" for row in range(WORDS) for bit in range(BITS) for kind in ("q", "qb")]


def deck(die, code, reference, control, gmin, macro=MACRO, initial=None):
    """The whole macro held in retention at its DC state, then RET falls and every word is read.

    reference is the kept code's point on the array deck at the corner, whose
    rails, cells, taps and mux outputs seed the macro. control maps nodes of
    sh_retctl, named as in the array deck, to their voltages. macro is the
    netlist of sh_macro, and initial, where given, maps every node to the
    voltage that starts the transient (the relaxed state below 0 C).
    """
    values = reference.values
    lines = [
        f"* wake from retention, code {code}",
        f".include {die.header}",
        f".include {die.netlist}",
        f".include {macro}",
        f".option gmin={gmin:g} vntol={VNTOL:g} klu itl1={NEWTON_LIMIT}",
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "",
        "* inputs",
    ]
    lines += source("clk", clock())
    lines += source("ret", levels(1, [(RET_FALL_NS, 0)]))
    lines += source("en", levels(0, [(RET_FALL_NS, 1), (EN_FALL_NS, 0)]))
    lines += source("we", [(0.0, 0)])
    for bit in range(4):
        changes = [(read_edge(index) + 1.0, address >> bit & 1) for index, address in enumerate(READ_ORDER[1:])]
        lines += source(f"addr{bit}", levels(READ_ORDER[0] >> bit & 1, changes))
    for bit in range(BITS):
        lines += source(f"din{bit}", [(0.0, 0)])
    for bit in range(3):
        lines += source(f"trim{bit}", [(0.0, code >> bit & 1)])

    # macro and the capture flops on DOUT
    pins = " ".join(["clk", "en", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)]
                    + [f"dout{bit}" for bit in range(BITS)] + ["ret", "trim0", "trim1", "trim2", "vdd", "0"])
    lines += ["", f"xmacro {pins} sh_macro", "vcapture vddc 0 {vdd}"]
    lines += [f"xcapture{bit} clk dout{bit} 0 0 vddc vddc capture{bit} sky130_fd_sc_hd__dfxtp_1" for bit in range(BITS)]

    # rails, cells, taps and mux outputs as the array deck solved them
    lines += ["", "* retention state of the array deck"]
    array = {"vvdd": reference.vvdd, "vvss": reference.vvss, "vgp": values["v(vgp)"], "vgn": values["v(vgn)"]}
    array.update({tap[2:-1]: values[tap] for tap in lib.TAPS})
    array.update({f"xcore.q_{row}_{bit}": values[f"v(xcore.q_{row}_{bit})"]
                  for row in range(WORDS) for bit in range(BITS)})
    lines += nodesets(array)

    # retention state of the control
    lines += ["", "* retention control"]
    lines += nodesets(control)

    # seed the input flops at their low inputs
    lines.append(".nodeset " + " ".join(f"v(xmacro.xctrl.{flop}.a_891_413)=0" for flop in lib.INPUT_FLOPS))

    # Start each DOUT latch (NOR pair M and N, DOUT = not M) opposite to the first read so
    # that every bit of it must cross
    first = word(READ_ORDER[0])
    for bit in range(BITS):
        m = die.vdd if first >> bit & 1 else 0.0
        lines.append(f".nodeset v(xmacro.xsense{bit}.m)={m:g} v(xmacro.xsense{bit}.n)={die.vdd - m:g}")

    # Seed every capture flop's slave at 0. A slave at 1 leaves its stack node between two
    # off devices, which made the matrix singular at -40 C
    lines.append(".nodeset " + " ".join(f"v(xcapture{bit}.a_891_413)=0" for bit in range(BITS)))

    if initial:
        lines += ["", "* relaxed retention state, every node"]
        items = [f"v({node})={value:.9g}" for node, value in initial.items()]
        lines += [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def nodesets(volts, per_line=8):
    """.nodeset lines for nodes named inside the macro."""
    items = [f"v(xmacro.{node})={value:.7g}" for node, value in volts.items()]
    return [".nodeset " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def saved():
    vectors = ["v(ret)", "v(xmacro.slp)", "v(xmacro.slpb)", "v(xmacro.vvdd)", "v(xmacro.vvss)"]
    vectors += [f"v(dout{bit})" for bit in range(BITS)] + [f"v(capture{bit})" for bit in range(BITS)]
    vectors += [f"v({node})" for node in cell_nodes()]
    return [f"save {' '.join(vectors[index:index + 16])}" for index in range(0, len(vectors), 16)]


def transient(vdd):
    return [f"tran 0.05n {STOP_NS:g}n 0 0.5n"] + measures(vdd)


def measures(vdd):
    half = vdd / 2
    lines = [f"meas tran t_ret_fall when v(ret)={half:g} fall=1",
             "meas tran op_vvdd find v(xmacro.vvdd) at=0",
             "meas tran op_vvss find v(xmacro.vvss) at=0",
             f"meas tran slp_start find v(xmacro.slp) at={START_CHECK_NS:g}n",
             f"meas tran t_vvdd_back when v(xmacro.vvdd)={(1 - RAIL_SHARE) * vdd:g} rise=last "
             f"from={RET_FALL_NS:g}n to={FIRST_READ_NS:g}n",
             f"meas tran t_vvss_back when v(xmacro.vvss)={RAIL_SHARE * vdd:g} fall=last "
             f"from={RET_FALL_NS:g}n to={FIRST_READ_NS:g}n"]

    # each read: rails at its edge and over its cycle, DOUT edges, captured Q
    for index, address in enumerate(READ_ORDER):
        edge, expected = read_edge(index), word(address)
        lines += [f"meas tran vvdd_read{index} find v(xmacro.vvdd) at={edge:g}n",
                  f"meas tran vvss_read{index} find v(xmacro.vvss) at={edge:g}n",
                  f"meas tran vvdd_low{index} min v(xmacro.vvdd) from={edge:g}n to={edge + PERIOD_NS:g}n",
                  f"meas tran vvss_high{index} max v(xmacro.vvss) from={edge:g}n to={edge + PERIOD_NS:g}n"]
        for bit in range(BITS):
            direction = "rise" if expected >> bit & 1 else "fall"
            lines += [f"meas tran t_dout{index}_{bit} when v(dout{bit})={half:g} {direction}=1 "
                      f"from={edge:g}n to={edge + PERIOD_NS:g}n",
                      f"meas tran q{index}_{bit} find v(capture{bit}) at={sample_time(index):g}n"]

    # cells before and after wake
    for when, tag in ((START_CHECK_NS, "start"), (CHECK_NS, "end")):
        lines += [f"meas tran {tag}_vvdd find v(xmacro.vvdd) at={when:g}n",
                  f"meas tran {tag}_vvss find v(xmacro.vvss) at={when:g}n"]
        for node in cell_nodes():
            lines.append(f"meas tran {tag}_{node.rsplit('.', 1)[1]} find v({node}) at={when:g}n")
    return lines


# Crossing measures may find no edge; every other measure must be printed
OPTIONAL = re.compile(r"^t_dout\d+_\d+$|^t_vvdd_back$|^t_vvss_back$")
MISSED = re.compile(r"^\s*error: measure\s+(\S+)\s+when\(when\)\s*:\s*out of interval\s*$", re.I | re.M)
MISSED_TAIL = re.compile(r"^\s*meas tran (\S+) .* failed!\s*$", re.I | re.M)


def parse(text):
    """Measured values and the names of crossing measures that found no edge.

    A measure that failed for any other reason, or any other error line, fails the run.
    """
    missed = {name.lower() for name in MISSED.findall(text)}
    unexpected = sorted(name for name in missed if not OPTIONAL.match(name))
    if unexpected:
        raise WakeError(f"measures {', '.join(unexpected[:4])} found no value")
    tails = {name.lower() for name in MISSED_TAIL.findall(text)}
    if tails - missed:
        raise WakeError(f"measures {', '.join(sorted(tails - missed)[:4])} failed")
    kept = MISSED_TAIL.sub("", MISSED.sub("", text))
    if lib.FATAL.search(kept):
        raise WakeError(f"ngspice reported an error: {lib.FATAL.search(kept).group(0).strip()}")
    values = lib.parse_printed(kept)
    return {name: value for name, value in values.items() if name not in missed}, missed


def required():
    names = ["t_ret_fall", "op_vvdd", "op_vvss", "slp_start"]
    for index in range(WORDS):
        names += [f"vvdd_read{index}", f"vvss_read{index}", f"vvdd_low{index}", f"vvss_high{index}"]
        names += [f"q{index}_{bit}" for bit in range(BITS)]
    for tag in ("start", "end"):
        names += [f"{tag}_vvdd", f"{tag}_vvss"]
        names += [f"{tag}_{node.rsplit('.', 1)[1]}" for node in cell_nodes()]
    return names


@dataclass
class Read:
    word: int
    edge_ns: float
    rails_restored: bool
    bits_correct: int
    settled_ns: float | None

    @property
    def correct(self):
        return self.rails_restored and self.bits_correct == BITS and self.settled_ns is not None


@dataclass
class Wake:
    reads: list
    t_ret_fall_ns: float
    cells_intact: int
    figures: dict = field(default_factory=dict)

    @property
    def bits_correct(self):
        return sum(read.bits_correct for read in self.reads if read.rails_restored)

    @property
    def first_correct(self):
        return next((read for read in self.reads if read.correct), None)

    @property
    def t_wake_ns(self):
        read = self.first_correct
        return None if read is None else read.settled_ns - self.t_ret_fall_ns


def logic(volts, vdd):
    """1, 0, or None for a level between the logic thresholds."""
    if volts >= HIGH_SHARE * vdd:
        return 1
    if volts <= LOW_SHARE * vdd:
        return 0
    return None


def rails_restored(vvdd, vvss, vdd):
    return vvdd >= (1 - RAIL_SHARE) * vdd and vvss <= RAIL_SHARE * vdd


def storage(values, tag):
    return {name: values[f"{tag}_{name}"] for name in (node.rsplit(".", 1)[1] for node in cell_nodes())}


def judge(values, vdd):
    """Reads, bits and cells of one wake run from its measured values (seconds and volts).

    A bit counts when its capture flop holds it and the rails were back within
    RAIL_SHARE of VDD and VSS at its read's edge. A read is correct when all of its
    bits count and every DOUT bit crossed the right way inside its cycle.
    """
    absent = [name for name in required() if name not in values]
    if absent:
        raise WakeError(f"no value for {', '.join(absent[:4])}{' and more' if len(absent) > 4 else ''}")

    # retention state before RET falls
    if logic(values["slp_start"], vdd) != 1:
        raise WakeError(f"SLP at {values['slp_start']:.3f} V before wake, so the macro was not in retention")
    try:
        lost = failing_cells(storage(values, "start"), PATTERN, values["start_vvdd"], values["start_vvss"])
    except IntactError as error:
        raise WakeError(f"cells before wake: {error}") from None
    if lost:
        raise WakeError(f"{len(lost)} cells lost in the retention state before wake")

    # each read through DOUT and the capture flops
    reads = []
    for index, address in enumerate(READ_ORDER):
        expected, edge = word(address), read_edge(index)
        restored = rails_restored(values[f"vvdd_read{index}"], values[f"vvss_read{index}"], vdd)
        correct = sum(logic(values[f"q{index}_{bit}"], vdd) == (expected >> bit & 1) for bit in range(BITS))
        crossings = [values.get(f"t_dout{index}_{bit}") for bit in range(BITS)]
        inside = all(time is not None and edge <= time * 1e9 <= edge + PERIOD_NS for time in crossings)
        settled = max(time * 1e9 for time in crossings) if inside else None
        reads.append(Read(address, edge, restored, correct, settled))

    # cells against VDD and VSS after the reads
    try:
        cells = WORDS * BITS - len(failing_cells(storage(values, "end"), PATTERN, vdd, 0.0))
    except IntactError as error:
        raise WakeError(f"cells after wake: {error}") from None

    wake = Wake(reads, values["t_ret_fall"] * 1e9, cells)
    wake.figures = {
        "vvdd_first_read_v": values["vvdd_read0"],
        "vvss_first_read_v": values["vvss_read0"],
        "vvdd_lowest_v": min(values[f"vvdd_low{index}"] for index in range(WORDS)),
        "vvss_highest_v": max(values[f"vvss_high{index}"] for index in range(WORDS)),
        "vvdd_after_wake_v": values["end_vvdd"],
        "vvss_after_wake_v": values["end_vvss"],
    }

    # A rail inside its band at the first read with no entry into the band since RET fell
    # was inside it all along, which happens to VVSS at low codes
    if rails_restored(values["vvdd_read0"], values["vvss_read0"], vdd):
        backs = [values.get(name, values["t_ret_fall"]) for name in ("t_vvdd_back", "t_vvss_back")]
        wake.figures["t_rails_ns"] = max(backs) * 1e9 - wake.t_ret_fall_ns
    return wake


def report(wake):
    """Figure lines of a judged run; a run with no correct read has no wake time and fails."""
    lines = [f"wake_bits_correct = {wake.bits_correct}", f"reads_correct = {sum(read.correct for read in wake.reads)}",
             f"cells_intact_after_wake = {wake.cells_intact}"]
    lines += [f"{name} = {value:.6g}" for name, value in wake.figures.items()]
    if "t_rails_ns" not in wake.figures:
        lines.append("# VVDD or VVSS was not within 5% of its supply rail at the first read")
    if wake.t_wake_ns is None:
        return lines, "no read after wake gave its word through the capture flops with the rails restored"
    return [f"t_wake_ns = {wake.t_wake_ns:.4f}"] + lines, None


class Spice:
    """One ngspice process in pipe mode on the wake deck."""

    DONE = "@@wake done@@"

    def __init__(self, die, path):
        self.log = open(path.with_suffix(".log"), "w")
        self.stopped = False
        self.marked = None
        self.process = subprocess.Popen(
            ["ngspice", "-p", path.name], cwd=die.folder, env=lib.spice_environment(die), text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def cpu(self):
        """CPU seconds of the ngspice process so far, or None where /proc is not there."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def run(self, commands, stop=None, mark=None):
        """Send commands and return what ngspice printed.

        A line matching stop ends the process. The first line matching mark
        records the process's CPU time in marked.
        """
        # Write from a thread of its own, because ngspice fills its output pipe while the
        # measures still wait in the input pipe, and one writer would then deadlock
        text = "\n".join(commands + [f"echo {self.DONE}"]) + "\n"
        writer = threading.Thread(target=self._write, args=(text,), daemon=True)
        writer.start()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise WakeError(f"ngspice ended early, see {self.log.name}")
            if line.strip() == self.DONE:
                break
            lines.append(line)
            if mark is not None and self.marked is None and mark.search(line):
                self.marked = self.cpu()
            if stop is not None and stop.search(line):
                self.process.kill()
                self.process.wait()
                self.stopped = True
                break
        writer.join()
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        return text

    def _write(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


@dataclass
class Cost:
    """CPU seconds of one wake deck in ngspice, by phase."""

    gmin: float
    setup: float | None = None
    operating_point: float | None = None
    transient: float | None = None

    def describe(self):
        parts = [f"{name.replace('_', ' ')} {value:.0f} s" for name, value in
                 (("setup", self.setup), ("operating_point", self.operating_point), ("transient", self.transient))
                 if value is not None]
        return f"gmin {self.gmin:g}: " + (", ".join(parts) if parts else "no CPU figures")


def wake_transient(open_session, die, gmin):
    """The wake transient at the lowest gmin from gmin up whose operating point ngspice reaches.

    open_session(gmin) gives a loaded session. The transient's own operating
    point is the retention state, so no separate op is run. Returns the
    printed text, the gmin and the CPU cost of every deck tried.
    """
    costs = []
    for value in [step for step in lib.GMIN_STEPS if step >= gmin]:
        spice = open_session(value)
        cost = Cost(value, setup=spice.cpu())
        costs.append(cost)

        # End the process once Newton iteration gives up. Its fallback transient op from
        # zero took 9 to 12 minutes at -40 C, and its answer would be refused anyway
        try:
            text = spice.run(transient(die.vdd), stop=lib.FALLBACK, mark=SOLVED)
            if spice.marked is not None and cost.setup is not None:
                cost.operating_point = spice.marked - cost.setup
                end = spice.cpu()
                cost.transient = None if end is None else end - spice.marked
        finally:
            spice.close()
        say(cost.describe())

        # stop on a singular matrix, which at -40 C only a gmin that moves the rails mends
        if lib.SINGULAR.search(text):
            node = re.search(r"singular matrix:\s*check node (\S+)", text, re.I)
            raise WakeError(f"singular matrix at gmin {value:g}{' at node ' + node.group(1) if node else ''}")
        if spice.stopped:
            say(f"gmin {value:g}: no operating point by Newton iteration")
            continue
        return text, value, costs
    raise WakeError("no gmin gives the retention operating point")


def check_reference(values, reference, limit=lib.GMIN_SHIFT_LIMIT_V):
    """Largest rail difference, in volts, between the macro's retention state and the array deck's.

    The macro drives its own control and periphery, and must hold the rails
    that the retention bench solves on the array deck.
    """
    shift = max(abs(values["op_vvdd"] - reference.vvdd), abs(values["op_vvss"] - reference.vvss))
    if shift > limit:
        raise WakeError(f"the macro holds the rails at {values['op_vvdd']:.4f} and {values['op_vvss']:.4f} V, "
                        f"the array deck at {reference.vvdd:.4f} and {reference.vvss:.4f} V")
    return shift


def run(die, code, reference, control, initial=None):
    """The wake transient from the retention state, its parsed measures, gmin and costs.

    initial, where given, is the relaxed state that starts the transient.
    """
    say(f"code {code}, array deck rails {reference.vvdd:.4f} V and {reference.vvss:.4f} V at gmin {reference.gmin:g}")

    def open_session(value):
        path = die.folder / f"wake_gmin{value:g}.sp"
        path.write_text(deck(die, code, reference, control, value, initial=initial))
        spice = Spice(die, path)
        text = spice.run(saved() + [SHORT_OPTRAN])
        if lib.FATAL.search(text):
            spice.close()
            raise WakeError(f"ngspice reported an error on loading {path.name}, see {spice.log.name}")
        return spice

    say(f"wake transient to {STOP_NS:g} ns")
    text, gmin, costs = wake_transient(open_session, die, reference.gmin)
    return parse(text), gmin, costs


def holds():
    """Hold elements of the relaxation: each cell in PATTERN, each DOUT latch opposite to the first read, the flop.

    Each carries current only while its pair stands below half of its rails,
    so at a relaxed state that judge_relaxed accepts they carry none.
    """
    lines = []
    for line in lib.hold_lines(PATTERN):
        for node in ("vvdd", "vvss"):
            line = line.replace(f"v({node})", f"v(xmacro.{node})")
        lines.append(line.replace("xcore.", "xmacro.xcore."))
    first = word(READ_ORDER[0])
    for bit in range(BITS):
        high, low = ("m", "n") if first >> bit & 1 else ("n", "m")
        high, low = f"xmacro.xsense{bit}.{high}", f"xmacro.xsense{bit}.{low}"
        lines.append(f"bhold_sense{bit} {low} {high} i={lib.HOLD_SIEMENS:g}*uramp({lib.HOLD_SHARE:g}*v(vdd)"
                     f"-(v({high})-v({low})))")
    lines += [line.replace(lib.FLOP, f"xmacro.{lib.FLOP}") for line in lib.flop_hold_lines()]
    return lines


def held_pairs():
    """(high node, low node, rail span) of every held pair, as judge_relaxed checks them."""
    pairs = []
    for row in range(WORDS):
        for bit in range(BITS):
            q, qb = f"xmacro.xcore.q_{row}_{bit}", f"xmacro.xcore.qb_{row}_{bit}"
            pairs.append((q, qb, "cell") if pattern_bit(row, bit, PATTERN) else (qb, q, "cell"))
    first = word(READ_ORDER[0])
    for bit in range(BITS):
        m, n = f"xmacro.xsense{bit}.m", f"xmacro.xsense{bit}.n"
        pairs.append((m, n, "vdd") if first >> bit & 1 else (n, m, "vdd"))
    pairs += [(f"xmacro.{lib.FLOP}.{high}", f"xmacro.{lib.FLOP}.{low}", "vdd") for high, low in lib.FLOP_LATCHES]
    return pairs


def judge_relaxed(text, vdd):
    """Every node's value at the end of the macro's relaxation, whose held pairs must carry no current.

    text is what ngspice printed for the transient op and print all.
    """
    if not lib.SETTLED.search(text):
        raise WakeError("the macro's relaxation did not finish")
    fatal = lib.FATAL.search(text)
    if fatal:
        raise WakeError(f"ngspice reported an error in the relaxation: {fatal.group(0).strip()}")
    state = {name: value for name, value in lib.parse_printed(text).items() if "#" not in name}
    needed = ["xmacro.vvdd", "xmacro.vvss"] + [node for pair in held_pairs() for node in pair[:2]]
    absent = [node for node in needed if node not in state]
    if absent:
        raise WakeError(f"the relaxed macro gives no value for {', '.join(absent[:4])}")
    span = {"cell": state["xmacro.vvdd"] - state["xmacro.vvss"], "vdd": vdd}
    weak = [(high, state[high] - state[low], span[kind]) for high, low, kind in held_pairs()
            if state[high] - state[low] <= lib.HOLD_SHARE * span[kind]]
    if weak:
        node, volts, rails = weak[0]
        raise WakeError(f"{len(weak)} held pairs of the relaxed macro stand below half their rails, so their hold "
                        f"elements carry current ({node}: {volts * 1e3:.1f} of {rails * 1e3:.1f} mV)")
    return state


def relaxed_state(die, code, reference, control):
    """Every node of the whole macro at its retention state below 0 C, relaxed without the rail decoupling."""
    path = die.folder / "wake_relaxed.sp"
    text = deck(die, code, reference, control, lib.GMIN_FLOOR, macro=lib.relaxation_macro(die))
    path.write_text(text.replace(".end\n", "\n* hold elements\n" + "\n".join(holds()) + "\n.end\n"))
    spice = Spice(die, path)
    try:
        printed = spice.run([RELAX_COMMAND, "op", "print all"])
    finally:
        spice.close()
    state = judge_relaxed(printed, die.vdd)
    say(f"the macro relaxed without its decoupling to VVDD {state['xmacro.vvdd']:.4f} V and VVSS "
        f"{state['xmacro.vvss']:.4f} V, {len(state)} nodes")
    return state


def reference_point(die, code, searched):
    """The kept code on the array deck at the corner, solved as the retention bench holds it."""
    session = lib.Session(die, PATTERN, lib.GMIN_FLOOR, log=say, guess=(searched.vvdd, searched.vvss),
                          tag="_wake", first_code=code, kind="array")
    try:
        point, session = lib.solve_intact(session, code, say, near=searched)
    finally:
        session.close()
    if point.failed:
        raise WakeError(f"the array deck loses {len(point.failed)} cells at code {code} at the corner")
    return point


def main():
    die = lib.Die.from_environment()
    say(f"{die.corner or 'corner'}: VDD {die.vdd} V, {die.temp} C, seed '{die.seed}', folder {die.folder}")
    if die.seed:
        raise WakeError("the wake bench runs the nominal die only")

    # search at the search conditions
    begin = cpu_seconds()
    code, error, _, points = lib.search_die(die, log=say)
    searched = points.get((code, PATTERN))
    if searched is None:
        raise WakeError(f"the search solved no checkerboard point at the kept code {code}")

    # the kept code on the array deck at the corner
    reference = reference_point(die, code, searched)
    control = lib.flop_levels(die.vdd)
    say(f"search and array deck took {cpu_seconds() - begin:.0f} s of CPU")

    # below 0 C the macro's retention state comes from a relaxation
    initial = relaxed_state(die, code, reference, control) if lib.relaxes(die) else None

    # wake transient and its reads
    (values, missed), gmin, costs = run(die, code, reference, control, initial)
    shift = check_reference(values, reference)
    if missed:
        say(f"{len(missed)} DOUT or rail edges not found: {', '.join(sorted(missed)[:8])}")
    wake = judge(values, die.vdd)
    for index, read in enumerate(wake.reads):
        settled = "no edge" if read.settled_ns is None else f"settled {read.settled_ns - read.edge_ns:.2f} ns"
        say(f"read {index} word {read.word:2d}: {read.bits_correct} bits, {settled}, "
            f"rails {'restored' if read.rails_restored else 'not restored'}")

    lines, failure = report(wake)
    lines += [f"trim_code = {code}", f"trim_error = {error}", f"vvdd_ret_v = {values['op_vvdd']:.6g}",
              f"vvss_ret_v = {values['op_vvss']:.6g}", f"array_rail_shift_mv = {shift * 1e3:.4g}",
              f"gmin_used = {gmin:g}", f"gmin_array = {reference.gmin:g}"]
    print("\n".join(lines), flush=True)
    if failure:
        raise WakeError(failure)
    say(f"done, {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lib.RetentionError, WakeError, SearchError, IntactError) as failure:
        say(f"failed after {cpu_seconds():.0f} s of CPU: {failure}")
        sys.exit(1)
