"""Wake bench deck and judgement."""

import re

import pytest

from benches import retention_lib as lib
from benches import wake
from tools.intact import pattern_bit

VDD = 1.8


def die(tmp_path):
    return lib.Die(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                   vdd=VDD, temp=-40.0)


def cells(vvdd, vvss, flipped=()):
    nodes = {}
    for row in range(wake.WORDS):
        for bit in range(wake.BITS):
            value = pattern_bit(row, bit, 0)
            if (row, bit) in flipped:
                value = 1 - value
            nodes[f"q_{row}_{bit}"] = vvdd if value else vvss
            nodes[f"qb_{row}_{bit}"] = vvss if value else vvdd
    return nodes


def test_first_word_is_the_checkerboard_of_row_15():
    assert wake.word(15, 0) == 0x5555
    assert wake.word(0, 0) == 0xAAAA
    assert wake.word(15, 1) == 0xAAAA


def test_every_word_is_read_once_starting_with_the_critical_row():
    print("16 reads, word 15 first, each address once")
    assert wake.READ_ORDER[0] == 15
    assert sorted(wake.READ_ORDER) == list(range(16))
    last_capture = wake.read_edge(len(wake.READ_ORDER) - 1) + wake.CAPTURE_SAMPLE_NS
    assert last_capture < wake.STOP_NS


def test_address_changes_after_the_edge_that_took_it():
    points = wake.address_points(0)
    changes = [time for time, _ in points[1::2]]
    assert all((time - wake.READ_EDGE_NS) % wake.PERIOD_NS == pytest.approx(1.0) for time in changes)


def test_cells_judged_against_vdd_and_vss():
    print("cells on restored rails count; rails that never recover count nothing")
    assert wake.cells_after_wake(cells(VDD, 0.0), VDD, VDD, 0.0) == 256
    assert wake.cells_after_wake(cells(VDD, 0.0, [(2, 3)]), VDD, VDD, 0.0) == 255
    # a header that never turns on: rails still at their retention values, cells on them
    assert wake.cells_after_wake(cells(0.5, 0.05), VDD, 0.5, 0.05) == 0
    # rails back but the cells still at the retention voltages fail against VDD
    assert wake.cells_after_wake(cells(0.5, 0.05), VDD, VDD, 0.0) == 0
    assert wake.cells_after_wake(cells(VDD, 0.0), VDD, VDD, 0.2) == 0


def test_reads_count_levels_in_both_orders():
    print("a bit high where 0 is expected, or low where 1 is, fails; mid-rail fails both ways")
    values = {}
    for index, address in enumerate(wake.READ_ORDER):
        expected = wake.word(address, 0)
        for bit in range(wake.BITS):
            values[f"dout_{index}_{bit}"] = VDD if expected >> bit & 1 else 0.0
    assert wake.bits_read(values, VDD) == 256
    values["dout_0_0"] = VDD - values["dout_0_0"]
    values["dout_3_1"] = VDD - values["dout_3_1"]
    values["dout_5_5"] = VDD / 2
    assert wake.bits_read(values, VDD) == 253
    del values["dout_7_7"]
    with pytest.raises(KeyError):
        wake.bits_read(values, VDD)


def test_deck_holds_the_retention_state(tmp_path, monkeypatch):
    monkeypatch.setattr(lib, "ladder_guess", lambda netlist, vdd: {f"{side}{k}": 0.1 * k for side in "pn" for k in range(8)})
    text = wake.deck(die(tmp_path), 2, (0.6, 0.05), 1e-20)
    first = wake.word(wake.READ_ORDER[0], 0)
    for bit in range(wake.BITS):
        m = float(re.search(rf"v\(xmacro\.xsense{bit}\.m\)=(\S+)", text)[1])
        assert (m > 1.0) == bool(first >> bit & 1), f"bit {bit}"
    assert "v(xmacro.vgp)=0.2" in text
    assert "v(xmacro.xretctl.xflop.a_1108_47)=1.8" in text
    assert "v(xmacro.xcore.q_0_1)=0.6" in text


def test_ret_falls_just_after_an_edge_and_the_read_rides_the_next():
    assert 0 < wake.RET_FALL_NS - (wake.FIRST_EDGE_NS + wake.PERIOD_NS) <= 1.0
    assert wake.READ_EDGE_NS - wake.RET_FALL_NS < wake.PERIOD_NS
