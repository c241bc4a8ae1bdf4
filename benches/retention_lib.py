"""Retention search and currents of one die."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.intact import IntactError, failing_cells, pattern_bit  # noqa: E402

CORE = ROOT / "spice" / "sh_core.spice"
ROWS = COLUMNS = 16
CODES = range(7, -1, -1)
PATTERNS = (0, 1)

# The search runs at the lowest supply and the highest temperature of use. The
# taps scale with VDD, and a cold die's rails have not been pulled in by leakage
SEARCH_VDD = 1.62
SEARCH_TEMP = 125.0

# Lowest gmin first; the first that converges is kept for the die. At -40 C the
# cells leak femtoamperes, and gmin = 1e-16 still moved the rails by 250 mV at sf
GMIN_STEPS = (1e-20, 1e-19, 1e-18, 1e-17, 1e-16, 1e-15, 1e-14, 1e-13, 1e-12)

# Bench source impedance on every driven input
SOURCE_OHMS = 1000

# Current window of the transient, started from the operating point
TRAN_STEP_NS = 2
TRAN_STOP_NS = 100
TRAN_FROM_NS = 50

# Kit model of the res_xhigh_po body, which ngspice runs without its tc1 and tc2
LADDER_TC1_BASE = -1.47e-3
LADDER_TC1_PER_RS = -5e-7
LADDER_TC2 = 2.7e-6
LADDER_TNOM = 25.0
SHEET_RESISTANCE = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}

# Each line that ngspice ends a run with when it cannot go on
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|undefined parameter|"
    r"could not find a valid modelname|no such vector|timestep too small",
    re.I | re.M,
)
FALLBACK = re.compile(r"transient op", re.I)

# At -40 C and gmin 1e-20 a stack node inside the control flop, with both devices off,
# can leave the matrix singular; the point is then solved again at a larger gmin
SINGULAR = re.compile(r"singular matrix", re.I)
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)

PROBES = {
    "vclamp": "@m.xcore.xvclamp.xmvf.msky130_fd_pr__nfet_03v3_nvt[id]",
    "header": "@m.xcore.xheader.xmhdr.msky130_fd_pr__pfet_01v8[id]",
    "gclamp": "@m.xcore.xgclamp.xmgf.msky130_fd_pr__pfet_01v8_lvt[id]",
    "footer": "@m.xcore.xfooter.xmftt.msky130_fd_pr__nfet_01v8[id]",
}


class RetentionError(RuntimeError):
    """A retention run that gave no usable answer."""


class NoConvergence(RetentionError):
    """An operating point that ngspice did not reach by Newton iteration."""


class ControlLost(NoConvergence):
    """An operating point reached only through gmin stepping, which left the control flop cleared."""


class CellsLost(RetentionError):
    """A transient whose operating point did not hold the pattern."""


@dataclass
class Die:
    """One corner and mismatch sample, as signoff hands it to a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    res: str = "typ"
    seed: str = ""
    override: bool = False

    def at(self, vdd, temp, folder):
        """The same die at another supply and temperature, in a folder of its own."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return replace(self, vdd=vdd, temp=temp, folder=folder, override=True)

    @property
    def condition_lines(self):
        """Lines after the header that move a die off its corner's supply and temperature."""
        return [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"] if self.override else []

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise RetentionError(f"environment lacks {', '.join(missing)}")
        die = cls(
            header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            res=os.environ.get("SIGNOFF_RES", "typ") or "typ",
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )
        for path in (die.header, die.netlist, CORE):
            if not path.is_file():
                raise RetentionError(f"{path} is missing")
        die.folder.mkdir(parents=True, exist_ok=True)
        return die


@dataclass
class OperatingPoint:
    code: int
    pattern: int
    gmin: float
    values: dict
    failed: list = field(default_factory=list)

    @property
    def vvdd(self):
        return self.values["v(vvdd)"]

    @property
    def vvss(self):
        return self.values["v(vvss)"]

    @property
    def intact(self):
        return not self.failed


def ladder_tc_factor(temp, res="typ"):
    """Ladder current with the kit's tc1 and tc2 over the current that ngspice prints."""
    if res not in SHEET_RESISTANCE:
        raise RetentionError(f"unknown resistor corner {res!r}")
    tc1 = LADDER_TC1_BASE + LADDER_TC1_PER_RS * SHEET_RESISTANCE[res]
    delta = temp - LADDER_TNOM
    return 1.0 / (1.0 + tc1 * delta + LADDER_TC2 * delta * delta)


def parse_printed(text):
    """name = number lines of an ngspice log, names in lower case."""
    return {name.lower(): float(value) for name, value in PRINTED.findall(text)}


def storage_nodes():
    return [f"v(xcore.{kind}_{row}_{column})" for row in range(ROWS) for column in range(COLUMNS)
            for kind in ("q", "qb")]


# Starting guess for the rails as shares of VDD; the high side must also sit in the
# right basin of a cell whose rails are VDD and VSS, for the ungated run
GUESS_VVDD = 0.75
GUESS_VVSS = 0.03


def pattern_nodesets(pattern, vdd, retention=True, guess=None):
    high, low = (GUESS_VVDD * vdd, GUESS_VVSS * vdd) if retention else (vdd, 0.0)
    if guess is not None:
        high, low = guess
    lines = [f".nodeset v(vvdd)={high:.4g} v(vvss)={low:.4g}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = pattern_bit(row, column, pattern)
            q, qb = (high, low) if bit else (low, high)
            lines.append(f".nodeset v(xcore.q_{row}_{column})={q:.4g} v(xcore.qb_{row}_{column})={qb:.4g}")
    return lines


def ladder_guess(netlist, vdd):
    """Tap voltages of an ideal sh_ladder, from the lengths of its resistors in the netlist.

    Newton iteration on the whole array can fail to start from zero taps, so
    the deck gives these as starting guesses.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+sh_ladder\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise RetentionError(f"{netlist} holds no sh_ladder")
    links = {}
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "res_xhigh_po" not in line:
            continue
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line, re.I)
        if not length:
            raise RetentionError(f"no length in ladder line {line!r}")
        first, second = words[1].lower(), words[2].lower()
        links.setdefault(first, []).append((second, float(length.group(1))))
        links.setdefault(second, []).append((first, float(length.group(1))))

    # walk the string from VSS to VDD
    position, node, previous, chain = 0.0, "vss", None, {"vss": 0.0}
    for _ in range(len(links)):
        onward = [(other, length) for other, length in links.get(node, []) if other != previous]
        if len(onward) != 1:
            break
        previous, (node, length) = node, onward[0]
        position += length
        chain[node] = position
        if node == "vdd":
            break
    taps = [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)]
    if chain.get("vdd") is None or any(tap not in chain for tap in taps):
        raise RetentionError("sh_ladder is not one string from VSS to VDD through every tap")
    return {tap: vdd * chain[tap] / chain["vdd"] for tap in taps}


def _print_lines(vectors, per_line=16):
    return ["print " + " ".join(vectors[index:index + per_line]) for index in range(0, len(vectors), per_line)]


def deck(die, pattern, gmin, retention=True, guess=None, first_code=7):
    """Deck text for the whole core with ladder, mux, control and periphery held idle.

    The deck has no analysis. A Session drives it, setting TRIM by alter, so
    that one expansion of the netlist serves every code. With retention
    False, RET is low and the header and footer are on.
    """
    taps = " ".join([f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)])
    bitlines = " ".join([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)])
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [
        f"* {'retention' if retention else 'ungated'} array, pattern {pattern}",
        f".include {die.header}",
        *die.condition_lines,
        f".include {die.netlist}",
        f".include {CORE}",
        f".option gmin={gmin:g} klu itl1=400",
        "",
        "* supply and ground returns; each block's VSS has its own ammeter",
        "vdd vdd 0 {vdd}",
        "vss_core vss_core 0 0",
        "vss_ladder vss_ladder 0 0",
        "vss_mux vss_mux 0 0",
        "",
        "* control inputs through the bench source impedance",
        f"vret ret_in 0 {die.vdd if retention else 0.0:g}",
        f"rret ret_in ret {SOURCE_OHMS}",
        "vclk clk_in 0 0",
        f"rclk clk_in clk {SOURCE_OHMS}",
    ]
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_in 0 {die.vdd:g}", f"rtrim{bit} trim{bit}_in trim{bit} {SOURCE_OHMS}"]
    lines += [
        "vidle idle_in 0 0",
        f"ridle idle_in idle {SOURCE_OHMS}",
        "",
        "* trim ladder, mux and retention control",
        f"xladder vdd vss_ladder {taps} sh_ladder",
        f"xtrimmux trim0 trim1 trim2 {taps} vgp vgn vdd vss_mux sh_trimmux",
        "xretctl clk ret slp slpb vdd 0 sh_retctl",
        "",
        "* wordlines held low by their drivers, bitlines precharged",
    ]
    lines += [f"xwldrv{r} idle idle wl{r} vdd 0 sh_wldrv" for r in range(ROWS)]
    lines += ["xrwldrv idle idle rwl vdd 0 sh_wldrv"]
    lines += [f"xprecharge{c} idle bl{c} blb{c} vdd sh_precharge" for c in range(COLUMNS)]
    lines += ["xreplica rwl rbl idle sae vdd 0 sh_replica"]
    lines += [
        "",
        f"xcore {bitlines} {wordlines} rwl rbl slp slpb vgp vgn vvdd vvss vdd vss_core sh_core",
        "",
        "* stored pattern",
    ]
    lines += pattern_nodesets(pattern, die.vdd, retention, guess)
    guess = ladder_guess(die.netlist, die.vdd)
    # Without a guess for the mux outputs, Newton iteration failed at ss, 125 C and gmin
    # stepping then walked the control flop into its cleared state
    lines += ["", "* ladder taps and mux outputs, starting guess only",
              ".nodeset " + " ".join(f"v({tap})={volts:.4g}" for tap, volts in guess.items()),
              f".nodeset v(vgp)={guess[f'p{first_code}']:.4g} v(vgn)={guess[f'n{first_code}']:.4g}"]
    # The flop's slave latch is bistable with CLK low, so every node of the flop and its
    # drivers starts in the state that a clock edge with RET high leaves behind
    high, flop = f"{die.vdd:g}", "xretctl.xflop"
    if retention:
        lines += ["", "* retention state of the control flop",
                  f".nodeset v({flop}.a_1108_47#)={high} v({flop}.a_1270_413#)={high} v({flop}.a_1283_21#)=0",
                  f".nodeset v({flop}.a_448_47#)=0 v({flop}.a_543_47#)=0 v({flop}.a_761_289#)={high}",
                  f".nodeset v(xretctl.slpq)={high} v(slp)={high} v(slpb)=0"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def spice_environment(die):
    """The environment for ngspice; outside signoff, settings come from a folder of the die's own."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        settings = die.folder / "spiceinit"
        settings.mkdir(parents=True, exist_ok=True)
        (settings / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(settings)
    return environment


RAILS = ["v(vvdd)", "v(vvss)", "v(vgp)", "v(vgn)", "v(slp)", "v(slpb)"]
TAPS = [f"v(p{k})" for k in range(8)] + [f"v(n{k})" for k in range(8)]
AMMETERS = ["i(vss_core)", "i(vss_ladder)", "i(vss_mux)"]
DONE = "@@done@@"


class Session:
    """One ngspice process in pipe mode on one pattern's deck."""

    def __init__(self, die, pattern, gmin, log=print, retention=True, guess=None, tag="", first_code=7):
        self.die, self.pattern, self.gmin, self.say = die, pattern, gmin, log
        self.retention = retention
        self.name = f"{'retention' if retention else 'ungated'}_pattern{pattern}{tag}"
        self.path = die.folder / f"{self.name}.sp"
        self.path.write_text(deck(die, pattern, gmin, retention, guess, first_code))
        self.log = open(die.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.path.name], cwd=die.folder, env=spice_environment(die), text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run(["save " + " ".join(RAILS + TAPS + AMMETERS + list(PROBES.values()) + storage_nodes())])
        self.code = None

    def run(self, commands):
        """Send commands and return what ngspice printed for them."""
        self.process.stdin.write("\n".join(commands + [f"echo {DONE}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise RetentionError(f"{self.name}: ngspice ended early, see {self.log.name}")
            if line.strip() == DONE:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if FATAL.search(text):
            raise RetentionError(f"{self.name}: ngspice reported an error, see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def set_code(self, code):
        commands = []
        for bit in range(3):
            level = self.die.vdd if (code >> bit) & 1 else 0.0
            commands.append(f"alter vtrim{bit} dc={level:g}")
        self.run(commands)
        self.code = code

    def set_gmin(self, gmin):
        self.run([f"option gmin={gmin:g}"])
        self.gmin = gmin

    def operating_point(self):
        """Solve the operating point; raise NoConvergence on ngspice's transient fallback."""
        vectors = RAILS + TAPS + AMMETERS + storage_nodes()
        text = self.run(["op"] + _print_lines(vectors))
        if SINGULAR.search(text):
            raise NoConvergence(f"{self.name}, code {self.code}: singular matrix at gmin {self.gmin:g}")
        if FALLBACK.search(text):
            raise NoConvergence(f"{self.name}, code {self.code}: Newton iteration failed at gmin {self.gmin:g} "
                                "and ngspice fell back to a transient op")
        values = parse_printed(text)
        absent = [vector for vector in vectors if vector not in values]
        if absent:
            raise RetentionError(f"{self.name}, code {self.code}: no value for {', '.join(absent[:4])}")
        name = f"{self.name}, code {self.code}"
        try:
            check_control(self.die, values, self.retention, name)
        except RetentionError as error:
            # gmin stepping walks the bistable control flop through states no clock edge gives
            if "gmin stepping" in text.lower():
                raise ControlLost(f"{error} after gmin stepping at gmin {self.gmin:g}") from None
            raise
        check_ladder(self.die, values, name)
        return values


def check_control(die, values, retention, name):
    """Confirm SLP and SLPB sit where the mode needs them."""
    slp, slpb = values["v(slp)"], values["v(slpb)"]
    high, low = 0.9 * die.vdd, 0.1 * die.vdd
    if retention and not (slp >= high and slpb <= low):
        raise RetentionError(f"{name}: control not in retention (SLP {slp:.3f} V, SLPB {slpb:.3f} V)")
    if not retention and not (slp <= low and slpb >= high):
        raise RetentionError(f"{name}: control not active (SLP {slp:.3f} V, SLPB {slpb:.3f} V)")


def check_ladder(die, values, name):
    """Reject a false ladder solution: every tap inside the supply, P rising and N falling with code."""
    ptaps = [values[f"v(p{k})"] for k in range(8)]
    ntaps = [values[f"v(n{k})"] for k in range(8)]
    for tap in ptaps + ntaps:
        if not -0.01 <= tap <= die.vdd + 0.01:
            raise RetentionError(f"{name}: ladder tap at {tap:.3f} V, outside the supply")
    if any(b <= a for a, b in zip(ptaps, ptaps[1:])) or any(b >= a for a, b in zip(ntaps, ntaps[1:])):
        raise RetentionError(f"{name}: ladder taps out of order")


def solve(session, code):
    """Retention operating point at one code, at the lowest gmin from the session's own upward."""
    session.set_code(code)
    while True:
        try:
            values = session.operating_point()
            break
        except NoConvergence as error:
            larger = [g for g in GMIN_STEPS if g > session.gmin]
            session.say(str(error))
            if not larger:
                raise
            session.set_gmin(larger[0])
    nodes = {key[2:-1]: value for key, value in values.items() if key.startswith("v(xcore.")}
    try:
        failed = failing_cells(nodes, session.pattern, values["v(vvdd)"], values["v(vvss)"], ROWS, COLUMNS)
    except IntactError as error:
        raise RetentionError(f"code {code}, pattern {session.pattern}: {error}") from None
    return OperatingPoint(code, session.pattern, session.gmin, values, failed)


def gmin_shift(session, point):
    """Largest rail move, in volts, when the point is solved again one decade lower in gmin.

    None where the lower gmin gives no operating point, which is why the larger one was used.
    """
    used = session.gmin
    session.set_gmin(point.gmin / 10)
    session.set_code(point.code)
    try:
        values = session.operating_point()
    except NoConvergence as error:
        session.say(f"no rail move one decade lower: {error}")
        return None
    finally:
        session.set_gmin(used)
    return max(abs(values["v(vvdd)"] - point.vvdd), abs(values["v(vvss)"] - point.vvss))


def search(die, gmin=GMIN_STEPS[0], log=print):
    """Solve codes from 7 down for the checkerboard until its first failing code, then for the inverse.

    The inverse needs no code below the checkerboard's first failure, since
    the search stops there. Only one ngspice process runs at a time, because
    each holds about 1.5 GB. Returns the outcomes as {(code, pattern): bool}
    and the operating points by the same key.
    """
    outcomes, points, lowest = {}, {}, 0
    for pattern in PATTERNS:
        session = Session(die, pattern, gmin, log=log)
        try:
            for code in CODES:
                if code < lowest:
                    break
                point, session = solve_intact(session, code, log)
                outcomes[(code, pattern)] = point.intact
                points[(code, pattern)] = point
                state = "intact" if point.intact else f"{len(point.failed)} cells lost"
                log(f"code {code} pattern {pattern}: VVDD {point.vvdd:.4f} V, VVSS {point.vvss:.4f} V, "
                    f"cell {point.vvdd - point.vvss:.4f} V, {state}, gmin {point.gmin:g}")
                if not point.intact:
                    lowest = max(lowest, code)
                    break
        finally:
            session.close()
    return outcomes, points


def _storage_end(path):
    """Last row of a wrdata file of storage nodes, as {q_r_c: volts}."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise RetentionError(f"{path} is empty")
    last = [float(value) for value in rows[-1]]
    names = [vector[len("v(xcore."):-1] for vector in storage_nodes()]
    if len(last) != 2 * len(names):
        raise RetentionError(f"{path} has {len(last)} columns, not {2 * len(names)}")
    return dict(zip(names, last[1::2]))


def currents(session, code):
    """Supply currents from a short transient that starts at the operating point.

    Every current is what flows out of a block's VSS into ground: the core
    (cells, replica column, header, footer, clamps, decoupling), the ladder
    and the mux. Follower and switch currents are device probes.
    """
    die, retention = session.die, session.retention
    title = "retention" if retention else "ungated"
    name = f"{title} transient, code {code}"
    session.set_code(code)
    storage = f"storage_{title}_{code}.txt"
    commands = [f"tran {TRAN_STEP_NS}n {TRAN_STOP_NS}n"]
    for key, vector in [("i_core", "i(vss_core)"), ("i_ladder", "i(vss_ladder)"),
                        ("i_mux", "i(vss_mux)")] + list(PROBES.items()):
        commands.append(f"meas tran {key} avg {vector} from={TRAN_FROM_NS}n to={TRAN_STOP_NS}n")
    for node in ("vvdd", "vvss", "slp"):
        commands.append(f"meas tran end_{node} find v({node}) at={TRAN_STOP_NS}n")
    commands.append(f"wrdata {storage} " + " ".join(storage_nodes()))
    text = session.run(commands)
    if FALLBACK.search(text) or SINGULAR.search(text):
        raise NoConvergence(f"{name}: the transient's operating point was singular or fell back to a transient op")
    values = parse_printed(text)
    needed = ["i_core", "i_ladder", "i_mux", "end_vvdd", "end_vvss", "end_slp"] + list(PROBES)
    absent = [key for key in needed if key not in values]
    if absent:
        raise RetentionError(f"{name}: no measure for {', '.join(absent)}")

    slp = values["end_slp"]
    if retention and slp < 0.9 * die.vdd or not retention and slp > 0.1 * die.vdd:
        raise RetentionError(f"{name}: SLP at {slp:.3f} V, not in the {title} state")

    nodes = _storage_end(die.folder / storage)
    failed = failing_cells(nodes, 0, values["end_vvdd"], values["end_vvss"], ROWS, COLUMNS)
    if failed:
        stepped = " after gmin stepping" if "gmin stepping" in text.lower() else ""
        raise CellsLost(f"{name}: {len(failed)} cells lost their bit in the transient{stepped}")

    # ammeters run from each VSS node to ground, so current out of a block reads positive
    result = {
        "core": values["i_core"],
        "ladder": values["i_ladder"],
        "mux": values["i_mux"],
        "vvdd": values["end_vvdd"],
        "vvss": values["end_vvss"],
        # ngspice gives [id] positive in each device's own conducting direction,
        # VDD to VVDD for vclamp and header, VVSS to VSS for gclamp and footer
        "vclamp": values["vclamp"],
        "header": values["header"],
        "gclamp": values["gclamp"],
        "footer": values["footer"],
    }
    for key in ("core", "ladder", "mux"):
        if not math.isfinite(result[key]) or result[key] <= 0:
            raise RetentionError(f"{name}: {key} current {result[key]:.3g} A has the wrong sign")
    return result


def follower_share(follower, switch):
    """Share of a rail's current that its follower carries."""
    total = follower + switch
    if not total > 0:
        raise RetentionError(f"follower {follower:.3g} A and switch {switch:.3g} A carry no current")
    return follower / total


# Largest tap difference between the two patterns' runs; both runs must draw the same die
TAP_MATCH_V = 1e-4


def check_same_die(points):
    """The ladder taps depend on the die and not on the pattern, so both sessions must agree."""
    for code in range(8):
        if (code, 0) not in points or (code, 1) not in points:
            continue
        first, second = points[(code, 0)].values, points[(code, 1)].values
        worst = max(abs(first[tap] - second[tap]) for tap in TAPS)
        if worst > TAP_MATCH_V:
            raise RetentionError(f"code {code}: taps differ by {worst * 1e3:.3f} mV between the patterns' runs")


def search_die(die, log=print):
    """Search the die in DC at the search conditions; returns (code, error flag, outcomes, points)."""
    from tools.run_search import run_search

    searched = die.at(SEARCH_VDD, SEARCH_TEMP, die.folder / "search_conditions")
    log(f"searching at {searched.vdd} V, {searched.temp} C")
    outcomes, points = search(searched, log=log)
    check_same_die(points)
    code, error = run_search(outcomes, die.folder / "search")
    log(f"search kept code {code}, error flag {error}")
    return code, error, outcomes, points


def solve_intact(session, code, log=print):
    """Operating point at a code, solved again from its own rails where cells look lost.

    Newton iteration from the general starting guess can end on the
    metastable point of every cell although each cell is still bistable
    there. A second deck starts the pattern at the failed solution's rails,
    and its answer stands, whichever it is. The first session is closed
    before the second starts. Returns the point and the open session.
    """
    point = solve(session, code)
    if point.intact:
        return point, session
    guess = (point.vvdd, point.vvss)
    log(f"code {code} pattern {point.pattern}: {len(point.failed)} cells lost, "
        f"solving again from {guess[0]:.3f} V and {guess[1]:.3f} V")
    die, pattern, say = session.die, session.pattern, session.say
    session.close()
    again = Session(die, pattern, point.gmin, say, guess=guess, tag=f"_from_code{code}", first_code=code)
    try:
        return solve(again, code), again
    except Exception:
        again.close()
        raise
