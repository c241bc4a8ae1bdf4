"""Recorded-run settings of the retention benches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.retention_lib import (
    GMIN_FLOOR_VARIABLE,
    SEARCH_VDD_VARIABLE,
    SettingError,
    recorded_settings,
    settings_note,
)

ROOT = Path(__file__).resolve().parent.parent


def test_defaults_without_variables():
    print("unset or empty variables leave the search at 1.62 V and gmin at 1e-20, 1e-19, 1e-18")
    assert recorded_settings({}) == (1.62, (1e-20, 1e-19, 1e-18))
    assert recorded_settings({SEARCH_VDD_VARIABLE: "", GMIN_FLOOR_VARIABLE: " "}) == (1.62, (1e-20, 1e-19, 1e-18))
    assert settings_note(1.62, (1e-20, 1e-19, 1e-18)) is None


def test_moved_search_supply_and_floor():
    print("1.98 V and a floor of 1e-21 move the search and every gmin step one decade down")
    search_vdd, steps = recorded_settings({SEARCH_VDD_VARIABLE: "1.98", GMIN_FLOOR_VARIABLE: "1e-21"})
    assert search_vdd == pytest.approx(1.98)
    assert steps == (1e-21, 1e-20, 1e-19)
    note = settings_note(search_vdd, steps)
    assert SEARCH_VDD_VARIABLE in note and GMIN_FLOOR_VARIABLE in note


@pytest.mark.parametrize("name, text", [
    (SEARCH_VDD_VARIABLE, "high"),
    (SEARCH_VDD_VARIABLE, "1.5"),
    (SEARCH_VDD_VARIABLE, "2.0"),
    (SEARCH_VDD_VARIABLE, "nan"),
    (GMIN_FLOOR_VARIABLE, "1e-19"),
    (GMIN_FLOOR_VARIABLE, "0"),
    (GMIN_FLOOR_VARIABLE, "-1e-21"),
    (GMIN_FLOOR_VARIABLE, "inf"),
    (GMIN_FLOOR_VARIABLE, "1e-21S"),
])
def test_bad_values_fail(name, text):
    print(f"{name}={text} is refused")
    with pytest.raises(SettingError, match=name):
        recorded_settings({name: text})


def test_bad_value_stops_the_bench_plainly():
    print("a bad value stops the import with the variable's name and no traceback")
    environment = dict(os.environ, **{GMIN_FLOOR_VARIABLE: "1e-18"})
    ran = subprocess.run([sys.executable, "-c", "import benches.retention_lib"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert GMIN_FLOOR_VARIABLE in ran.stderr
    assert "Traceback" not in ran.stderr
