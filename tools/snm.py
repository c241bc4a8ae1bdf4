"""Static noise margin from a butterfly."""

import argparse
import sys
from typing import NamedTuple

import numpy as np


class SnmError(ValueError):
    """A butterfly that cannot give a noise margin."""


class Butterfly(NamedTuple):
    snm: float
    lobe_a: float
    lobe_b: float


# Rail tolerance for a sweep's end points, as a share of the rail span
SPAN_TOLERANCE = 0.01

# Gap at an end of the cuts that still counts as a shared corner, as a share of the span
END_TOLERANCE = 1e-3

# Least lobe that counts as a second stable state, in volts
LOBE_FLOOR = 1e-6


def _check_curve(name, sweep, output, low, high):
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)

    if sweep.ndim != 1 or output.ndim != 1:
        raise SnmError(f"{name}: sweep and output must be one-dimensional")
    if sweep.size != output.size:
        raise SnmError(f"{name}: sweep has {sweep.size} points, output {output.size}")
    if sweep.size < 3:
        raise SnmError(f"{name}: only {sweep.size} points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise SnmError(f"{name}: NaN or infinite value")

    # accept a falling sweep by reversing it
    steps = np.diff(sweep)
    if np.all(steps < 0):
        sweep, output = sweep[::-1], output[::-1]
    elif not np.all(steps > 0):
        raise SnmError(f"{name}: sweep is not monotone")

    span = high - low
    tolerance = SPAN_TOLERANCE * span
    if sweep[0] > low + tolerance or sweep[-1] < high - tolerance:
        raise SnmError(
            f"{name}: sweep covers {sweep[0]:.4g} to {sweep[-1]:.4g} V, "
            f"not the rails {low:.4g} to {high:.4g} V"
        )
    if output.min() < low - 0.1 * span or output.max() > high + 0.1 * span:
        raise SnmError(
            f"{name}: output runs from {output.min():.4g} to {output.max():.4g} V, "
            f"outside the rails {low:.4g} to {high:.4g} V"
        )
    return sweep, output


def _closed_lobe(gap):
    """Largest positive gap inside a run that is closed at both ends."""
    best = 0.0
    positive = gap > 0
    start = None
    for index, inside in enumerate(positive):
        if inside and start is None:
            start = index
        if start is not None and (not inside or index == len(gap) - 1):
            stop = index if not inside else index + 1
            if start > 0 and stop < len(gap):
                best = max(best, float(gap[start:stop].max()))
            start = None
    return best


def snm(q_sweep, qb_of_q, qb_sweep, q_of_qb, low, high):
    """Return the butterfly's SNM and both lobes, in volts.

    Curve A is QB against a swept Q, curve B is Q against a swept QB. Both
    sweeps must run between the rails low and high. lobe_a is the lobe of
    the state Q low, QB high, and lobe_b that of Q high. Raises SnmError on
    a butterfly with one lobe.
    """
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise SnmError(f"rails {low} to {high} V are not in order")

    x_a, y_a = _check_curve("curve A", q_sweep, qb_of_q, low, high)
    y_b, x_b = _check_curve("curve B", qb_sweep, q_of_qb, low, high)

    # Cut both curves with the lines QB = Q + c. A square in a lobe has its
    # diagonal on such a line, with one corner on each curve.
    offset_a = y_a - x_a
    offset_b = y_b - x_b
    if not np.all(np.diff(offset_a) < 0):
        raise SnmError("curve A: QB - Q is not falling along the sweep, so it is no inverter curve")
    if not np.all(np.diff(offset_b) > 0):
        raise SnmError("curve B: QB - Q is not rising along the sweep, so it is no inverter curve")

    # The gap is piecewise linear in c, so its extremes lie on the curves' own points
    c_low = max(offset_a[-1], offset_b[0])
    c_high = min(offset_a[0], offset_b[-1])
    if not c_high > c_low:
        raise SnmError("the curves do not overlap")
    cuts = np.concatenate([offset_a, offset_b, [c_low, c_high]])
    cuts = np.unique(cuts[(cuts >= c_low) & (cuts <= c_high)])

    q_on_a = np.interp(cuts, offset_a[::-1], x_a[::-1])
    q_on_b = np.interp(cuts, offset_b, x_b)
    gap = q_on_a - q_on_b

    # A lobe is a run of one sign closed by crossings at both ends. Runs that
    # reach the end of the cuts are open regions, as in a monostable cell,
    # unless both curves meet there in a shared corner.
    closing = END_TOLERANCE * (high - low)
    for end in (0, -1):
        if abs(gap[end]) <= closing:
            gap[end] = 0.0
    lobe_a = _closed_lobe(gap)
    lobe_b = _closed_lobe(-gap)

    if lobe_a <= LOBE_FLOOR or lobe_b <= LOBE_FLOOR:
        raise SnmError(
            f"single-lobe butterfly (Q-low lobe {lobe_a * 1e3:.2f} mV, "
            f"Q-high lobe {lobe_b * 1e3:.2f} mV): the cell has one stable state"
        )
    return Butterfly(min(lobe_a, lobe_b), lobe_a, lobe_b)


def read_curve(path):
    """Read a two-column file (sweep, output), skipping blank and # lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SnmError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        fields = text.split()
        if len(fields) < 2:
            raise SnmError(f"{path}:{number}: expected two columns, got {text!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise SnmError(f"{path}:{number}: not a number in {text!r}") from error
    if not rows:
        raise SnmError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def snm_from_files(path_a, path_b, low, high):
    q_sweep, qb_of_q = read_curve(path_a)
    qb_sweep, q_of_qb = read_curve(path_b)
    return snm(q_sweep, qb_of_q, qb_sweep, q_of_qb, low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNM of a butterfly from two transfer curves")
    parser.add_argument("curve_a", help="two columns: Q swept, QB")
    parser.add_argument("curve_b", help="two columns: QB swept, Q")
    parser.add_argument("--low", type=float, default=0.0, help="lower rail in volts (default 0)")
    parser.add_argument("--high", type=float, required=True, help="upper rail in volts")
    args = parser.parse_args(argv)

    try:
        result = snm_from_files(args.curve_a, args.curve_b, args.low, args.high)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {result.snm * 1e3:.3f}")
    print(f"lobe_a_mv = {result.lobe_a * 1e3:.3f}")
    print(f"lobe_b_mv = {result.lobe_b * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
