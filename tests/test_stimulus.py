"""Read-back and access-time measurement of the array and rowcol benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402

VDD = 1.8


def ideal_douts(operations, delay_ns, flip=None, slow=None, stuck=None):
    """DOUT waveforms that settle delay_ns after each read's edge.

    flip (cycle, bit) reads one bit wrong, slow (bit, delay_ns) gives one bit its own delay,
    and stuck (bit, level) holds one bit at a level in units of the supply.
    """
    times, douts = [0.0], [[0.0] for _ in range(stimulus.BITS)]
    for cycle, edge, _ in stimulus.sample_times_ns(operations):
        _, address, expect, _ = operations[cycle]
        moves = sorted({delay_ns, slow[1] if slow else delay_ns})
        for delay in moves:
            for when, settled in ((edge + delay - 0.05, False), (edge + delay + 0.05, True)):
                times.append(when * 1e-9)
                for bit in range(stimulus.BITS):
                    want = expect >> bit & 1
                    if flip == (cycle, bit):
                        want ^= 1
                    own = slow[1] if slow and slow[0] == bit else delay_ns
                    douts[bit].append(want * VDD if settled and own == delay else douts[bit][-1])
    times.append(stimulus.end_ns(operations) * 1e-9)
    for bit in range(stimulus.BITS):
        douts[bit].append(douts[bit][-1])
        if stuck and stuck[0] == bit:
            douts[bit] = [stuck[1] * VDD] * len(times)
    return times, douts


def test_sequences_have_the_planned_lengths():
    assert len(stimulus.checkerboard_sequence()) == 64
    assert len(stimulus.address_sequence()) == 32


def test_address_words_differ_on_every_address_bit():
    for address in range(16):
        for bit in range(4):
            assert stimulus.address_word(address) != stimulus.address_word(address ^ 1 << bit)


def test_all_bits_correct_and_access_time():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 3.0)
    correct, counted = stimulus.check_reads(operations, times, douts, VDD)
    assert correct["checkerboard"] == counted["checkerboard"] == 512
    accesses = stimulus.access_times_ns(operations, times, douts, VDD)
    assert max(accesses[1:]) == pytest.approx(3.0, abs=0.01)


def test_slower_access_is_the_worst_in_both_orders():
    operations = stimulus.checkerboard_sequence()
    fast, slow = ideal_douts(operations, 2.0), ideal_douts(operations, 6.0)
    assert max(stimulus.access_times_ns(operations, *slow, VDD)) == pytest.approx(6.0, abs=0.01)
    assert max(stimulus.access_times_ns(operations, *fast, VDD)) == pytest.approx(2.0, abs=0.01)


def test_one_flipped_bit_is_counted():
    operations = stimulus.checkerboard_sequence()
    first_read = stimulus.sample_times_ns(operations)[0][0]
    times, douts = ideal_douts(operations, 3.0, flip=(first_read, 5))
    correct, _ = stimulus.check_reads(operations, times, douts, VDD)
    assert correct["checkerboard"] == 511


def test_rowcol_counts_live_bits_only():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 3.0)
    live = lambda address, bit: address == 15 or bit == 15
    _, counted = stimulus.check_reads(operations, times, douts, VDD, live)
    assert counted["checkerboard"] == 62


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("0 0.0 0 0.0\n1e-9 abc 1e-9 0.0\n")
    with pytest.raises(ValueError):
        stimulus.waveforms(path, 2)
    path.write_text("")
    with pytest.raises(ValueError):
        stimulus.waveforms(path, 2)
    path.write_text("0 0.0\n")
    with pytest.raises(ValueError):
        stimulus.waveforms(path, 2)


def test_sample_outside_run_fails():
    with pytest.raises(ValueError):
        stimulus.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


def test_stuck_dout_fails():
    operations = stimulus.checkerboard_sequence()
    for level in (0, 1):
        times, douts = ideal_douts(operations, 3.0, stuck=(7, level))
        with pytest.raises(stimulus.ReadError, match="DOUT7"):
            stimulus.access_times_ns(operations, times, douts, VDD)


def test_every_dout_stuck_fails():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 3.0)
    douts = [[0.0] * len(times) for _ in douts]
    with pytest.raises(stimulus.ReadError):
        stimulus.access_times_ns(operations, times, douts, VDD)


def test_dout_after_the_sample_fails():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 19.98)
    with pytest.raises(stimulus.ReadError, match="not at"):
        stimulus.access_times_ns(operations, times, douts, VDD)


def test_late_dout_inside_the_window_is_its_access_time():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 15.0)
    assert max(stimulus.access_times_ns(operations, times, douts, VDD)) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("bit", [0, 15])
def test_one_slow_bit_first_or_last_sets_the_access(bit):
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 2.0, slow=(bit, 5.0))
    assert max(stimulus.access_times_ns(operations, times, douts, VDD)) == pytest.approx(5.0, abs=0.01)
    live = lambda address, number: address == 15 or number == 15
    assert max(stimulus.access_times_ns(operations, times, douts, VDD, live)) == pytest.approx(5.0, abs=0.01)


def test_one_slow_bit_outside_the_live_set_is_ignored():
    operations = stimulus.checkerboard_sequence()
    times, douts = ideal_douts(operations, 2.0, slow=(3, 5.0))
    live = lambda address, number: number == 15
    assert max(stimulus.access_times_ns(operations, times, douts, VDD, live)) == pytest.approx(2.0, abs=0.01)


def test_wrong_bit_at_the_sample_fails():
    operations = stimulus.checkerboard_sequence()
    first_read = stimulus.sample_times_ns(operations)[0][0]
    times, douts = ideal_douts(operations, 3.0, flip=(first_read, 5))
    with pytest.raises(stimulus.ReadError, match="DOUT5"):
        stimulus.access_times_ns(operations, times, douts, VDD)


def test_glitch_on_a_held_bit_counts_when_it_recovers():
    operations = [("read", 0, 0x0000, "checkerboard"), ("read", 1, 0x0001, "checkerboard")]
    edge = stimulus.edge_ns(1)
    times = [0.0, (edge + 1.0) * 1e-9, (edge + 1.1) * 1e-9, (edge + 4.0) * 1e-9, (edge + 4.1) * 1e-9,
             stimulus.end_ns(operations) * 1e-9]
    douts = [[0.0, 0.0, VDD, VDD, VDD, VDD]] + [[0.0] * len(times) for _ in range(stimulus.BITS - 1)]
    douts[2] = [0.0, 0.0, 0.0, VDD, 0.0, 0.0]
    assert stimulus.access_times_ns(operations, times, douts, VDD)[-1] == pytest.approx(4.05, abs=0.01)


def test_no_read_that_moves_dout_fails():
    operations = [("read", 0, 0x0000, "checkerboard"), ("read", 2, 0x0000, "checkerboard")]
    times = [0.0, stimulus.end_ns(operations) * 1e-9]
    douts = [[0.0, 0.0] for _ in range(stimulus.BITS)]
    with pytest.raises(stimulus.ReadError, match="no read moved"):
        stimulus.access_times_ns(operations, times, douts, VDD)
