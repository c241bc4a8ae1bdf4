"""Retention check of stored bits."""

import math

# Share of the cell voltage that a storage node may stand off its own rail
TOLERANCE = 0.10


class IntactError(ValueError):
    """Node voltages that cannot be judged."""


def pattern_bit(row, column, pattern):
    """Stored bit of a cell: pattern 0 is the checkerboard, 1 its inverse.

    Matches the search's words, where bit c of word r is c ^ r ^ inverse.
    """
    if pattern not in (0, 1):
        raise IntactError(f"pattern {pattern!r} is neither 0 nor 1")
    return (row + column + pattern) % 2


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise IntactError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise IntactError(f"{name} is {value}")
    return value


def cell_intact(q, qb, bit, vvdd, vvss, tolerance=TOLERANCE):
    """True if Q and QB each lie within tolerance of the cell voltage from the rail of bit."""
    q, qb = _number("Q", q), _number("QB", qb)
    vvdd, vvss = _number("VVDD", vvdd), _number("VVSS", vvss)
    if not vvdd > vvss:
        raise IntactError(f"rails {vvss} to {vvdd} V are not in order")
    if bit not in (0, 1):
        raise IntactError(f"bit {bit!r} is neither 0 nor 1")
    band = tolerance * (vvdd - vvss)
    high, low = (q, qb) if bit else (qb, q)
    return abs(high - vvdd) <= band and abs(low - vvss) <= band


def failing_cells(nodes, pattern, vvdd, vvss, rows=16, columns=16, tolerance=TOLERANCE):
    """Cells (row, column) that lost their bit.

    nodes maps q_r_c and qb_r_c (any case, any hierarchy prefix ending in a
    dot) to volts. A missing node raises IntactError.
    """
    table = {}
    for key, value in nodes.items():
        table[key.lower().rsplit(".", 1)[-1]] = value

    failed = []
    for row in range(rows):
        for column in range(columns):
            names = (f"q_{row}_{column}", f"qb_{row}_{column}")
            missing = [name for name in names if name not in table]
            if missing:
                raise IntactError(f"no voltage for {', '.join(missing)}")
            bit = pattern_bit(row, column, pattern)
            if not cell_intact(table[names[0]], table[names[1]], bit, vvdd, vvss, tolerance):
                failed.append((row, column))
    return failed


def array_intact(nodes, pattern, vvdd, vvss, rows=16, columns=16, tolerance=TOLERANCE):
    """True if every cell of the array holds its bit of the pattern."""
    return not failing_cells(nodes, pattern, vvdd, vvss, rows, columns, tolerance)
