"""Read-back and access-time measurement of the array and rowcol benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stimulus  # noqa: E402

VDD = 1.8


def ideal_douts(operations, delay_ns, flip=None):
    """DOUT waveforms that settle delay_ns after each read's edge, with one bit flipped where asked."""
    times, douts = [0.0], [[0.0] for _ in range(stimulus.BITS)]
    for cycle, edge, _ in stimulus.sample_times_ns(operations):
        _, address, expect, _ = operations[cycle]
        for when, settled in ((edge + delay_ns - 0.05, False), (edge + delay_ns + 0.05, True)):
            times.append(when * 1e-9)
            for bit in range(stimulus.BITS):
                want = expect >> bit & 1
                if flip == (cycle, bit):
                    want ^= 1
                douts[bit].append(want * VDD if settled else douts[bit][-1])
    times.append(stimulus.end_ns(operations) * 1e-9)
    for bit in range(stimulus.BITS):
        douts[bit].append(douts[bit][-1])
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
