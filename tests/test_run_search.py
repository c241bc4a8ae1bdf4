"""Trim search run on outcome tables."""

import pytest

from tools.run_search import SearchError, outcome_letters, parse, run_search


def table(passing, lowest):
    """Outcomes from code 7 down to lowest, passing where passing(code)."""
    return {(code, pattern): passing(code) for code in range(7, lowest - 1, -1) for pattern in (0, 1)}


def test_letters_order_and_unknown():
    assert outcome_letters({(0, 0): True, (0, 1): False, (7, 1): True}) == "PF" + "X" * 13 + "P"


def test_letters_refuse_garbled_outcome():
    with pytest.raises(SearchError):
        outcome_letters({(3, 0): "yes"})
    with pytest.raises(SearchError):
        outcome_letters({(8, 0): True})


def test_parse_refuses_missing_lines():
    with pytest.raises(SearchError):
        parse("kept_code = 3\n")
    assert parse("kept_code = 3\ntrim_error = 0\n") == (3, 0)


def test_search_keeps_guard_step(tmp_path):
    print("running the search on a die that fails at code 2")
    assert run_search(table(lambda code: code > 2, 2), tmp_path) == (4, 0)


def test_search_flags_code_seven_failure(tmp_path):
    assert run_search({(7, 0): False}, tmp_path) == (7, 1)


def test_search_refuses_unevaluated_code(tmp_path):
    with pytest.raises(SearchError):
        run_search(table(lambda code: True, 5), tmp_path)
