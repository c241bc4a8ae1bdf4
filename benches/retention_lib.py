"""Retention operating points of the whole macro."""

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

from tools.intact import TOLERANCE, IntactError, failing_cells, pattern_bit  # noqa: E402

MACRO = ROOT / "spice" / "sh_macro.spice"
CORE = ROOT / "spice" / "sh_core.spice"
DECAP_INSTANCE = "xraildecap"
LEVELS = [ROOT / "build" / "levels" / "sh_retctl.spice", ROOT / "build" / "levels" / "sh_ctrl.spice"]
ROWS = COLUMNS = 16
BITS = 16
CODES = range(7, -1, -1)
PATTERNS = (0, 1)

# The search runs at the lowest supply and the highest temperature of use. The
# taps scale with VDD, and a cold die's rails have not been pulled in by leakage
DEFAULT_SEARCH_VDD = 1.62
SEARCH_TEMP = 125.0

# Supply range of use; the low end is where the hold SNM of a 1.98 V corner is checked again
LOW_VDD = 1.62
HIGH_VDD = 1.98

# Lowest gmin first. A point whose Newton iteration fails moves one decade up; at
# the floor gmin is far below the femtoampere leakage of a cold cell. The steps stop
# at 1e-18, since 1e-16 already moved the rails at -40 C by hundreds of millivolts
DEFAULT_GMIN_FLOOR = 1e-20
GMIN_DECADES = 3

# Recorded runs outside CI can move the search supply or the gmin floor through these
# variables. Unset or empty, the defaults above hold
SEARCH_VDD_VARIABLE = "RETENTION_SEARCH_VDD"
GMIN_FLOOR_VARIABLE = "RETENTION_GMIN_FLOOR"


class SettingError(ValueError):
    """A recorded-run variable that holds no usable value."""


def _setting_number(environment, name):
    text = environment.get(name, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise SettingError(f"{name}={text!r} is not a finite number")
    return value


def recorded_settings(environment):
    """Search supply and gmin steps, from the recorded-run variables or the defaults.

    The search supply must lie in the range of use. The gmin floor may only
    go down, because a floor above the default would let the figures rest on gmin.
    """
    search_vdd = _setting_number(environment, SEARCH_VDD_VARIABLE)
    if search_vdd is None:
        search_vdd = DEFAULT_SEARCH_VDD
    elif not LOW_VDD <= search_vdd <= HIGH_VDD:
        raise SettingError(f"{SEARCH_VDD_VARIABLE}={search_vdd:g} is outside {LOW_VDD:g} to {HIGH_VDD:g} V")
    floor = _setting_number(environment, GMIN_FLOOR_VARIABLE)
    if floor is None:
        floor = DEFAULT_GMIN_FLOOR
    elif not 0 < floor <= DEFAULT_GMIN_FLOOR:
        raise SettingError(f"{GMIN_FLOOR_VARIABLE}={floor:g} must be above 0 and at most {DEFAULT_GMIN_FLOOR:g} S")
    # round each step so that the default floor gives exactly 1e-20, 1e-19 and 1e-18
    return search_vdd, tuple(float(f"{floor * 10 ** decade:.12g}") for decade in range(GMIN_DECADES))


def settings_note(search_vdd, gmin_steps):
    """One line that names the settings in force where they differ from the defaults, or None."""
    moved = []
    if search_vdd != DEFAULT_SEARCH_VDD:
        moved.append(f"search at {search_vdd:g} V ({SEARCH_VDD_VARIABLE})")
    if gmin_steps[0] != DEFAULT_GMIN_FLOOR:
        moved.append(f"gmin floor {gmin_steps[0]:g} S ({GMIN_FLOOR_VARIABLE})")
    return "recorded-run settings: " + ", ".join(moved) if moved else None


try:
    SEARCH_VDD, GMIN_STEPS = recorded_settings(os.environ)
except SettingError as error:
    raise SystemExit(f"retention_lib: {error}") from None
GMIN_FLOOR = GMIN_STEPS[0]
SETTINGS_NOTE = settings_note(SEARCH_VDD, GMIN_STEPS)

# Largest move of a judged voltage when gmin is one decade lower
GMIN_SHIFT_LIMIT_V = 1e-3

# Newton stops within 1 mV of the answer at the default reltol on this deck,
# which is as large as the gmin bound, so the points are solved tighter
RELTOL = 1e-5

# At -40 C the stack nodes of the control flop between off devices carry about 1e-20 S,
# and Newton iteration moves them by tens of microvolts to the end, so they never meet the
# default 1 uV. An absolute tolerance of 0.1 mV is still a tenth of the gmin bound
VNTOL = 1e-4
ITERATIONS = 400

# Below 0 C Newton iteration finds no operating point at the gmin floor, so points relax
# on a core without its rail decoupling: a transient op from the nodeset state over
# RELAX_START_S, then a transient to RELAX_STOP_S whose last step is the point. Steps
# longer than RELAX_STEP_S made Newton iteration fail over and over on half of the cold
# dice, and 1 s steps did so again. The 1 s start settles the fast nodes and leaves the
# rails, whose time constant is tens of seconds, to the transient. The rails of 80 cold
# holds came within 0.1 mV of their 400 s values by 163 s (design notes, Step-capped
# relaxation)
RELAX_BELOW_C = 0.0
RELAX_START_S = 1.0
RELAX_STEP_S = 0.2
RELAX_STOP_S = 300.0

# A relaxation has settled when no printed node moved by more than this over the
# second half of its transient, a tenth of the gmin bound. One that has not runs once
# more for RELAX_LONGER times as long: in the same 80 holds ss die 1's checkerboard
# came within 0.1 mV of its end only after 163 s
SETTLE_V = 1e-4
RELAX_LONGER = 3
ITERATIONS_LINE = re.compile(r"^\s*Total iterations\s*=\s*(\d+)", re.M)
SETTLED = re.compile(r"transient op finished successfully", re.I)
# Index of the last and first kept step of a relaxation's transient, as ngspice vectors
LAST_STEP = "relax_last"
FIRST_STEP = "0"


def relaxes(die):
    """Whether the die's operating points relax rather than solve by Newton iteration."""
    return die.temp < RELAX_BELOW_C


def relaxation_core(die):
    """sh_core without its rail decoupling, written into the die's folder for relaxed decks.

    The decoupling devices carry no DC current but their junction leakage (the kit's
    models have no gate current), yet their 15 pF on the rails against femtoamperes
    at -40 C make the relaxation take thousands of seconds to settle.
    """
    text = CORE.read_text()
    lines = [line for line in text.splitlines() if line.split()[:1] == [DECAP_INSTANCE]]
    if len(lines) != 1:
        raise RetentionError(f"{CORE} holds {len(lines)} instances {DECAP_INSTANCE}, not one")
    path = die.folder / "sh_core_relaxed.spice"
    path.write_text(text.replace(lines[0] + "\n", "* rail decoupling left out for the relaxation\n", 1))
    return path


INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.M | re.I)


def relaxation_macro(die, path=MACRO):
    """sh_macro on the relaxed core, written into the die's folder, its other includes made absolute."""
    core = relaxation_core(die)

    def placed(found):
        target = (Path(path).parent / found.group(1)).resolve()
        return f'.include "{core if target == CORE.resolve() else target}"'

    text = INCLUDE.sub(placed, Path(path).read_text())
    if str(core) not in text:
        raise RetentionError(f"{path} does not include {CORE.name}, so its core can't be relaxed")
    relaxed = die.folder / "sh_macro_relaxed.spice"
    relaxed.write_text(text)
    return relaxed


def relaxation_start(stop=RELAX_START_S, steps=50):
    """ngspice command that makes the transient's own operating point a transient op from the nodeset state."""
    if stop <= 0 or steps < 1:
        raise RetentionError(f"relaxation start of {stop:g} s in {steps} steps")
    return f"optran 1 0 0 {stop / steps:g} {stop:g} 0"


def relaxation_commands(stop=RELAX_STOP_S, step=RELAX_STEP_S):
    """ngspice commands of a relaxation: the transient, keeping its second half, and the last step's index."""
    if stop <= 0 or step <= 0 or step > stop / 100:
        raise RetentionError(f"relaxation of {stop:g} s in steps of {step:g} s")
    return [f"tran {step:g} {stop:g} {stop / 2:g} {step:g}", f"let {LAST_STEP} = length(time) - 1"]


def relaxed_values(text, vectors, name):
    """The last step's value of each vector, after checking that each had settled.

    The printed lines carry each vector at the last and first kept step of the
    transient, which is its second half.
    """
    printed = parse_printed(text)
    last, first = {}, {}
    for vector in vectors:
        end, start = f"{vector}[{LAST_STEP}]", f"{vector}[{FIRST_STEP}]"
        if end not in printed or start not in printed:
            raise RetentionError(f"{name}: no value for {vector} at the end of the relaxation")
        last[vector], first[vector] = printed[end], printed[start]
    moved = max(vectors, key=lambda vector: abs(last[vector] - first[vector]))
    if abs(last[moved] - first[moved]) > SETTLE_V:
        raise Unsettled(f"{name}: the relaxation did not settle, {moved} moved "
                        f"{(last[moved] - first[moved]) * 1e3:.3f} mV over the second half of its transient")
    return last


def total_iterations(text):
    """ngspice's running count of Newton iterations from the output of rusage totiter."""
    found = ITERATIONS_LINE.search(text)
    if not found:
        raise RetentionError("ngspice printed no iteration count")
    return int(found.group(1))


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

# Lines that end a run
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|undefined parameter|"
    r"could not find a valid modelname|no such vector|timestep too small|"
    r"is not a valid .* line|unknown (device|parameter)|no such device",
    re.I | re.M,
)
FALLBACK = re.compile(r"transient op", re.I)

# Newton iteration with ngspice's gmin stepping and nothing after it. Its source stepping
# and transient op took about 23 s of each failed point (sf die 1, code 0 at 125 C: 40.8 s
# against 17.8 s), and no point they gave stood: the transient op counts as no convergence,
# and in the sign-off run on commit cea4542 source stepping finished once in 100 dice, at a
# code that the other pattern lost (sf die 18, code 0). A failed point is seeded again or
# moves gmin up, as before
NEWTON_ONLY = "optran 1 1 0 0 1 0"
NO_POINT = re.compile(r"operating point could not be simulated|too many iterations without convergence", re.I)
STEPPED = re.compile(r"gmin stepping|source stepping", re.I)

# At -40 C and gmin 1e-20 a stack node inside the control flop, with both devices off,
# can leave the matrix singular; the point is then solved again at a larger gmin
SINGULAR = re.compile(r"singular matrix", re.I)
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)

# Slave and master latch of the retention flop in the state that a clock edge with
# RET high leaves behind (extracted layout of sky130_fd_sc_hd__dfrtp_1)
FLOP = "xretctl.xflop"
FLOP_STATE = {"a_1108_47": 1, "a_1270_413": 1, "a_1283_21": 0, "a_448_47": 0, "a_543_47": 0, "a_761_289": 1}

# Follower and switch currents, each finger of the vclamp on its own
VCLAMP_FINGERS = 16
PROBES = {
    **{f"vclamp{k}": f"@m.xcore.xvclamp.xmvf{k}.msky130_fd_pr__nfet_03v3_nvt[id]" for k in range(VCLAMP_FINGERS)},
    "header": "@m.xcore.xheader.xmhdr.msky130_fd_pr__pfet_01v8[id]",
    "gclamp": "@m.xcore.xgclamp.xmgf.msky130_fd_pr__pfet_01v8_lvt[id]",
    "footer": "@m.xcore.xfooter.xmftt.msky130_fd_pr__nfet_01v8[id]",
}

# Input flops of sh_ctrl (kit dfxtp_1 and dfxbp_1, slave node a_891_413 in their extracted layout)
INPUT_FLOPS = ["xfen", "xfwe", *(f"xfa{bit}" for bit in range(4)), *(f"xfd{bit}" for bit in range(BITS))]

# Nets that a stopped clock leaves low in the macro, and latch outputs that must sit at a rail
HELD_LOW = [f"wl{row}" for row in range(ROWS)] + ["rwl", "wlen", "wen", "pchb"]
LATCHED = ([f"dout{bit}" for bit in range(BITS)] + [f"dq{bit}" for bit in range(BITS)]
           + [f"aq{bit}" for bit in range(4)] + ["xctrl.act", "sae"])


class RetentionError(RuntimeError):
    """A retention run that gave no usable answer."""


class NoConvergence(RetentionError):
    """An operating point that ngspice did not reach by Newton iteration."""


class Singular(RetentionError):
    """An operating point whose matrix ngspice found singular."""


class FalseLadder(RetentionError):
    """An operating point whose ladder taps lie outside the supply or out of order."""


class ControlLost(RetentionError):
    """An operating point whose retention flop came out cleared."""


class CellsLost(RetentionError):
    """A transient whose operating point did not hold the pattern."""


class Unsettled(RetentionError):
    """A relaxation whose nodes still moved over the second half of its transient."""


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
    corner: str = ""
    override: bool = False

    def at(self, vdd, temp, folder):
        """The same die at another supply and temperature, in a folder of its own."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return replace(self, vdd=vdd, temp=temp, folder=folder, override=True)

    @property
    def nominal(self):
        return not self.seed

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
            corner=os.environ.get("SIGNOFF_CORNER", ""),
        )
        for path in (die.header, die.netlist, MACRO, *LEVELS):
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
    reseeded: bool = False
    relaxed: bool = False

    @property
    def vvdd(self):
        return self.values["v(vvdd)"]

    @property
    def vvss(self):
        return self.values["v(vvss)"]

    @property
    def cell(self):
        return self.vvdd - self.vvss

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


def block_name(instance):
    """Ammeter group of a macro instance: its name without the x and the bit number."""
    name = re.sub(r"\d+$", "", instance.lower())
    return name[1:] if name.startswith("x") else name


def macro_lines(path=MACRO):
    """sh_macro's body at the top level, each block's VSS on a net of its own.

    Returns the lines, the block names, and the macro's port list. Capacitors
    keep VSS as node 0, since they carry no DC current.
    """
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+sh_macro\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise RetentionError(f"{path} holds no sh_macro")
    ports = found.group(1).lower().split()
    if "vdd" not in ports or "vss" not in ports:
        raise RetentionError("sh_macro has no VDD or VSS port")

    # join continuation lines
    cards = []
    for line in found.group(2).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise RetentionError("sh_macro begins with a continuation line")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)

    lines, blocks = [], []
    for card in cards:
        words = card.lower().split()
        kind = words[0][0]
        if kind == "x":
            group = block_name(words[0])
            if group not in blocks and "vss" in words[1:-1]:
                blocks.append(group)
            nodes = [f"vss_{group}" if node == "vss" else node for node in words[1:-1]]
            lines.append(" ".join([words[0]] + nodes + [words[-1]]))
        elif kind == "c":
            lines.append(" ".join("0" if word == "vss" else word for word in words))
        else:
            raise RetentionError(f"sh_macro holds a line that the bench can't place: {card[:60]!r}")
    return lines, blocks, ports


# Starting guess for the rails as shares of VDD; the high side must also sit in the
# right basin of a cell whose rails are VDD and VSS, for the ungated run
GUESS_VVDD = 0.75
GUESS_VVSS = 0.03


def rails_guess(die, retention=True, guess=None):
    if guess is not None:
        return guess
    return (GUESS_VVDD * die.vdd, GUESS_VVSS * die.vdd) if retention else (die.vdd, 0.0)


# A Newton deck holds its pattern with one hold element per cell in place of nodesets.
# Each drives current into the cell's high side only while the cell's own differential
# is below HOLD_SHARE of the cell voltage, and is exactly zero, with zero conductance,
# above it. A cell judged intact has both nodes within TOLERANCE of their rails, so its
# differential is at least 0.8 of the cell voltage and its element carries nothing: every
# point with all cells intact solves the circuit without the elements. With a cell's
# differential at zero its element drives 1 mA at a 0.2 V cell voltage and more above it,
# far above any cell device's on-current, so a bistable cell has no solution below
# HOLD_SHARE, and a cell found there is monostable at its rails. 256 nodesets cost ngspice
# a scan of every node on each early Newton iteration, 80 % of a search point, and left
# some cells on their metastable point. On the nominal tt die 1e-5 to 1e-3 S gave the same
# 16 points and iteration counts, and on the nominal fs die 1e-2 S the same points as
# 1e-4 S at codes 7 and 1; Newton iteration failed below 1e-5 S
HOLD_SHARE = 0.5
HOLD_SIEMENS = 1e-2
if not HOLD_SHARE < 1 - 2 * TOLERANCE:
    raise RuntimeError("the hold elements would conduct at a point judged intact")


def hold_sign(pattern):
    """Level of the hold_sign source for a pattern: +1 holds the checkerboard, -1 its inverse."""
    if pattern not in PATTERNS:
        raise RetentionError(f"pattern {pattern!r} is neither 0 nor 1")
    return 1 if pattern == 0 else -1


def hold_lines(pattern, share=HOLD_SHARE, siemens=HOLD_SIEMENS):
    """The hold_sign source and one hold element per cell, for a Newton deck."""
    lines = [f"vhold_sign hold_sign 0 {hold_sign(pattern)}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            sign = f"({1 if pattern_bit(row, column, 0) else -1}*v(hold_sign))"
            q, qb = f"xcore.q_{row}_{column}", f"xcore.qb_{row}_{column}"
            short = f"{share:g}*(v(vvdd)-v(vvss))-{sign}*(v({q})-v({qb}))"
            lines.append(f"bhold_{row}_{column} {qb} {q} i={sign}*{siemens:g}*uramp({short})")
    return lines


# The control flop's two latches, high node first, in the retention state of FLOP_STATE.
# gmin stepping after a failed Newton iteration cleared this flop on some dice, so a Newton
# deck holds each latch as it holds a cell, against VDD, and a point whose latch stands
# below HOLD_SHARE of VDD has lost its control
FLOP_LATCHES = [("a_1108_47", "a_1283_21"), ("a_761_289", "a_543_47")]


def holds_pattern(die, kind):
    """Whether a deck holds its pattern with hold elements: Newton decks of the array."""
    return kind == "array" and not relaxes(die)


def flop_hold_lines(share=HOLD_SHARE, siemens=HOLD_SIEMENS):
    lines = []
    for high, low in FLOP_LATCHES:
        high, low = f"{FLOP}.{high}", f"{FLOP}.{low}"
        lines.append(f"bhold_{high.replace('.', '_')} {low} {high} "
                     f"i={siemens:g}*uramp({share:g}*v(vdd)-(v({high})-v({low})))")
    return lines


def flop_latch_vectors():
    return [f"v({FLOP}.{node})" for pair in FLOP_LATCHES for node in pair]


def check_flop_latches(die, values, name, share=HOLD_SHARE):
    """Fail a point whose control flop leans on its hold elements."""
    for high, low in FLOP_LATCHES:
        split = values[f"v({FLOP}.{high})"] - values[f"v({FLOP}.{low})"]
        if not split > share * die.vdd:
            raise ControlLost(f"{name}: control flop latch {high} stands {split:.3f} V above {low}, "
                              f"below {share:g} of VDD")


def pattern_nodesets(pattern, high, low):
    """One nodeset per cell, on Q; the cell's own inverter sets QB."""
    lines = [f".nodeset v(vvdd)={high:.4g} v(vvss)={low:.4g}"]
    for row in range(ROWS):
        values = []
        for column in range(COLUMNS):
            bit = pattern_bit(row, column, pattern)
            values.append(f"v(xcore.q_{row}_{column})={high if bit else low:.4g}")
        lines.append(".nodeset " + " ".join(values))
    return lines


def source(name, volts):
    """A DC input through the bench source impedance."""
    return [f"v{name}_source {name}_source 0 {volts:g}", f"r{name}_source {name}_source {name} {SOURCE_OHMS}"]


def array_lines():
    """The array with its rails, ladder, mux, retention control and the stages that face it.

    The search runs on this, since a nodeset costs a scan of every node of
    the deck on each Newton iteration and the whole macro has 12,670. PCHB and
    the word line driver inputs sit at the levels that a stopped CLK gives them
    in the macro.
    """
    taps = " ".join([f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)])
    bitlines = " ".join([f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)])
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [f"xladder vdd vss_ladder {taps} sh_ladder",
             f"xtrimmux trim0 trim1 trim2 {taps} vgp vgn vdd vss_trimmux sh_trimmux",
             "xretctl clk ret slp slpb vdd vss_retctl sh_retctl"]
    lines += [f"xwldrv{r} idle idle wl{r} vdd vss_wldrv sh_wldrv" for r in range(ROWS)]
    lines += ["xrwldrv idle idle rwl vdd vss_wldrv sh_wldrv"]
    lines += [f"xprecharge{c} idle bl{c} blb{c} vdd sh_precharge" for c in range(COLUMNS)]
    lines += ["xreplica rwl rbl idle sae vdd vss_replica sh_replica",
              f"xcore {bitlines} {wordlines} rwl rbl slp slpb vgp vgn vvdd vvss vdd vss_core sh_core"]
    return lines, ["core", "ladder", "trimmux", "retctl", "wldrv", "replica"]


KINDS = ("array", "macro")


def deck(die, pattern, gmin, retention=True, guess=None, first_code=7, kind="macro", tap_guess=None,
         cell_hold=None):
    """The array or the whole macro in retention (or with RET low), CLK stopped, one pattern held.

    tap_guess gives the ladder taps and the mux outputs of first_code as
    nodesets; by default every deck but a held one gets it. cell_hold holds
    the cells with hold elements instead of nodesets, by default in every
    Newton deck of the array, which also holds its control flop so.
    """
    if kind not in KINDS:
        raise RetentionError(f"unknown deck {kind!r}")
    if kind == "macro":
        body, blocks, ports = macro_lines()
    else:
        body, blocks = array_lines()
    lines = [
        f"* {'retention' if retention else 'ungated'} {kind}, pattern {pattern}",
        f".include {die.header}",
        *die.condition_lines,
        f".include {die.netlist}",
        *(f".include {path}" for path in LEVELS),
        f".include {ROOT / 'spice' / 'sh_rowdec.spice'}",
        f".include {relaxation_core(die) if relaxes(die) else CORE}",
        f".option gmin={gmin:g} reltol={RELTOL:g} vntol={VNTOL:g} klu itl1={ITERATIONS}",
        "",
        "* supply, an ammeter on each block's VSS",
        "vsupply vdd 0 {vdd}",
    ]
    # An ammeter on the VDD of every block as well left the op to gmin stepping, which
    # cleared the control flop, although each alone converged as before
    for block in blocks:
        lines.append(f"vss_meas_{block} vss_{block} 0 0")

    # bench inputs, CLK stopped low
    lines += ["", "* inputs through the bench source impedance"]
    lines += source("ret", die.vdd if retention else 0.0)
    lines += source("clk", 0.0)
    for bit in range(3):
        lines += source(f"trim{bit}", die.vdd if (first_code >> bit) & 1 else 0.0)
    if kind == "array":
        lines += source("idle", 0.0)
    else:
        lines += source("en", 0.0)
        lines += source("we", 0.0)
        for bit in range(4):
            lines += source(f"addr{bit}", 0.0)
        for bit in range(BITS):
            lines += source(f"din{bit}", 0.0)
        inputs = {"clk", "en", "we", "ret", *(f"addr{bit}" for bit in range(4)),
                  *(f"din{bit}" for bit in range(BITS)), *(f"trim{bit}" for bit in range(3))}
        outputs = {f"dout{bit}" for bit in range(BITS)}
        unplaced = set(ports) - inputs - outputs - {"vdd", "vss"}
        if unplaced:
            raise RetentionError(f"sh_macro has ports that the bench does not drive: {', '.join(sorted(unplaced))}")

    # DOUT feeds only gates outside the macro, which carry no DC current
    lines += ["", f"* {'macro, one level down' if kind == 'macro' else 'array and the stages that face it'}",
              *body, "", "* stored pattern"]
    high, low = rails_guess(die, retention, guess)
    newton_array = holds_pattern(die, kind)
    held = newton_array if cell_hold is None else cell_hold
    if held:
        lines += [f".nodeset v(vvdd)={high:.4g} v(vvss)={low:.4g}", *hold_lines(pattern)]
    else:
        lines += pattern_nodesets(pattern, high, low)

    # Without a guess for the mux outputs, Newton iteration failed at ss, 125 C and gmin
    # stepping then walked the control flop into its cleared state. A held deck keeps its
    # flop with hold elements, and there the guess at code 7's taps made Newton iteration
    # fail at code 2 (ss die 7), so it gets the guess only when seeded again at a code
    if tap_guess is None:
        tap_guess = not held
    if tap_guess:
        taps = ladder_guess(die.netlist, die.vdd)
        lines += ["", "* ladder taps and mux outputs, starting guess only",
                  ".nodeset " + " ".join(f"v({tap})={volts:.4g}" for tap, volts in taps.items()),
                  f".nodeset v(vgp)={taps[f'p{first_code}']:.4g} v(vgn)={taps[f'n{first_code}']:.4g}"]
    # The DOUT latches and the input flops hold their last values, which Newton iteration
    # otherwise leaves metastable. Every input sits low, so each flop's slave node holds 0
    if kind == "macro":
        lines += ["", "* DOUT latches and input flops holding 0",
                  ".nodeset " + " ".join(f"v(xsense{bit}.m)={die.vdd:g}" for bit in range(BITS)),
                  ".nodeset " + " ".join(f"v(xctrl.{flop}.a_891_413)=0" for flop in INPUT_FLOPS)]
    if retention:
        lines += ["", "* retention state of the control flop"]
        lines += _nodeset_lines(flop_levels(die.vdd))
        if newton_array:
            lines += flop_hold_lines()
    lines += [".end"]
    return "\n".join(lines) + "\n", blocks


def flop_levels(vdd):
    """The retention state of the control flop and its drivers as logic levels."""
    levels = {f"{FLOP}.{node}": vdd if level else 0.0 for node, level in FLOP_STATE.items()}
    levels.update({"xretctl.slpq": vdd, "slp": vdd, "slpb": 0.0})
    return levels


def _nodeset_lines(volts, per_line=8):
    items = [f"v({node})={value:.7g}" for node, value in volts.items()]
    return [".nodeset " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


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


def logic_nets(kind):
    """Nets held low and latch outputs of a deck."""
    if kind == "macro":
        return HELD_LOW, LATCHED
    return [f"wl{row}" for row in range(ROWS)] + ["rwl"], ["sae"]
DONE = "@@done@@"


def _print_lines(vectors, per_line=16):
    return ["print " + " ".join(vectors[index:index + per_line]) for index in range(0, len(vectors), per_line)]


class Session:
    """One ngspice process in pipe mode on a retention deck, held or with one pattern's nodesets."""

    def __init__(self, die, pattern, gmin, log=print, retention=True, guess=None, tag="", first_code=7,
                 kind="array", tap_guess=None, cell_hold=None):
        self.die, self.pattern, self.gmin, self.say = die, pattern, gmin, log
        self.relax, self.relax_stop, self.iterations = relaxes(die), None, None
        self.retention, self.first_code, self.kind = retention, first_code, kind
        self.held = holds_pattern(die, kind) if cell_hold is None else cell_hold
        self.latches = flop_latch_vectors() if holds_pattern(die, kind) and retention else []
        shown = "" if self.held else f"_pattern{pattern}"
        self.name = f"{'retention' if retention else 'ungated'}_{kind}{shown}{tag}"
        self.path = die.folder / f"{self.name}.sp"
        self.tap_guess = not self.held if tap_guess is None else tap_guess
        text, self.blocks = deck(die, pattern, gmin, retention, guess, first_code, kind, self.tap_guess,
                                 self.held)
        self.path.write_text(text)
        self.held_low, self.latched = logic_nets(kind)
        self.logic = [f"v({net})" for net in self.held_low + self.latched]
        self.ammeters = ["i(vsupply)"] + [f"i(vss_meas_{block})" for block in self.blocks]
        self.log = open(die.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.path.name], cwd=die.folder, env=spice_environment(die), text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.code = None
        self.run(["save " + " ".join(RAILS + TAPS + self.logic + self.latches + self.ammeters + list(PROBES.values())
                                     + storage_nodes())])
        if self.relax:
            self.run([relaxation_start()])
            self.relax_stop = RELAX_STOP_S
        else:
            self.run([NEWTON_ONLY])

    def run(self, commands, check=True):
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
        if check and FATAL.search(text):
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
            commands.append(f"alter vtrim{bit}_source dc={level:g}")
        self.run(commands)
        self.code = code

    def set_pattern(self, pattern):
        """Hold the other pattern; a relaxed session keeps the pattern of its nodesets."""
        if pattern == self.pattern:
            return
        if not self.held:
            raise RetentionError(f"{self.name}: a deck with nodesets holds pattern {self.pattern} alone")
        self.run([f"alter vhold_sign dc={hold_sign(pattern)}"])
        self.pattern = pattern

    def set_gmin(self, gmin):
        self.run([f"option gmin={gmin:g}"])
        self.gmin = gmin

    def operating_point(self):
        """Solve the operating point and check the control, the ladder and the periphery."""
        vectors = RAILS + TAPS + self.logic + self.latches + storage_nodes()
        name = f"{self.name}, code {self.code}"
        if not self.relax:
            text = self.run(["op"] + _print_lines(vectors), check=False)
            values = judge_point(self.die, text, vectors, self.retention, name, self.gmin, self.log.name)
        else:
            values = self.relax_point(vectors, name)
        if self.latches:
            check_flop_latches(self.die, values, name)
        check_periphery(self.die, values, name, self.held_low, self.latched)
        return values

    def relax_point(self, vectors, name):
        """The end of a relaxation, run once more RELAX_LONGER times as long where it has not settled."""
        self.relax_stop = RELAX_STOP_S
        while True:
            # the transient keeps every saved vector over its second half, so its plot goes once read
            before = total_iterations(self.run(["rusage totiter"]))
            shown = [f"{vector}[{step}]" for vector in vectors for step in (LAST_STEP, FIRST_STEP)]
            text = self.run(relaxation_commands(self.relax_stop) + _print_lines(shown), check=False)
            self.iterations = total_iterations(self.run(["rusage totiter", "destroy all"])) - before
            try:
                return judge_point(self.die, text, vectors, self.retention, name, self.gmin, self.log.name, True)
            except Unsettled as error:
                if self.relax_stop > RELAX_STOP_S:
                    raise
                self.say(f"{error}, so it runs again for {RELAX_LONGER * RELAX_STOP_S:g} s")
                self.relax_stop = RELAX_LONGER * RELAX_STOP_S

    def currents(self, code):
        """Supply currents from a short transient that starts at the operating point."""
        return currents(self, code)


def judge_point(die, text, vectors, retention, name, gmin, log="the log", relaxed=False):
    """Values of an operating point's log, or the error that voids it.

    A relaxed point must finish the transient op that starts its transient,
    and every printed node must have settled over the transient's second
    half. Its start may warn of a singular matrix at the cold stack node,
    which the transient's own capacitance then removes, so that warning does
    not void it.

    ngspice's fallback to a transient op is no convergence, which a larger
    gmin may mend. A singular matrix fails at once: at -40 C the stack node
    of the retention flop's slave latch is singular at every gmin that leaves
    the rails alone, and each try costs a minute.
    """
    if relaxed:
        if not SETTLED.search(text):
            raise NoConvergence(f"{name}: the relaxation's start did not finish at gmin {gmin:g}")
    elif SINGULAR.search(text):
        node = re.search(r"singular matrix:\s*check node (\S+)", text, re.I)
        where = f" at node {node.group(1)}" if node else ""
        raise Singular(f"{name}: singular matrix{where} at gmin {gmin:g}")
    elif FALLBACK.search(text):
        raise NoConvergence(f"{name}: Newton iteration failed at gmin {gmin:g} and ngspice fell back to a "
                            "transient op")
    elif NO_POINT.search(text):
        raise NoConvergence(f"{name}: Newton iteration and gmin stepping failed at gmin {gmin:g}")
    if FATAL.search(text):
        raise RetentionError(f"{name}: ngspice reported an error, see {log}")
    if relaxed:
        values = relaxed_values(text, vectors, name)
    else:
        values = parse_printed(text)
        absent = [vector for vector in vectors if vector not in values]
        if absent:
            raise RetentionError(f"{name}: no value for {', '.join(absent[:4])}")
    try:
        check_control(die, values, retention, name)
    except RetentionError as error:
        stepped = " after gmin stepping" if STEPPED.search(text) else ""
        raise ControlLost(f"{error}{stepped}") from None
    check_ladder(die, values, name)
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
            raise FalseLadder(f"{name}: ladder tap at {tap:.3f} V, outside the supply")
    if any(b <= a for a, b in zip(ptaps, ptaps[1:])) or any(b >= a for a, b in zip(ntaps, ntaps[1:])):
        raise FalseLadder(f"{name}: ladder taps out of order")


def check_periphery(die, values, name, held_low=HELD_LOW, latched=LATCHED):
    """Word lines, precharge and write enable low, every latch output at a rail.

    A latch left on its metastable point by the operating point would draw a
    crowbar current that the whole macro's figure would count.
    """
    low, high = 0.1 * die.vdd, 0.9 * die.vdd
    raised = [net for net in held_low if values[f"v({net})"] > low]
    if raised:
        raise RetentionError(f"{name}: {', '.join(raised[:4])} not low with CLK stopped")
    floating = [net for net in latched if low < values[f"v({net})"] < high]
    if floating:
        raise RetentionError(f"{name}: {', '.join(floating[:4])} between the rails, a latch left metastable")


def solve(session, code, step_gmin=True):
    """Retention operating point at one code, moving gmin a decade up where Newton iteration fails.

    Without step_gmin the first failure is raised at once.
    """
    session.set_code(code)
    while True:
        try:
            values = session.operating_point()
            break
        except NoConvergence as error:
            larger = [g for g in GMIN_STEPS if g > session.gmin] if step_gmin else []
            session.say(str(error))
            if not larger:
                raise
            session.set_gmin(larger[0])
    return OperatingPoint(code, session.pattern, session.gmin, values, lost_cells(values, session.pattern, code),
                          relaxed=getattr(session, "relax", False))


def lost_cells(values, pattern, code):
    nodes = {key[2:-1]: value for key, value in values.items() if key.startswith("v(xcore.")}
    try:
        return failing_cells(nodes, pattern, values["v(vvdd)"], values["v(vvss)"], ROWS, COLUMNS)
    except IntactError as error:
        raise RetentionError(f"code {code}, pattern {pattern}: {error}") from None


def shifted_guess(die, point, code):
    """Rails at another code, moved from a solved point by the ladder's tap difference."""
    taps = ladder_guess(die.netlist, die.vdd)
    up = taps[f"p{code}"] - taps[f"p{point.code}"]
    down = taps[f"n{code}"] - taps[f"n{point.code}"]
    return max(point.vvdd + up, 0.2 * die.vdd), max(point.vvss + down, 0.0)


def solve_intact(session, code, log=print, near=None):
    """Operating point at a code, seeded again once where the control came out lost.

    gmin stepping can clear the control flop, and a relaxation from nodesets
    can end with cells on their metastable point although each is still
    bistable there. A fresh deck then starts at this code's own mux outputs,
    with the rails of the failed solution where the control held, or else
    those of a solved point nearby (near) moved by the tap difference. Its
    answer stands, whichever it is, and a second loss of control fails the
    run. A held deck without a tap guess at this code is seeded so at once
    where Newton iteration fails, before any step of gmin, or ends on a false
    ladder solution (ss die 16, taps at 11 V). The fresh deck holds its cells
    by nodesets, since at a code where some cells are monostable Newton
    iteration can fail on the hold elements (fs die 17, code 1), and keeps
    the hold elements of the control flop. A held deck's lost cells stand
    at once, since its hold elements leave a bistable cell no other solution.
    The first session is closed before the second starts. Returns the point
    and the open session.
    """
    die, pattern, say = session.die, session.pattern, session.say
    held = getattr(session, "held", False)
    unguided = held and not (getattr(session, "tap_guess", True) and session.first_code == code)
    try:
        point = solve(session, code, step_gmin=not unguided)
        if point.intact or held:
            return point, session
        guess = (point.vvdd, point.vvss)
        say(f"code {code} pattern {pattern}: {len(point.failed)} cells lost, seeding again from "
            f"{guess[0]:.3f} V and {guess[1]:.3f} V")
    except ControlLost as error:
        guess = shifted_guess(die, near, code) if near is not None else None
        say(f"{error}; seeding again at code {code}")
    except (NoConvergence, FalseLadder) as error:
        if not unguided:
            raise
        guess = shifted_guess(die, near, code) if near is not None else None
        say(f"{error}; seeding again at code {code} with a guess at its taps")
    gmin, retention, kind = session.gmin, session.retention, session.kind
    session.close()
    again = Session(die, pattern, gmin, say, retention=retention, guess=guess, tag=f"_seed{code}",
                    first_code=code, kind=kind, tap_guess=True, cell_hold=False)
    try:
        point = solve(again, code)
    except ControlLost as error:
        again.close()
        raise RetentionError(f"{error}, again after seeding the code's own state") from None
    except Exception:
        again.close()
        raise
    point.reseeded = True
    return point, again


def lower_decade_again(session, point, gmin, error):
    """The point one decade lower in gmin, from a fresh deck that starts at the point's own rails.

    The session's starting guess belongs to its first code, and at -40 C Newton
    iteration from it can fail where it succeeds from the solved rails.
    """
    session.say(f"{error}; seeding the lower decade from the point's own rails")
    again = Session(session.die, session.pattern, gmin, session.say, retention=session.retention,
                    guess=(point.vvdd, point.vvss), tag=f"_decade{point.code}", first_code=point.code,
                    kind=session.kind)
    try:
        again.set_code(point.code)
        return again.operating_point()
    except (NoConvergence, ControlLost, Singular) as failure:
        raise RetentionError(f"one decade below gmin {gmin * 10:g} there is no operating point: {failure}") from None
    finally:
        again.close()


def gmin_shift(session, points, again=lower_decade_again):
    """Largest rail move, in volts, when each point is solved again one decade lower in gmin.

    The check runs at the floor too, at 1e-21, because at -40 C the rails
    rest on currents near gmin itself. A lower decade that gives no
    operating point, even when seeded from the point's rails, fails, since
    the figures would then rest on gmin.
    """
    used = session.gmin
    lower = used / 10
    session.set_gmin(lower)
    worst = 0.0
    try:
        for point in points:
            session.set_code(point.code)
            try:
                values = session.operating_point()
            except (NoConvergence, ControlLost) as error:
                values = again(session, point, lower, error)
            worst = max(worst, abs(values["v(vvdd)"] - point.vvdd), abs(values["v(vvss)"] - point.vvss))
    finally:
        session.set_gmin(used)
    return worst


def search(die, gmin=GMIN_FLOOR, log=print):
    """Solve codes from 7 down for the checkerboard until its first failing code, then for the inverse.

    The inverse needs no code below the checkerboard's first failure, since
    the search stops there. Both patterns run in one ngspice process, which
    holds about 1.5 GB. Returns the outcomes as {(code, pattern): bool} and
    the operating points by the same key.
    """
    outcomes, points, lowest = {}, {}, 0
    session = Session(die, PATTERNS[0], gmin, log=log)
    try:
        for pattern in PATTERNS:
            # a session seeded again holds one pattern by nodesets, or starts code 7 from a low code's taps
            if session.first_code != CODES[0] or not session.held:
                session.close()
                session = Session(die, pattern, gmin, log=log)
            session.set_pattern(pattern)
            near = None
            for code in CODES:
                if code < lowest:
                    break
                point, session = solve_intact(session, code, log, near)
                near = point
                outcomes[(code, pattern)] = point.intact
                points[(code, pattern)] = point
                state = "intact" if point.intact else f"{len(point.failed)} cells lost"
                log(f"code {code} pattern {pattern}: VVDD {point.vvdd:.4f} V, VVSS {point.vvss:.4f} V, "
                    f"cell {point.cell:.4f} V, {state}, gmin {point.gmin:g}")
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

    Every block has an ammeter on its VSS, and current out of a block reads
    positive. Follower and switch currents are device probes. A relaxed
    point has no currents: its branch currents are those of the last step of
    its transient op, capacitor currents included (sf dice 2, 10 and 12 read
    -1.5 nA to -7.6 uA out of the core, which no leakage gives), and a
    transient from it would relax it again for minutes. Returns
    {"supply": amperes, "vss": {block: amperes}, "probes": {name: amperes},
    "vvdd", "vvss"}.
    """
    die, retention = session.die, session.retention
    title = "retention" if retention else "ungated"
    name = f"{session.name} transient, code {code}"
    if getattr(session, "relax", False):
        raise RetentionError(f"{name}: a relaxed point gives no DC currents")
    session.set_code(code)
    keys = {"supply": "i(vsupply)"}
    for block in session.blocks:
        keys[f"vss_{block}"] = f"i(vss_meas_{block})"
    for probe, vector in PROBES.items():
        keys[f"probe_{probe}"] = vector

    # run the transient
    storage = f"storage_{session.name}_{code}.txt"
    commands = [f"tran {TRAN_STEP_NS}n {TRAN_STOP_NS}n"]
    for key, vector in keys.items():
        commands.append(f"meas tran {key} avg {vector} from={TRAN_FROM_NS}n to={TRAN_STOP_NS}n")
    for node in ("vvdd", "vvss", "slp"):
        commands.append(f"meas tran end_{node} find v({node}) at={TRAN_STOP_NS}n")
    commands.append(f"wrdata {storage} " + " ".join(storage_nodes()))
    text = session.run(commands, check=False)
    if FALLBACK.search(text) or SINGULAR.search(text):
        raise NoConvergence(f"{name}: the transient's operating point was singular or fell back to a "
                            "transient op")
    values = parse_printed(text)
    if FATAL.search(text):
        raise RetentionError(f"{name}: ngspice reported an error, see {session.log.name}")
    needed = list(keys) + ["end_vvdd", "end_vvss", "end_slp"]
    absent = [key for key in needed if key not in values]
    if absent:
        raise RetentionError(f"{name}: no measure for {', '.join(absent[:4])}")

    slp = values["end_slp"]
    if retention and slp < 0.9 * die.vdd or not retention and slp > 0.1 * die.vdd:
        raise ControlLost(f"{name}: SLP at {slp:.3f} V, not in the {title} state")

    nodes = _storage_end(die.folder / storage)
    failed = failing_cells(nodes, session.pattern, values["end_vvdd"], values["end_vvss"], ROWS, COLUMNS)
    if failed:
        stepped = " after gmin stepping" if STEPPED.search(text) else ""
        raise CellsLost(f"{name}: {len(failed)} cells lost their bit in the transient{stepped}")

    # the supply source reads negative while it delivers current
    result = {
        "supply": -values["supply"],
        "vss": {block: values[f"vss_{block}"] for block in session.blocks},
        # ngspice gives [id] positive in each device's own conducting direction,
        # VDD to VVDD for vclamp and header, VVSS to VSS for gclamp and footer
        "probes": {probe: values[f"probe_{probe}"] for probe in PROBES},
        "vvdd": values["end_vvdd"],
        "vvss": values["end_vvss"],
    }
    for block in ("core", "ladder", "trimmux"):
        if block not in result["vss"]:
            raise RetentionError(f"{name}: the macro has no block {block}")
        amperes = result["vss"][block]
        if not math.isfinite(amperes) or amperes <= 0:
            raise RetentionError(f"{name}: {block} current {amperes:.3g} A has the wrong sign")
    if not math.isfinite(result["supply"]) or result["supply"] <= 0:
        raise RetentionError(f"{name}: the supply current {result['supply']:.3g} A has the wrong sign")

    # ngspice reads a probe of a device that is not in the netlist as exactly zero
    silent = [probe for probe, amperes in result["probes"].items() if amperes == 0.0 or not math.isfinite(amperes)]
    if silent:
        raise RetentionError(f"{name}: probes {', '.join(silent[:4])} read exactly zero; is the device in the netlist?")
    return result


def vclamp_current(probes):
    return sum(probes[f"vclamp{k}"] for k in range(VCLAMP_FINGERS))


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
