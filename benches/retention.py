"""Retention bench: trim search, currents and hold SNM of one die."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import retention_lib as lib  # noqa: E402
from benches.butterfly import ButterflyError, hold_snm  # noqa: E402
from tools.run_search import SearchError, run_search  # noqa: E402
from tools.snm import SnmError  # noqa: E402

BUTTERFLY_TRIES = 4

# Largest tap difference between the two patterns' runs; both runs must draw the same die
TAP_MATCH_V = 1e-4


def say(text):
    print(f"retention: {text}", file=sys.stderr, flush=True)


def check_same_die(points):
    """The ladder taps depend on the die and not on the pattern, so both sessions must agree."""
    for code in range(8):
        if (code, 0) not in points or (code, 1) not in points:
            continue
        first, second = points[(code, 0)].values, points[(code, 1)].values
        worst = max(abs(first[tap] - second[tap]) for tap in lib.TAPS)
        if worst > TAP_MATCH_V:
            raise lib.RetentionError(f"code {code}: taps differ by {worst * 1e3:.3f} mV between the patterns' runs")


def butterfly(die, vvdd, vvss, name, options):
    """Hold SNM of one cell between two rails, in volts."""
    # The butterfly's DC sweep can stop one step short of VVDD by rounding, and
    # the SNM tool then reads an open lobe; retry with VVDD a microvolt higher
    failure = None
    for attempt in range(BUTTERFLY_TRIES):
        try:
            return hold_snm(die.header, die.netlist, vvdd + attempt * 1e-6, vvss, die.folder / "butterfly",
                            name=name, options=options)
        except SnmError as error:
            say(f"{name}: {error}")
            failure = error
    raise failure


def ungated_currents(die, code, gmin):
    """Currents with RET low, raising gmin a decade at a time while the pattern is lost."""
    # With the switches on, gmin stepping can settle every cell on its metastable point
    for step in [value for value in lib.GMIN_STEPS if value >= gmin]:
        with lib.Session(die, 0, step, log=say, retention=False, tag=f"_gmin{step:g}") as session:
            try:
                return lib.currents(session, code)
            except lib.CellsLost as error:
                say(str(error))
    raise lib.RetentionError(f"no gmin up to {lib.GMIN_STEPS[-1]:g} holds the pattern with RET low")


def rails_at(sessions, points, code):
    """VVDD and VVSS of the checkerboard at a code, solving it if the search did not."""
    if (code, 0) not in points:
        points[(code, 0)] = lib.solve(sessions[0], code)
    point = points[(code, 0)]
    return point.vvdd, point.vvss


def main():
    die = lib.Die.from_environment()
    say(f"VDD {die.vdd} V, {die.temp} C, seed '{die.seed}', folder {die.folder}")

    # search in DC, both patterns from the same die
    sessions = {}
    try:
        for pattern in lib.PATTERNS:
            sessions[pattern] = lib.Session(die, pattern, lib.GMIN_STEPS[0], log=say)
        outcomes, points = lib.search(sessions, log=say)
        check_same_die(points)

        code, error = run_search(outcomes, die.folder / "search")
        say(f"search kept code {code}, error flag {error}")
        vvdd, vvss = rails_at(sessions, points, code)
        lower_rails = rails_at(sessions, points, code - 1) if code > 0 else None
        gmin = max(point.gmin for point in points.values())
    finally:
        for session in sessions.values():
            session.close()

    # currents at the kept code, from a deck that starts the pattern at its own rails
    with lib.Session(die, 0, gmin, log=say, guess=(vvdd, vvss), tag="_kept") as kept:
        retention = lib.currents(kept, code)
        shift = lib.gmin_shift(kept, points[(code, 0)])
    say(f"rails move {shift * 1e3:.3f} mV with gmin one decade lower")
    ungated = ungated_currents(die, code, gmin)

    i_ret = retention["core"] + retention["ladder"] + retention["mux"]
    i_ungated = ungated["core"]
    ladder_factor = lib.ladder_tc_factor(die.temp, die.res)
    say(f"retention: core {retention['core'] * 1e9:.3f} nA, ladder {retention['ladder'] * 1e9:.2f} nA, "
        f"mux {retention['mux'] * 1e9:.3f} nA; ungated core {i_ungated * 1e9:.2f} nA")
    say(f"followers: vclamp {retention['vclamp'] * 1e9:.3f} nA against header {retention['header'] * 1e9:.4f} nA, "
        f"gclamp {retention['gclamp'] * 1e9:.3f} nA against footer {retention['footer'] * 1e9:.4f} nA")

    # hold butterflies at the kept code and one code lower
    options = f"gmin={gmin:g}"
    snm = butterfly(die, vvdd, vvss, "hold_kept", options)
    if lower_rails is None:
        raise lib.RetentionError("the kept code is 0, so there is no lower code for the SNM gain")
    snm_lower = butterfly(die, lower_rails[0], lower_rails[1], "hold_lower", options)

    figures = [
        ("hold_snm_mv", snm * 1e3),
        ("i_ret_ua", i_ret * 1e6),
        ("ret_ratio", i_ungated / i_ret),
        ("trim_code", code),
        ("trim_error", error),
        ("i_ungated_ua", i_ungated * 1e6),
        ("i_ladder_ua", retention["ladder"] * 1e6),
        ("i_ladder_tc_ua", retention["ladder"] * ladder_factor * 1e6),
        ("i_mux_ua", retention["mux"] * 1e6),
        ("vvdd_ret_v", vvdd),
        ("vvss_ret_v", vvss),
        ("cell_ret_v", vvdd - vvss),
        ("vclamp_share", lib.follower_share(retention["vclamp"], retention["header"])),
        ("gclamp_share", lib.follower_share(retention["gclamp"], retention["footer"])),
        ("snm_gain_mv_per_step", (snm - snm_lower) * 1e3),
        ("gmin_used", gmin),
        ("gmin_rail_shift_mv", shift * 1e3),
    ]
    print(f"# ngspice runs the ladder without tc1 and tc2; i_ladder_tc_ua applies the kit's values "
          f"(factor {ladder_factor:.3f} at {die.temp:g} C)")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lib.RetentionError, SearchError, ButterflyError, SnmError) as failure:
        say(f"failed: {failure}")
        sys.exit(1)
