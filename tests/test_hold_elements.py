"""Hold elements of the Newton retention decks."""

import re

import pytest

from benches import retention_lib as lib
from tools.intact import pattern_bit

RAIL_HIGH, RAIL_LOW = 0.6, 0.05


class WarmDie:
    temp, vdd = 125.0, 1.62


class ColdDie:
    temp, vdd = -40.0, 1.62


def element_current(line, volts, hold_sign):
    """Current that one element line drives into its second node, from its expression."""
    words = line.split()
    expression = line.split(" i=", 1)[1]
    expression = expression.replace("uramp", "_ramp").replace("v(hold_sign)", repr(float(hold_sign)))
    expression = re.sub(r"v\(([^)]+)\)", lambda found: repr(volts[found.group(1)]), expression)
    return words[1], words[2], eval(expression, {"_ramp": lambda x: max(x, 0.0)})


def cell_volts(row, column, q, qb):
    return {"vvdd": RAIL_HIGH, "vvss": RAIL_LOW, f"xcore.q_{row}_{column}": q, f"xcore.qb_{row}_{column}": qb}


def test_one_element_per_cell_and_one_sign_source():
    print("the hold deck has the sign source and one element per cell, 256 in all")
    lines = lib.hold_lines(0)
    assert lines[0] == "vhold_sign hold_sign 0 1"
    assert lib.hold_lines(1)[0] == "vhold_sign hold_sign 0 -1"
    assert len(lines) == 1 + lib.ROWS * lib.COLUMNS
    with pytest.raises(lib.RetentionError):
        lib.hold_lines(2)


@pytest.mark.parametrize("pattern", [0, 1])
@pytest.mark.parametrize("cell", [(0, 0), (0, 1), (7, 4), (15, 14)])
def test_element_is_silent_on_an_intact_cell_and_pushes_a_lost_one(pattern, cell):
    print(f"pattern {pattern}, cell {cell}: no current while the cell holds, current into the high side "
          "when it has flipped, either sign")
    row, column = cell
    line = lib.hold_lines(0)[1 + row * lib.COLUMNS + column]
    sign = lib.hold_sign(pattern)
    bit = pattern_bit(row, column, pattern)
    high, low = (RAIL_HIGH, RAIL_LOW) if bit else (RAIL_LOW, RAIL_HIGH)

    # intact, and at the edge of the intact band
    band = lib.TOLERANCE * (RAIL_HIGH - RAIL_LOW)
    for q, qb in ((high, low), (high - band if bit else high + band, low + band if bit else low - band)):
        _, _, amperes = element_current(line, cell_volts(row, column, q, qb), sign)
        assert amperes == 0.0

    # flipped: the element drives current toward the pattern's bit
    source, sink, amperes = element_current(line, cell_volts(row, column, low, high), sign)
    assert (source, sink) == (f"xcore.qb_{row}_{column}", f"xcore.q_{row}_{column}")
    expected = lib.HOLD_SIEMENS * (lib.HOLD_SHARE + 1) * (RAIL_HIGH - RAIL_LOW)
    assert amperes == pytest.approx(expected if bit else -expected)


def test_flop_latch_elements_and_check():
    print("the flop's latches are held against VDD; a latch below half of VDD is a lost control")
    lines = lib.flop_hold_lines()
    assert len(lines) == len(lib.FLOP_LATCHES) == 2
    volts = {f"{lib.FLOP}.{node}": level for node, level in
             [(high, WarmDie.vdd) for high, _ in lib.FLOP_LATCHES] + [(low, 0.0) for _, low in lib.FLOP_LATCHES]}
    volts["vdd"] = WarmDie.vdd
    for line in lines:
        assert element_current(line, volts, 1)[2] == 0.0
    values = {f"v({node})": level for node, level in volts.items()}
    lib.check_flop_latches(WarmDie, values, "held")
    high, low = lib.FLOP_LATCHES[1]
    values[f"v({lib.FLOP}.{high})"] = 0.7
    values[f"v({lib.FLOP}.{low})"] = 0.2
    with pytest.raises(lib.ControlLost, match=high):
        lib.check_flop_latches(WarmDie, values, "cleared")
    for name, node in (("high", high), ("low", low)):
        assert any(f"v({lib.FLOP}.{node})" in vector for vector in lib.flop_latch_vectors()), name


def test_only_warm_array_decks_hold_with_elements():
    print("the array deck above 0 C holds with elements; the macro deck and relaxed decks keep nodesets")
    assert lib.holds_pattern(WarmDie, "array")
    assert not lib.holds_pattern(WarmDie, "macro")
    assert not lib.holds_pattern(ColdDie, "array")


class HeldStub:
    """A held session whose operating points come out as listed."""

    held, relax, retention, kind, first_code = True, False, True, "array", 7

    def __init__(self, outcomes):
        self.outcomes, self.gmin, self.pattern, self.code = list(outcomes), lib.GMIN_FLOOR, 0, None
        self.die, self.said = WarmDie, []

    def set_code(self, code):
        self.code = code

    def say(self, text):
        self.said.append(text)

    def operating_point(self):
        return self.outcomes.pop(0)


def test_lost_cells_of_a_held_deck_stand_without_a_new_session():
    print("a held deck's lost cells are its answer; no second session is started")
    values = {"v(vvdd)": RAIL_HIGH, "v(vvss)": RAIL_LOW}
    for row in range(lib.ROWS):
        for column in range(lib.COLUMNS):
            bit = pattern_bit(row, column, 0)
            if (row, column) == (3, 5):
                bit = 1 - bit
            values[f"v(xcore.q_{row}_{column})"] = RAIL_HIGH if bit else RAIL_LOW
            values[f"v(xcore.qb_{row}_{column})"] = RAIL_LOW if bit else RAIL_HIGH
    session = HeldStub([values])
    point, returned = lib.solve_intact(session, 2, log=session.say)
    assert returned is session and point.failed == [(3, 5)] and not point.reseeded


def test_held_deck_without_tap_guess_is_seeded_at_once(monkeypatch):
    print("a held deck whose Newton iteration fails is seeded at once with the code's own tap guess, "
          "before any step of gmin; a deck with the guess steps gmin first")
    values = {"v(vvdd)": RAIL_HIGH, "v(vvss)": RAIL_LOW}
    for row in range(lib.ROWS):
        for column in range(lib.COLUMNS):
            bit = pattern_bit(row, column, 0)
            values[f"v(xcore.q_{row}_{column})"] = RAIL_HIGH if bit else RAIL_LOW
            values[f"v(xcore.qb_{row}_{column})"] = RAIL_LOW if bit else RAIL_HIGH
    made = []

    class Fresh(HeldStub):
        def __init__(self, die, pattern, gmin, say, **options):
            super().__init__([values])
            self.options = options
            made.append(self)

        def close(self):
            pass

    class Unguided(HeldStub):
        tap_guess = False

        def set_gmin(self, gmin):
            raise AssertionError("gmin was stepped before seeding")

        def operating_point(self):
            raise lib.NoConvergence("no point")

        def close(self):
            pass

    monkeypatch.setattr(lib, "Session", Fresh)
    point, session = lib.solve_intact(Unguided([]), 2, log=print)
    assert session is made[0] and made[0].options["tap_guess"] and made[0].options["first_code"] == 2
    assert made[0].options["cell_hold"] is False
    assert point.intact and point.reseeded
