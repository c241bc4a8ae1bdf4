"""Column development bench runner: parsing and checks."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dev_column", ROOT / "benches" / "dev_column.py")
dev_column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dev_column)


def good_figures():
    figures = dict(dev_column.EXPECTED)
    for cycle in (2, 4, 6, 7, 9, 10):
        figures[f"read_cycle{cycle} t_access_ns"] = 2.5
        figures[f"read_cycle{cycle} t_sae_ns"] = 2.2
        figures[f"read_cycle{cycle} split_at_sae_mv"] = 1500.0
    figures.update({"t_write_ns": 0.3, "t_wl_rise_ns": 0.2, "t_precharge_ns": 0.4,
                    "p_column_uw": 120.0, "wl_glitch_mv": 1.0, "sleep_wl15_max_mv": 0.0,
                    "sleep_pchb_max_mv": 0.0})
    return figures


def test_parse_reads_names_with_a_space_and_numbers():
    text = "noise\nread_cycle2 dout = 1\nt_wl_rise_ns = 2.5e-01\nx = 1 = 2\n"
    figures = dev_column.parse_figures(text)
    assert figures == {"read_cycle2 dout": 1.0, "t_wl_rise_ns": 0.25}


def test_parse_rejects_a_garbled_value():
    with pytest.raises(ValueError):
        dev_column.parse_figures("read_cycle2 t_access_ns = 1.6e-0x9\n")


def test_check_passes_a_good_run():
    assert dev_column.check(good_figures()) == []


def test_check_catches_swapped_read_bits():
    figures = good_figures()
    figures["read_cycle2 dout"], figures["read_cycle4 dout"] = 0.0, 1.0
    problems = dev_column.check(figures)
    assert len(problems) == 2
    assert any("read_cycle2 dout" in p for p in problems)
    assert any("read_cycle4 dout" in p for p in problems)


def test_check_catches_a_blocked_write_that_went_through():
    figures = good_figures()
    figures["sleep_cycle8 q15"] = 1.0
    assert dev_column.check(figures) == ["sleep_cycle8 q15 = 1, expected 0"]


def test_check_flags_a_failed_measure_and_a_missing_figure():
    figures = good_figures()
    figures["read_cycle9 t_access_ns"] = -1e9
    del figures["t_precharge_ns"]
    problems = dev_column.check(figures)
    assert any("read_cycle9 t_access_ns" in p for p in problems)
    assert "t_precharge_ns missing" in problems


def test_check_holds_the_glitch_ceiling_in_both_orders():
    figures = good_figures()
    figures["wl_glitch_mv"] = 200.0
    assert dev_column.check(figures) == ["wl_glitch_mv = 200, above 100"]
    figures["wl_glitch_mv"] = 50.0
    figures["sleep_pchb_max_mv"] = 200.0
    assert dev_column.check(figures) == ["sleep_pchb_max_mv = 200, above 100"]


def test_subckt_text_uncomments_the_top_cell(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "xschem"
    folder.mkdir(parents=True)
    (folder / "sh_demo.spice").write_text(
        "** sch_path: x\n**.subckt sh_demo A B\n*+ C\nXM1 A B C C nfet\n**.ends\n.end\n")
    monkeypatch.setattr(dev_column, "ROOT", tmp_path)
    text = dev_column.subckt_text("sh_demo")
    assert ".subckt sh_demo A B\n+ C\n" in text
    assert ".ends\n" in text and "\n.end\n" not in text


def test_subckt_text_fails_on_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(dev_column, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        dev_column.subckt_text("sh_nothing")
