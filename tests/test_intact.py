"""Retention check on known node sets."""

import pytest

from tools.intact import IntactError, array_intact, cell_intact, failing_cells, pattern_bit

VVDD, VVSS = 1.10, 0.40


def array_nodes(pattern, vvdd=VVDD, vvss=VVSS, rows=4, columns=4, prefix="xcore."):
    nodes = {}
    for row in range(rows):
        for column in range(columns):
            bit = pattern_bit(row, column, pattern)
            nodes[f"{prefix}q_{row}_{column}"] = vvdd if bit else vvss
            nodes[f"{prefix}qb_{row}_{column}"] = vvss if bit else vvdd
    return nodes


def test_pattern_matches_search_words():
    print("checkerboard bit of word r, bit c is c ^ r ^ inverse")
    assert [pattern_bit(0, c, 0) for c in range(4)] == [0, 1, 0, 1]
    assert [pattern_bit(1, c, 0) for c in range(4)] == [1, 0, 1, 0]
    assert [pattern_bit(1, c, 1) for c in range(4)] == [0, 1, 0, 1]
    with pytest.raises(IntactError):
        pattern_bit(0, 0, 2)


def test_clean_cell_in_both_states():
    print("a cell on its rails holds either bit")
    assert cell_intact(VVDD, VVSS, 1, VVDD, VVSS)
    assert cell_intact(VVSS, VVDD, 0, VVDD, VVSS)


def test_flipped_cell_fails():
    print("a cell holding the other bit fails")
    assert not cell_intact(VVSS, VVDD, 1, VVDD, VVSS)
    assert not cell_intact(VVDD, VVSS, 0, VVDD, VVSS)


def test_metastable_cell_fails():
    print("both nodes at mid rail fail")
    middle = (VVDD + VVSS) / 2
    assert not cell_intact(middle, middle, 1, VVDD, VVSS)
    assert not cell_intact(middle, middle, 0, VVDD, VVSS)


def test_band_is_ten_percent_of_cell_voltage():
    print("band edge at 70 mV for a 0.7 V cell, on both nodes and both rails")
    span = VVDD - VVSS
    inside, outside = 0.099 * span, 0.101 * span
    assert cell_intact(VVDD - inside, VVSS + inside, 1, VVDD, VVSS)
    assert not cell_intact(VVDD - outside, VVSS, 1, VVDD, VVSS)
    assert not cell_intact(VVDD, VVSS + outside, 1, VVDD, VVSS)
    assert not cell_intact(VVSS, VVDD - outside, 0, VVDD, VVSS)
    assert not cell_intact(VVSS + outside, VVDD, 0, VVDD, VVSS)
    # a node pushed past its rail counts the same way
    assert cell_intact(VVDD + inside, VVSS - inside, 1, VVDD, VVSS)
    assert not cell_intact(VVDD + outside, VVSS, 1, VVDD, VVSS)


def test_band_scales_with_cell_voltage():
    print("the same 50 mV offset passes a wide cell and fails a narrow one")
    assert cell_intact(1.55, 0.25, 1, 1.6, 0.2)
    assert not cell_intact(0.85, 0.55, 1, 0.9, 0.6)


def test_whole_array_both_patterns():
    print("clean array passes its own pattern and fails the inverse")
    for pattern in (0, 1):
        nodes = array_nodes(pattern)
        assert array_intact(nodes, pattern, VVDD, VVSS, rows=4, columns=4)
        assert len(failing_cells(nodes, 1 - pattern, VVDD, VVSS, rows=4, columns=4)) == 16


def test_one_flipped_cell_is_named():
    print("one flipped cell in the array is found by row and column")
    nodes = array_nodes(0)
    nodes["xcore.q_2_3"], nodes["xcore.qb_2_3"] = nodes["xcore.qb_2_3"], nodes["xcore.q_2_3"]
    assert failing_cells(nodes, 0, VVDD, VVSS, rows=4, columns=4) == [(2, 3)]
    assert not array_intact(nodes, 0, VVDD, VVSS, rows=4, columns=4)


def test_names_in_any_case():
    print("ngspice upper and lower case names are read alike")
    nodes = {key.upper(): value for key, value in array_nodes(1).items()}
    assert array_intact(nodes, 1, VVDD, VVSS, rows=4, columns=4)


def test_missing_node_fails():
    print("a missing node raises")
    nodes = array_nodes(0)
    del nodes["xcore.qb_3_1"]
    with pytest.raises(IntactError, match="qb_3_1"):
        failing_cells(nodes, 0, VVDD, VVSS, rows=4, columns=4)


def test_garbled_values_fail():
    print("a non-number, NaN or rails out of order raise")
    with pytest.raises(IntactError):
        cell_intact("1.1V?", VVSS, 1, VVDD, VVSS)
    with pytest.raises(IntactError):
        cell_intact(float("nan"), VVSS, 1, VVDD, VVSS)
    with pytest.raises(IntactError):
        cell_intact(VVDD, VVSS, 1, VVSS, VVDD)
    with pytest.raises(IntactError):
        cell_intact(VVDD, VVSS, 1, VVDD, VVDD)
    with pytest.raises(IntactError):
        cell_intact(VVDD, VVSS, 2, VVDD, VVSS)
