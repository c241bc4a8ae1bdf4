"""Retention bench: trim search, hold and currents of one die."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import retention_lib as lib  # noqa: E402
from benches.butterfly import ButterflyError, hold_snm  # noqa: E402
from tools.run_search import SearchError  # noqa: E402
from tools.snm import SnmError  # noqa: E402

START = time.monotonic()

# The ungated reference and the ratio belong to the fast corner alone
REFERENCE_CORNER = "ff"


def say(text):
    print(f"retention: [{time.monotonic() - START:6.1f} s] {text}", file=sys.stderr, flush=True)


def butterfly(die, point, name, gmin):
    """Hold SNM of one cell between a point's rails, in volts."""
    return hold_snm(die.header, die.netlist, point.vvdd, point.vvss, die.folder / "butterfly", name=name,
                    vdd=die.vdd, options=f"gmin={gmin:g}")


def decade_check(point):
    """Whether a held point is solved again one decade lower in gmin.

    A point that Newton iteration solved at the gmin floor, which only happens at
    27 C and above, rests on picoamperes or more, which 1e-20 S cannot move.
    Points above the floor, and relaxed points, whose cold currents come near
    gmin itself, are checked.
    """
    return point.gmin > lib.GMIN_FLOOR or point.relaxed


def hold(die, code, points, pattern, kind, extra=None, session=None):
    """The kept code at the corner's own supply and temperature, for one pattern.

    extra(session, point) runs in the same session and returns the session to
    go on with, which may be a fresh one. session, where given, is an open
    held session of the same deck, which goes on with this pattern. Returns
    the point and the session to go on with, or None where it was closed: a
    deck with nodesets holds one pattern.
    """
    searched = points.get((code, pattern)) or points.get((code, 0))
    guess = (searched.vvdd, searched.vvss) if searched else None
    if session is None:
        session = lib.Session(die, pattern, lib.GMIN_FLOOR, log=say, guess=guess, tag="_hold", first_code=code,
                              kind=kind)
    else:
        session.set_pattern(pattern)
    keep = False
    try:
        point, session = lib.solve_intact(session, code, say, near=searched)
        how = (f"relaxed for {session.relax_stop:g} s in steps of at most {lib.RELAX_STEP_S:g} s, "
               f"{session.iterations} iterations" if point.relaxed else "Newton iteration")
        say(f"at the corner ({kind}), code {code} pattern {pattern}: VVDD {point.vvdd:.4f} V, "
            f"VVSS {point.vvss:.4f} V, {len(point.failed)} cells lost, gmin {point.gmin:g}, {how}")
        if point.failed:
            raise lib.RetentionError(f"the kept code {code} loses {len(point.failed)} cells of pattern {pattern} "
                                     f"at {die.vdd} V, {die.temp} C")
        if extra:
            session = extra(session, point)
        keep = session.held
    finally:
        if not keep:
            session.close()
    return point, session if keep else None


def decade_shift(die, code, point, session):
    """The rails' move when the point is solved one decade lower in gmin, in volts.

    Runs in the held session where one is open, or else in a fresh deck that
    starts at the point's own rails.
    """
    if session is None:
        session = lib.Session(die, point.pattern, point.gmin, log=say, guess=(point.vvdd, point.vvss),
                              tag="_decade", first_code=code)
    else:
        session.set_pattern(point.pattern)
        if session.gmin != point.gmin:
            session.set_gmin(point.gmin)
    try:
        return lib.gmin_shift(session, [point])
    finally:
        session.close()


def main():
    die = lib.Die.from_environment()
    say(f"{die.corner or 'corner'}: VDD {die.vdd} V, {die.temp} C, seed '{die.seed}', folder {die.folder}")
    if lib.SETTINGS_NOTE:
        say(lib.SETTINGS_NOTE)

    # search in DC at the search conditions, both patterns from the same die
    code, error, outcomes, points = lib.search_die(die, log=say)

    # hold the kept code at the corner, both patterns, with the currents from the checkerboard.
    # A relaxed point gives no DC currents, and no row judges them below 0 C
    found = {}
    relaxed = lib.relaxes(die)

    def currents_extra(session, point):
        if not session.relax:
            found["currents"] = lib.currents(session, code)
        return session

    def inverse_extra(session, point):
        if die.nominal and code > 0:
            try:
                found["lower"], session = lib.solve_intact(session, code - 1, say, near=point)
            except lib.RetentionError as failure:
                say(f"code {code - 1}: {failure}")
                found["lower_failure"] = failure
        return session

    # Only the pattern with the smaller cell voltage gives a judged figure, its hold SNM, so
    # only its point is solved again one decade lower in gmin
    holds, session, rail_shift = {}, None, None
    try:
        holds[1], session = hold(die, code, points, 1, "array", inverse_extra)
        holds[0], session = hold(die, code, points, 0, "array", currents_extra, session)
        weakest = min(holds.values(), key=lambda point: point.cell)
        if decade_check(weakest):
            rail_shift, session = decade_shift(die, code, weakest, session), None
    finally:
        if session is not None:
            session.close()
    gmin = max(point.gmin for point in [*points.values(), *holds.values()])
    retention = found.get("currents")
    if retention is None and not relaxed:
        raise lib.RetentionError("the checkerboard's hold gave no currents")

    # Whole macro at the fast corner, driven by its own control with CLK stopped, on the
    # nominal die alone: a sampled die draws other mismatch in the macro deck than in the
    # array deck, and its rails then differed by up to 5 mV from the array deck's
    macro = None
    if die.corner == REFERENCE_CORNER and die.nominal:
        found.clear()
        point, session = hold(die, code, points, 0, "macro", currents_extra)
        if session is not None:
            session.close()
        macro = found["currents"]
        if abs(point.vvdd - holds[0].vvdd) > lib.GMIN_SHIFT_LIMIT_V or abs(point.vvss - holds[0].vvss) > lib.GMIN_SHIFT_LIMIT_V:
            raise lib.RetentionError(f"the macro holds the rails at {point.vvdd:.4f} and {point.vvss:.4f} V, the array deck "
                                     f"at {holds[0].vvdd:.4f} and {holds[0].vvss:.4f} V")

    # ungated reference at the fast corner only
    ungated = None
    if die.corner == REFERENCE_CORNER:
        session = lib.Session(die, 0, lib.GMIN_FLOOR, log=say, retention=False, tag="_ungated", first_code=code)
        try:
            point, session = lib.solve_intact(session, code, say)
            if point.failed:
                raise lib.RetentionError(f"{len(point.failed)} cells lost with RET low")
            ungated = lib.currents(session, code)
        finally:
            session.close()

    # array figure with the ladder's temperature coefficient
    ladder_factor = lib.ladder_tc_factor(die.temp, die.res)
    if retention is not None:
        core = retention["vss"]["core"]
        ladder = retention["vss"]["ladder"] * ladder_factor
        mux = retention["vss"]["trimmux"]
        i_ret = core + ladder + mux
        probes = retention["probes"]
        vclamp = lib.vclamp_current(probes)
        say(f"array: core {core * 1e9:.3f} nA, ladder {ladder * 1e9:.2f} nA with tc1 and tc2 "
            f"({retention['vss']['ladder'] * 1e9:.2f} nA as run), mux {mux * 1e9:.3f} nA")
        say(f"followers: vclamp {vclamp * 1e9:.3f} nA against header {probes['header'] * 1e9:.4f} nA, "
            f"gclamp {probes['gclamp'] * 1e9:.3f} nA against footer {probes['footer'] * 1e9:.4f} nA")

    # whole macro, its VDD pin and each block's VSS
    if macro is not None:
        say(f"macro: VDD {macro['supply'] * 1e9:.2f} nA, VSS by block: " + ", ".join(
            f"{block} {amperes * 1e9:.2f} nA" for block, amperes in macro["vss"].items()))

    # hold butterfly at the smaller cell voltage of the two patterns
    snm = butterfly(die, weakest, "hold_kept", gmin)
    checked = rail_shift is not None
    snm_shift = None
    if checked:
        snm_shift = abs(butterfly(die, weakest, "hold_kept_lower_gmin", gmin / 10) - snm)
        for what, shift in (("rails", rail_shift), ("hold SNM", snm_shift)):
            if shift > lib.GMIN_SHIFT_LIMIT_V:
                raise lib.RetentionError(f"the {what} move {shift * 1e3:.2f} mV with gmin one decade below {gmin:g}")

    figures = [
        ("hold_snm_mv", snm * 1e3),
        ("trim_code", code),
        ("trim_error", error),
        ("search_vdd_v", lib.SEARCH_VDD),
        ("search_temp_c", lib.SEARCH_TEMP),
        ("ret_bits_intact", sum(lib.ROWS * lib.COLUMNS - len(point.failed) for point in holds.values())),
        ("vvdd_ret_v", weakest.vvdd),
        ("vvss_ret_v", weakest.vvss),
        ("cell_ret_v", weakest.cell),
        ("cell_ret_checkerboard_v", holds[0].cell),
        ("cell_ret_inverse_v", holds[1].cell),
        ("gmin_used", gmin),
        ("relaxed_holds", sum(point.relaxed for point in holds.values())),
    ]
    if retention is not None:
        figures += [
            ("i_ret_ua", i_ret * 1e6),
            ("i_core_ua", core * 1e6),
            ("i_ladder_ua", ladder * 1e6),
            ("i_ladder_as_run_ua", retention["vss"]["ladder"] * 1e6),
            ("i_mux_ua", mux * 1e6),
            ("vclamp_share", lib.follower_share(vclamp, probes["header"])),
            ("gclamp_share", lib.follower_share(probes["gclamp"], probes["footer"])),
        ]
    else:
        print(f"# the holds relaxed at {die.temp:g} C, where a point gives no DC currents, so no current is given")
    if macro is not None:
        figures += [("i_macro_vdd_ua", macro["supply"] * 1e6), ("i_macro_vss_ua", sum(macro["vss"].values()) * 1e6)]
        figures += [(f"i_macro_vss_{block}_ua", amperes * 1e6) for block, amperes in macro["vss"].items()]
    if ungated is not None:
        figures += [("ret_ratio", ungated["vss"]["core"] / i_ret), ("i_ungated_ua", ungated["vss"]["core"] * 1e6)]
    if checked:
        figures += [("gmin_rail_shift_mv", rail_shift * 1e3), ("gmin_snm_shift_mv", snm_shift * 1e3)]
    else:
        print(f"# the hold with the smaller cell voltage was solved by Newton iteration at the gmin floor "
              f"{lib.GMIN_FLOOR:g}, so no decade below was run")

    # figures that no row judges, on the nominal die only
    if die.nominal:
        lower = found.get("lower")
        try:
            if lower is not None and lower.intact:
                figures.append(("snm_gain_mv_per_step", (snm - butterfly(die, lower, "hold_lower", gmin)) * 1e3))
            elif "lower_failure" in found:
                print(f"# code {code - 1} gave no point at this corner ({found['lower_failure']}), so the SNM gain "
                      f"per step is not given")
            else:
                print(f"# code {code - 1} loses cells at this corner, so the SNM gain per step is not given")
        except SnmError as failure:
            say(f"code {code - 1}: {failure}")
            print(f"# code {code - 1} is monostable at this corner, so the SNM gain per step is not given")
        if abs(die.vdd - lib.LOW_VDD) > 1e-9:
            low = die.at(lib.LOW_VDD, die.temp, die.folder / "low_supply")
            session = lib.Session(low, 0, lib.GMIN_FLOOR, log=say, tag="_low", first_code=code,
                                  guess=(holds[0].vvdd, holds[0].vvss))
            try:
                point, session = lib.solve_intact(session, code, say)
            finally:
                session.close()
            if point.failed:
                raise lib.RetentionError(f"the kept code {code} loses {len(point.failed)} cells at {low.vdd} V")
            figures.append(("hold_snm_low_supply_mv", butterfly(low, point, "hold_low_supply", gmin) * 1e3))

    if lib.SETTINGS_NOTE:
        print(f"# {lib.SETTINGS_NOTE}")
    if retention is not None:
        print(f"# ladder current with the kit's tc1 and tc2, factor {ladder_factor:.3f} at {die.temp:g} C, "
              "which ngspice drops")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    say("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lib.RetentionError, SearchError, ButterflyError, SnmError) as failure:
        say(f"failed: {failure}")
        sys.exit(1)
