#!/usr/bin/env python3
"""Access sequences of the array and rowcol benches, their PWL stimulus, and the read-back check."""

import math
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
HOLD_NS = 1.0
SAMPLE_BEFORE_EDGE_NS = 0.1
SOURCE_OHMS = 100
IDLE_TRIM = 3
HERE = Path(__file__).resolve().parent


def checkerboard(address, invert):
    return sum(((bit ^ address ^ invert) & 1) << bit for bit in range(BITS))


def address_word(address):
    """Address and complement repeated, so that two words that share a row always differ."""
    nibble = address & 0xF
    return nibble | (~nibble & 0xF) << 4 | nibble << 8 | (~nibble & 0xF) << 12


def checkerboard_sequence():
    """64 cycles: checkerboard write, alternating read and inverse write, inverse read."""
    operations = [("write", address, checkerboard(address, 0), "checkerboard") for address in range(WORDS)]
    for address in range(WORDS):
        operations.append(("read", address, checkerboard(address, 0), "checkerboard"))
        operations.append(("write", address, checkerboard(address, 1), "alternating"))
    operations += [("read", address, checkerboard(address, 1), "checkerboard") for address in range(WORDS)]
    return operations


def address_sequence():
    """32 cycles: a word of its own at every address, then every word read after the last write."""
    operations = [("write", address, address_word(address), "address") for address in range(WORDS)]
    operations += [("read", address, address_word(address), "address") for address in range(WORDS)]
    return operations


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def end_ns(operations):
    return edge_ns(len(operations)) + 2.0


def section_window_ns(operations, section):
    """First and last edge of a section, for power averaging."""
    cycles = [cycle for cycle, operation in enumerate(operations) if operation[3] == section]
    return edge_ns(cycles[0]), edge_ns(cycles[-1] + 1)


def pwl(levels, name):
    """PWL points in units of vdd for a signal that takes level[k] in cycle k, changing HOLD_NS after the edge before."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge_ns(cycle - 1) + HOLD_NS
            points += [(start, levels[cycle - 1]), (start + EDGE_NS, levels[cycle])]
    text = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in points)
    return f"v{name.lower()}_source {name.lower()}_source 0 pwl({text})\nr{name.lower()}_source {name.lower()}_source {name} {SOURCE_OHMS}"


def clock(operations):
    points = ["0 0"]
    for cycle in range(len(operations) + 1):
        rise = edge_ns(cycle) - EDGE_NS / 2
        fall = rise + PERIOD_NS / 2
        points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + EDGE_NS:.3f}n 0"]
    return f"vclk_source clk_source 0 pwl({' '.join(points)})\nrclk_source clk_source CLK {SOURCE_OHMS}"


def stimulus(operations, trim=IDLE_TRIM):
    """PWL sources for every input of the macro, one cycle per operation."""
    signals = {
        "EN": [1] * len(operations),
        "WE": [int(kind == "write") for kind, *_ in operations],
        "RET": [0] * len(operations),
    }
    for bit in range(4):
        signals[f"ADDR{bit}"] = [address >> bit & 1 for _, address, *_ in operations]
    for bit in range(BITS):
        signals[f"DIN{bit}"] = [data >> bit & 1 if kind == "write" else 0 for kind, _, data, _ in operations]
    for bit in range(3):
        signals[f"TRIM{bit}"] = [trim >> bit & 1] * len(operations)
    return "\n".join([clock(operations)] + [pwl(levels, name) for name, levels in signals.items()])


def sample_times_ns(operations):
    """For each read: its cycle, the clock edge that starts it, and the time DOUT is sampled."""
    return [(cycle, edge_ns(cycle), edge_ns(cycle + 1) - SAMPLE_BEFORE_EDGE_NS)
            for cycle, (kind, *_) in enumerate(operations) if kind == "read"]


def read_columns(path):
    """A wrdata file of time and the DOUT voltages, as a list of rows; fails on anything garbled."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:80]}") from None
        if any(math.isnan(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path} has rows of different lengths")
    return rows


def waveforms(path, count):
    """Time and count signals from wrdata, which writes a time column before every vector."""
    rows = read_columns(path)
    if len(rows[0]) != 2 * count:
        raise ValueError(f"{path} has {len(rows[0])} columns, expected {2 * count}")
    times = [row[0] for row in rows]
    for index in range(count):
        if any(abs(row[2 * index] - row[0]) > 1e-15 for row in rows):
            raise ValueError(f"{path}: the time columns disagree")
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"sample time {when:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def check_reads(operations, times, douts, vdd, live=lambda address, bit: True, sections=None):
    """Bits read correctly per section, with DOUT taken as a logic level at 10% of a rail or failing."""
    correct, counted = {}, {}
    for cycle, _, sample in sample_times_ns(operations):
        kind, address, expect, section = operations[cycle]
        if sections is not None and section not in sections:
            continue
        for bit in range(BITS):
            if not live(address, bit):
                continue
            level = value_at(times, douts[bit], sample * 1e-9)
            want = expect >> bit & 1
            good = level > 0.9 * vdd if want else level < 0.1 * vdd
            counted[section] = counted.get(section, 0) + 1
            correct[section] = correct.get(section, 0) + int(good)
    return correct, counted


class ReadError(ValueError):
    """A live DOUT bit that did not reach its value inside the read's window."""


def last_crossing(times, values, level, start, stop):
    """Time and direction (True for rising) of the last crossing of level between start and stop, or None."""
    found = None
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        when = times[index - 1] + share * (times[index] - times[index - 1])
        if start <= when <= stop:
            found = (when, after >= 0)
    return found


def access_times_ns(operations, times, douts, vdd, live=lambda address, bit: True, sections=None):
    """Clock edge to the last live DOUT bit crossing half the supply, for every read that moves DOUT.

    Each live bit must end the window (edge to sample) within 10% of its rail, and a bit
    that starts the read on the wrong side must cross in the right direction inside it.
    Anything else raises ReadError, so that a dead or late read can never give an access time.
    """
    found = []
    for cycle, edge, sample in sample_times_ns(operations):
        _, address, expect, section = operations[cycle]
        if sections is not None and section not in sections:
            continue
        latest = None
        for bit in range(BITS):
            if not live(address, bit):
                continue
            want = bool(expect >> bit & 1)
            where = f"read of word {address} in cycle {cycle}, DOUT{bit}"

            # level at the sample
            final = value_at(times, douts[bit], sample * 1e-9)
            if not (final > 0.9 * vdd if want else final < 0.1 * vdd):
                raise ReadError(f"{where} is at {final:.3f} V at {sample:.1f} ns, not at {int(want)}")

            # crossing inside the window
            crossing = last_crossing(times, douts[bit], vdd / 2, edge * 1e-9, sample * 1e-9)
            started_right = (value_at(times, douts[bit], edge * 1e-9) > vdd / 2) == want
            if crossing is None:
                if not started_right:
                    raise ReadError(f"{where} never crosses {vdd / 2:.3f} V after the edge at {edge:.1f} ns")
                continue
            if crossing[1] != want:
                raise ReadError(f"{where} last crosses {vdd / 2:.3f} V in the wrong direction")
            delay = crossing[0] * 1e9 - edge
            latest = delay if latest is None else max(latest, delay)
        if latest is not None:
            found.append(latest)
    if not found:
        raise ReadError("no read moved a live DOUT bit, so there is no access time")
    return found


def main():
    full = checkerboard_sequence() + address_sequence()
    (HERE / "array_stimulus.spice").write_text(
        "* array bench stimulus\n* Generated by benches/stimulus.py; edit the script, not this file.\n" + stimulus(full) + "\n")
    (HERE / "rowcol_stimulus.spice").write_text(
        "* rowcol bench stimulus\n* Generated by benches/stimulus.py; edit the script, not this file.\n"
        + stimulus(checkerboard_sequence()) + "\n")
    print(f"wrote benches/array_stimulus.spice ({len(full)} cycles, ends at {end_ns(full):.1f} ns)")
    print(f"wrote benches/rowcol_stimulus.spice ({len(checkerboard_sequence())} cycles)")


if __name__ == "__main__":
    main()
