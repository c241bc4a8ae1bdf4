"""Retention bench: trim search, currents and hold SNM of one die."""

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


def say(text):
    print(f"retention: [{time.monotonic() - START:6.1f} s] {text}", file=sys.stderr, flush=True)


def butterfly(die, vvdd, vvss, name, options, vdd=None):
    """Hold SNM of one cell between two rails, in volts."""
    return hold_snm(die.header, die.netlist, vvdd, vvss, die.folder / "butterfly", name=name, vdd=vdd,
                    options=options)


def ungated_currents(die, code, gmin):
    """Currents with RET low, raising gmin a decade at a time while the pattern is lost."""
    # With the switches on, gmin stepping can settle every cell on its metastable point
    for step in [value for value in lib.GMIN_STEPS if value >= gmin]:
        with lib.Session(die, 0, step, log=say, retention=False, tag=f"_gmin{step:g}", first_code=code) as session:
            try:
                return lib.currents(session, code)
            except (lib.CellsLost, lib.NoConvergence) as error:
                say(str(error))
    raise lib.RetentionError(f"no gmin up to {lib.GMIN_STEPS[-1]:g} holds the pattern with RET low")


def main():
    die = lib.Die.from_environment()
    say(f"VDD {die.vdd} V, {die.temp} C, seed '{die.seed}', folder {die.folder}")

    # search in DC at the search conditions, both patterns from the same die
    code, error, outcomes, points = lib.search_die(die, log=say)

    # hold the kept code at the corner's own supply and temperature, both patterns, one process at a time
    own, lower = {}, None
    for pattern in lib.PATTERNS:
        session = lib.Session(die, pattern, lib.GMIN_STEPS[0], log=say, tag="_own", first_code=code)
        try:
            own[pattern], session = lib.solve_intact(session, code, say)
            if pattern == 0 and code > 0:
                lower, session = lib.solve_intact(session, code - 1, say)
        finally:
            session.close()
    lost = sum(len(point.failed) for point in own.values())
    vvdd, vvss = own[0].vvdd, own[0].vvss
    gmin = max(point.gmin for point in [*points.values(), *own.values()])
    say(f"at the corner, code {code}: VVDD {vvdd:.4f} V, VVSS {vvss:.4f} V, {lost} of 512 bits lost")
    if lost:
        raise lib.RetentionError(f"the kept code {code} loses {lost} bits at {die.vdd} V, {die.temp} C")

    # currents at the kept code, from a deck that starts the pattern at its own rails
    with lib.Session(die, 0, gmin, log=say, guess=(vvdd, vvss), tag="_kept", first_code=code) as kept:
        retention = lib.currents(kept, code)
        shift = lib.gmin_shift(kept, own[0])
    if shift is not None:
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
    if lower is None:
        raise lib.RetentionError("the kept code is 0, so there is no lower code for the SNM gain")
    # a lower code that loses cells has a single-lobe butterfly, so it gives no gain figure
    try:
        snm_lower = None if lower.failed else butterfly(die, lower.vvdd, lower.vvss, "hold_lower", options)
    except SnmError as failure:
        say(f"code {code - 1}: {failure}")
        snm_lower = None

    # hold at the lowest supply too, at the corner's temperature
    if abs(die.vdd - lib.SEARCH_VDD) > 1e-9:
        low = die.at(lib.SEARCH_VDD, die.temp, die.folder / "low_supply")
        session = lib.Session(low, 0, gmin, log=say, tag="_low", first_code=code)
        try:
            point, session = lib.solve_intact(session, code, say)
        finally:
            session.close()
        if point.failed:
            raise lib.RetentionError(f"the kept code {code} loses {len(point.failed)} cells at {low.vdd} V")
        snm_low = hold_snm(low.header, low.netlist, point.vvdd, point.vvss, low.folder / "butterfly",
                           name="hold_low_supply", vdd=low.vdd, options=options)
    else:
        snm_low = snm

    figures = [
        ("hold_snm_mv", snm * 1e3),
        ("hold_snm_low_supply_mv", snm_low * 1e3),
        ("i_ret_ua", i_ret * 1e6),
        ("ret_ratio", i_ungated / i_ret),
        ("trim_code", code),
        ("trim_error", error),
        ("search_vdd_v", lib.SEARCH_VDD),
        ("search_temp_c", lib.SEARCH_TEMP),
        ("ret_bits_intact", 512 - lost),
        ("i_ungated_ua", i_ungated * 1e6),
        ("i_ladder_ua", retention["ladder"] * 1e6),
        ("i_ladder_tc_ua", retention["ladder"] * ladder_factor * 1e6),
        ("i_mux_ua", retention["mux"] * 1e6),
        ("vvdd_ret_v", vvdd),
        ("vvss_ret_v", vvss),
        ("cell_ret_v", vvdd - vvss),
        ("vclamp_share", lib.follower_share(retention["vclamp"], retention["header"])),
        ("gclamp_share", lib.follower_share(retention["gclamp"], retention["footer"])),
        ("gmin_used", gmin),
    ]
    if shift is None:
        print(f"# gmin {gmin:g} is the lowest that converges at the kept code, so no rail move one decade lower is given")
    else:
        figures.append(("gmin_rail_shift_mv", shift * 1e3))
    if snm_lower is None:
        print(f"# code {code - 1} is monostable at this corner, so the SNM gain per step is not given")
    else:
        figures.append(("snm_gain_mv_per_step", (snm - snm_lower) * 1e3))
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
