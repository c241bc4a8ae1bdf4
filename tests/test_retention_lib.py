"""Retention bench helpers on known inputs."""

import pytest

from benches.retention_lib import (
    RetentionError,
    check_ladder,
    follower_share,
    ladder_guess,
    ladder_tc_factor,
    parse_printed,
)

TAPS = [f"P{k}" for k in range(8)] + [f"N{k}" for k in range(8)]


def ladder_netlist(path, order, lengths, drop=None):
    """sh_ladder as one string VSS, order..., VDD with the given segment lengths."""
    nodes = ["VSS"] + order + ["VDD"]
    lines = [".subckt sh_ladder VDD VSS " + " ".join(TAPS)]
    for index, length in enumerate(lengths):
        if index == drop:
            continue
        lines.append(f"XR{index} {nodes[index]} {nodes[index + 1]} VSS sky130_fd_pr__res_xhigh_po_0p35 "
                     f"l={length} mult=1 m=1")
    lines.append(".ends sh_ladder")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tc_factor_known_values():
    print("ladder current factor: 1 at 25 C, 1.258 at 125 C with Rs low, below 1 when cold")
    assert ladder_tc_factor(25.0, "typ") == pytest.approx(1.0)
    assert ladder_tc_factor(125.0, "low") == pytest.approx(1.0 / (1 - 0.232 + 0.027), rel=1e-6)
    assert ladder_tc_factor(125.0, "low") == pytest.approx(1.258, abs=0.002)
    assert ladder_tc_factor(-40.0, "typ") < 1.0
    with pytest.raises(RetentionError):
        ladder_tc_factor(27.0, "nokit")


def test_follower_share_both_orders():
    print("share is follower over follower plus switch, not the other way round")
    assert follower_share(3e-9, 1e-9) == pytest.approx(0.75)
    assert follower_share(1e-9, 3e-9) == pytest.approx(0.25)
    with pytest.raises(RetentionError):
        follower_share(0.0, 0.0)


def test_parse_printed_reads_measures_and_prints():
    print("print and meas lines give lower-case names; prompts and garbage give none")
    text = "\n".join([
        "ngspice 12 -> print v(vvdd)",
        "v(VVDD) = 5.353000e-01",
        "i_core              =  1.053313e-06 from=  5.000000e-08 to=  1.000000e-07",
        "end_vvss            =  6.546091e-02",
        "vclamp = garbled",
    ])
    values = parse_printed(text)
    assert values["v(vvdd)"] == pytest.approx(0.5353)
    assert values["i_core"] == pytest.approx(1.053313e-6)
    assert values["end_vvss"] == pytest.approx(0.06546091)
    assert "vclamp" not in values


def test_ladder_guess_from_lengths(tmp_path):
    print("taps of a uniform string are equal fractions of VDD, in string order")
    order = [f"N{k}" for k in range(7, -1, -1)] + [f"P{k}" for k in range(8)]
    path = ladder_netlist(tmp_path / "cells.spice", order, [10.0] * 17)
    guess = ladder_guess(path, 1.7)
    assert guess["n7"] == pytest.approx(0.1)
    assert guess["n0"] == pytest.approx(0.8)
    assert guess["p7"] == pytest.approx(1.6)
    assert guess["p0"] > guess["n0"]


def test_ladder_guess_unequal_segments(tmp_path):
    print("a long top segment pulls every tap down")
    order = [f"N{k}" for k in range(7, -1, -1)] + [f"P{k}" for k in range(8)]
    path = ladder_netlist(tmp_path / "cells.spice", order, [1.0] * 16 + [84.0])
    guess = ladder_guess(path, 1.0)
    assert guess["p7"] == pytest.approx(16 / 100)
    assert guess["n7"] == pytest.approx(1 / 100)


def test_ladder_guess_broken_string_fails(tmp_path):
    print("a missing segment or a missing ladder raises")
    order = [f"N{k}" for k in range(7, -1, -1)] + [f"P{k}" for k in range(8)]
    path = ladder_netlist(tmp_path / "cells.spice", order, [10.0] * 17, drop=5)
    with pytest.raises(RetentionError):
        ladder_guess(path, 1.8)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(RetentionError):
        ladder_guess(empty, 1.8)


class FakeDie:
    vdd = 1.8


def tap_values(ptaps, ntaps):
    values = {f"v(p{k})": volts for k, volts in enumerate(ptaps)}
    values.update({f"v(n{k})": volts for k, volts in enumerate(ntaps)})
    return values


def test_check_ladder_accepts_a_good_ladder_and_rejects_bad_ones():
    print("taps in order pass; swapped taps and a false solution of hundreds of volts fail")
    ptaps = [0.01 + 0.2 * k for k in range(8)]
    ntaps = [0.15 - 0.02 * k for k in range(8)]
    check_ladder(FakeDie, tap_values(ptaps, ntaps), "good")
    swapped = list(ptaps)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(RetentionError):
        check_ladder(FakeDie, tap_values(swapped, ntaps), "swapped")
    rising = list(reversed(ntaps))
    with pytest.raises(RetentionError):
        check_ladder(FakeDie, tap_values(ptaps, rising), "rising N")
    runaway = list(ptaps)
    runaway[7] = 312.0
    with pytest.raises(RetentionError):
        check_ladder(FakeDie, tap_values(runaway, ntaps), "runaway")
