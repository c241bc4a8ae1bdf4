"""Wake bench deck and the search conditions of a die."""

import re
from pathlib import Path

from benches import retention_lib as lib
from benches import wake


def die(tmp_path):
    return lib.Die(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                   vdd=1.98, temp=-40.0)


def test_first_word_is_the_checkerboard_of_row_15():
    assert wake.word(15, 0) == 0x5555
    assert wake.word(0, 0) == 0xAAAA
    assert wake.word(15, 1) == 0xAAAA


def test_search_conditions_move_supply_and_temperature(tmp_path):
    corner = die(tmp_path)
    assert corner.condition_lines == []
    searched = corner.at(lib.SEARCH_VDD, lib.SEARCH_TEMP, tmp_path / "search")
    print(f"search conditions: {searched.condition_lines}")
    assert searched.condition_lines == [".temp 125", ".param vdd=1.62"]
    assert searched.header == corner.header and searched.folder.is_dir()


def test_dout_latch_starts_opposite_to_the_first_read(tmp_path, monkeypatch):
    monkeypatch.setattr(lib, "ladder_guess", lambda netlist, vdd: {f"{side}{k}": 0.1 * k for side in "pn" for k in range(8)})
    text = wake.deck(die(tmp_path), 2, (0.6, 0.05), 1e-20)
    first = wake.word(wake.FIRST_WORD, 0)
    for bit in range(wake.BITS):
        m = float(re.search(rf"v\(xmacro\.xsense{bit}\.m\)=(\S+)", text)[1])
        assert (m > 1.0) == bool(first >> bit & 1), f"bit {bit}"
    assert "v(xmacro.vgp)=0.2" in text


def test_ret_falls_just_after_an_edge_and_the_read_rides_the_next():
    assert 0 < wake.RET_FALL_NS - (wake.FIRST_EDGE_NS + wake.PERIOD_NS) <= 1.0
    assert wake.READ_EDGE_NS - wake.RET_FALL_NS < wake.PERIOD_NS
