"""SNM tool tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.snm import SnmError, main, read_curve, snm, snm_from_files  # noqa: E402

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 901)


def inverter(x, trip, gain, low=0.0, high=VDD):
    """Piecewise-linear inverter with its mid-swing point at trip."""
    middle = (low + high) / 2
    return np.clip(middle - gain * (x - trip), low, high)


def q_low_lobe(trip_a, trip_b, gain, span=VDD):
    """Closed-form lobe of the state Q low for two piecewise-linear inverters.

    The largest square's diagonal lies on QB = Q + c. The gap between the
    curves along c grows until both corners sit on the slopes, so the best
    square has one corner on a knee: curve A's top knee (a1, span) or curve
    B's knee (0, b2).
    """
    knee_a = trip_a - span / (2 * gain)
    knee_b = trip_b + span / (2 * gain)
    if knee_b <= span - knee_a:
        return (span / 2 + gain * trip_a - knee_b) / (1 + gain)
    c = span - knee_a
    q_on_b = (span / 2 + gain * trip_b - gain * c) / (1 + gain)
    return knee_a - q_on_b


def butterfly(trip_a, trip_b, gain):
    return SWEEP, inverter(SWEEP, trip_a, gain), SWEEP, inverter(SWEEP, trip_b, gain)


# known answers
def test_symmetric_pair_matches_closed_form():
    result = snm(*butterfly(0.9, 0.9, 4.0), 0.0, VDD)
    expected = VDD / 2 * (1 - 1 / 4.0)
    print(f"symmetric: {result.snm * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
    assert result.snm == pytest.approx(expected, abs=2e-3)
    assert result.lobe_a == pytest.approx(result.lobe_b, abs=1e-3)


def test_ideal_inverters_give_half_supply():
    result = snm(*butterfly(0.9, 0.9, 200.0), 0.0, VDD)
    assert result.snm == pytest.approx(VDD / 2 * (1 - 1 / 200.0), abs=2e-3)


def test_closed_form_reference_values():
    # values from a grid search of squares inside each lobe
    a, b = 1.0, 0.75
    assert q_low_lobe(a, b, 3.0) == pytest.approx(0.7125, abs=1e-6)
    assert q_low_lobe(b, a, 3.0) == pytest.approx(0.4625, abs=1e-6)


@pytest.mark.parametrize("trip_a, trip_b, gain", [(0.8, 1.0, 5.0), (1.0, 0.75, 3.0), (0.7, 1.1, 2.5)])
def test_asymmetric_lobes_pick_smaller(trip_a, trip_b, gain):
    expected_a = q_low_lobe(trip_a, trip_b, gain)
    expected_b = q_low_lobe(trip_b, trip_a, gain)
    assert abs(expected_a - expected_b) > 0.1

    result = snm(*butterfly(trip_a, trip_b, gain), 0.0, VDD)
    print(f"trips {trip_a}/{trip_b}: lobes {result.lobe_a * 1e3:.1f} and {result.lobe_b * 1e3:.1f} mV")
    assert result.lobe_a == pytest.approx(expected_a, abs=2e-3)
    assert result.lobe_b == pytest.approx(expected_b, abs=2e-3)
    assert result.snm == pytest.approx(min(expected_a, expected_b), abs=2e-3)

    # swap the curves, and the lobes swap with them
    swapped = snm(*butterfly(trip_b, trip_a, gain), 0.0, VDD)
    assert swapped.lobe_a == pytest.approx(expected_b, abs=2e-3)
    assert swapped.lobe_b == pytest.approx(expected_a, abs=2e-3)
    assert swapped.snm == pytest.approx(result.snm, abs=1e-6)


def test_offset_rails():
    # a retention butterfly between 0.6 and 1.2 V
    low, high = 0.6, 1.2
    sweep = np.linspace(low, high, 301)
    curve = inverter(sweep, 0.9, 6.0, low, high)
    result = snm(sweep, curve, sweep, curve, low, high)
    assert result.snm == pytest.approx((high - low) / 2 * (1 - 1 / 6.0), abs=2e-3)


def test_falling_sweep_is_accepted():
    q, qb_of_q, qb, q_of_qb = butterfly(0.8, 1.0, 5.0)
    forward = snm(q, qb_of_q, qb, q_of_qb, 0.0, VDD)
    backward = snm(q[::-1], qb_of_q[::-1], qb, q_of_qb, 0.0, VDD)
    assert backward.snm == pytest.approx(forward.snm, abs=1e-9)


# failures
def test_truncated_curve_fails():
    q, qb_of_q, qb, q_of_qb = butterfly(0.9, 0.9, 4.0)
    keep = q < 0.6 * VDD
    with pytest.raises(SnmError, match="not the rails"):
        snm(q[keep], qb_of_q[keep], qb, q_of_qb, 0.0, VDD)
    with pytest.raises(SnmError, match="not the rails"):
        snm(q, qb_of_q, qb[30:], q_of_qb[30:], 0.0, VDD)


def test_single_lobe_fails():
    # curve B's trip far above curve A's leaves only the Q-high state
    with pytest.raises(SnmError, match="single-lobe"):
        snm(*butterfly(0.2, 1.6, 3.0), 0.0, VDD)
    with pytest.raises(SnmError, match="single-lobe"):
        snm(*butterfly(1.6, 0.2, 3.0), 0.0, VDD)


def test_monostable_low_gain_fails():
    # gain below one crosses once, and the open regions between the curves are no lobes
    with pytest.raises(SnmError, match="single-lobe"):
        snm(*butterfly(0.9, 0.9, 0.8), 0.0, VDD)


def test_rising_curve_fails():
    q, qb_of_q, qb, q_of_qb = butterfly(0.9, 0.9, 4.0)
    with pytest.raises(SnmError, match="no inverter"):
        snm(q, VDD - qb_of_q, qb, q_of_qb, 0.0, VDD)


def test_bad_arrays_fail():
    q, qb_of_q, qb, q_of_qb = butterfly(0.9, 0.9, 4.0)
    with pytest.raises(SnmError, match="points"):
        snm(q, qb_of_q[:-1], qb, q_of_qb, 0.0, VDD)
    broken = qb_of_q.copy()
    broken[100] = np.nan
    with pytest.raises(SnmError, match="NaN"):
        snm(q, broken, qb, q_of_qb, 0.0, VDD)
    shuffled = q.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(SnmError, match="not monotone"):
        snm(shuffled, qb_of_q, qb, q_of_qb, 0.0, VDD)
    with pytest.raises(SnmError, match="outside the rails"):
        snm(q, qb_of_q * 3, qb, q_of_qb, 0.0, VDD)


# files and command line
def write_curve(path, sweep, output):
    path.write_text("".join(f"{x:.6e} {y:.6e}\n" for x, y in zip(sweep, output)))
    return path


def test_files_and_command_line(tmp_path, capsys):
    q, qb_of_q, qb, q_of_qb = butterfly(0.8, 1.0, 5.0)
    path_a = write_curve(tmp_path / "a.txt", q, qb_of_q)
    path_b = write_curve(tmp_path / "b.txt", qb, q_of_qb)

    result = snm_from_files(path_a, path_b, 0.0, VDD)
    assert result.snm == pytest.approx(q_low_lobe(0.8, 1.0, 5.0), abs=2e-3)

    assert main([str(path_a), str(path_b), "--high", str(VDD)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("snm_mv =")[1].split()[0])
    assert value == pytest.approx(620.0, abs=2.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 1.8\n0.1 1.79\n0.2 oops\n")
    with pytest.raises(SnmError, match="not a number"):
        read_curve(path)

    path.write_text("0.0\n0.1\n")
    with pytest.raises(SnmError, match="two columns"):
        read_curve(path)

    path.write_text("# header only\n")
    with pytest.raises(SnmError, match="no data"):
        read_curve(path)

    with pytest.raises(SnmError):
        read_curve(tmp_path / "missing.txt")


def test_command_line_fails_on_truncated_file(tmp_path):
    q, qb_of_q, qb, q_of_qb = butterfly(0.9, 0.9, 4.0)
    path_a = write_curve(tmp_path / "a.txt", q[:400], qb_of_q[:400])
    path_b = write_curve(tmp_path / "b.txt", qb, q_of_qb)
    assert main([str(path_a), str(path_b), "--high", str(VDD)]) == 1


# read_mc post script and the hold butterfly's failure paths
def test_read_mc_post(tmp_path, monkeypatch, capsys):
    from benches import read_mc_post

    q, qb_of_q, qb, q_of_qb = butterfly(1.0, 0.75, 3.0)
    write_curve(tmp_path / "curve_a.txt", q, qb_of_q)
    write_curve(tmp_path / "curve_b.txt", qb, q_of_qb)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert read_mc_post.main() == 0
    value = float(capsys.readouterr().out.split("read_snm_mv =")[1].split()[0])
    assert value == pytest.approx(462.5, abs=2.0)

    # a truncated curve and a missing one must fail
    write_curve(tmp_path / "curve_b.txt", qb[:300], q_of_qb[:300])
    assert read_mc_post.main() == 1
    (tmp_path / "curve_b.txt").unlink()
    assert read_mc_post.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert read_mc_post.main() == 1


def test_hold_butterfly_refuses_bad_input(tmp_path):
    from benches.butterfly import ButterflyError, hold_deck, hold_snm

    deck = hold_deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.2, 0.6)
    assert "sh_bitcell" in deck and "alterparam" in deck and "dc vbf_force 0.6 1.2" in deck
    with pytest.raises(ButterflyError, match="not in order"):
        hold_deck(tmp_path / "h.spice", tmp_path / "n.spice", 0.6, 1.2)
    with pytest.raises(ButterflyError, match="missing"):
        hold_snm(tmp_path / "nokit.spice", tmp_path / "n.spice", 1.2, 0.6, tmp_path)
