"""Entry bench measurements."""

import math

import pytest

from benches import entry


def exponential(final, step, tau, stop, points=4000, start=0.0):
    times = [start + stop * k / points for k in range(points + 1)]
    return times, [final + step * math.exp(-(t - start) / tau) for t in times]


# settling of known waveforms

def test_exponential_settles_at_known_time():
    print("exponential from 1.98 V to 0.5 V, tau 2 us")
    times, values = exponential(0.5, 1.48, 2e-6, 40e-6)
    found = entry.settling(times, values, 0.0, reference=0.5)
    expected = 2e-6 * math.log(1.48 / entry.BAND_V)
    assert found.settled
    assert found.time == pytest.approx(expected, rel=0.03)
    assert found.to_reference == pytest.approx(expected, rel=0.03)
    assert found.final == pytest.approx(0.5, abs=1e-4)
    assert abs(found.slope) < 1.0


def test_rising_rail_settles_after_start():
    print("VVSS rising to 66 mV from 1 us on")
    times, values = exponential(0.066, -0.066, 0.5e-6, 20e-6, start=1e-6)
    values = [0.0 if t < 1e-6 else v for t, v in zip(times, values)]
    found = entry.settling(times, values, 1e-6)
    assert found.time == pytest.approx(0.5e-6 * math.log(6.6), rel=0.05)


def test_reference_far_from_end_is_not_reached():
    print("rail settles 30 mV away from its DC value")
    times, values = exponential(0.5, 1.48, 2e-6, 40e-6)
    found = entry.settling(times, values, 0.0, reference=0.53)
    assert found.settled
    assert found.to_reference is None


def test_drifting_rail_is_not_settled():
    print("rail falling 10 mV per us through the whole run")
    times = [k * 1e-8 for k in range(3001)]
    values = [1.8 - 1e4 * t for t in times]
    found = entry.settling(times, values, 0.0)
    assert not found.settled
    assert found.time is None
    assert found.slope == pytest.approx(-1e4, rel=1e-6)


def test_slow_tail_is_not_settled():
    print("exponential with tau 10 us cut off at 40 us")
    times, values = exponential(0.5, 1.48, 10e-6, 40e-6)
    assert not entry.settling(times, values, 0.0).settled


# waveform files

NAMES = ["v(vvdd)", "v(vvss)"]


def test_empty_file_fails(tmp_path):
    print("empty waveform file")
    path = tmp_path / "rails.txt"
    path.write_text("")
    with pytest.raises(entry.EntryError):
        entry.read_table(path, 2, NAMES)


def test_missing_file_fails(tmp_path):
    print("missing waveform file")
    with pytest.raises(entry.EntryError):
        entry.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    " time v(vvdd) v(vvss)\n 0 1.98 0\n 1e-9 1.97\n",
    " time v(vvdd) v(vvss)\n 0 1.98 0\n 1e-9 1.97 nan\n",
    " time v(vvdd) v(vvss)\n 0 1.98 0\n 1e-9 1.97 0.0x1\n",
    " time v(vvdd) v(vss)\n 0 1.98 0\n 1e-9 1.97 0.001\n",
    " time v(vvdd) v(vvss)\n 1e-9 1.98 0\n 0 1.97 0.001\n",
    " time v(vvdd) v(vvss)\n 0 1.98 0\n",
    "\x00\x17garbage\n",
])
def test_garbled_file_fails(tmp_path, text):
    print(f"garbled waveform file {text[:30]!r}")
    path = tmp_path / "rails.txt"
    path.write_text(text)
    with pytest.raises(entry.EntryError):
        entry.read_table(path, 2, NAMES)


def test_good_file_reads(tmp_path):
    print("well-formed waveform file")
    path = tmp_path / "rails.txt"
    path.write_text(" time v(vvdd) v(vvss)\n 0 1.98 0\n 1e-9 1.97 0.001\n")
    assert entry.read_table(path, 2, NAMES) == [[0.0, 1.98, 0.0], [1e-9, 1.97, 0.001]]


# cell loss over time

def storage_row(time, vvdd, vvss, flipped=()):
    values = [time, vvdd, vvss]
    for row in range(16):
        for column in range(16):
            bit = (row + column) % 2
            if (row, column) in flipped:
                bit = 1 - bit
            q, qb = (vvdd, vvss) if bit else (vvss, vvdd)
            values += [q, qb]
    return values


def test_first_loss_time_and_end_count():
    print("one cell flips at 3 us")
    rows = [storage_row(1e-6, 1.0, 0.05), storage_row(3e-6, 0.5, 0.06, {(15, 15)}),
            storage_row(4e-6, 0.5, 0.06, {(15, 15), (0, 1)})]
    first, lost = entry.first_loss(rows, 0)
    assert first == pytest.approx(3e-6)
    assert sorted(lost) == [(0, 1), (15, 15)]


def test_no_loss_gives_none():
    print("every cell holds")
    first, lost = entry.first_loss([storage_row(0.0, 1.98, 0.0), storage_row(1e-6, 0.5, 0.06)], 0)
    assert first is None and lost == []
