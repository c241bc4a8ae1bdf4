"""Wake bench: deck, measures and judgement"""

import re

from pathlib import Path

import pytest

from benches import retention_lib as lib
from benches import wake
from tools.intact import pattern_bit

VDD = 1.8
RET_FALL_S = 11.05e-9
ACCESS_NS = 2.0


def die(tmp_path):
    return lib.Die(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                   vdd=VDD, temp=27.0)


def good_values(vdd=VDD, rails=(0.5, 0.05)):
    """Measures of a clean wake: every read 2 ns after its edge, rails back, cells at VDD and VSS."""
    values = {"t_ret_fall": RET_FALL_S, "slp_start": vdd, "op_vvdd": rails[0], "op_vvss": rails[1]}
    for tag, (high, low) in (("start", rails), ("end", (vdd, 0.0))):
        values[f"{tag}_vvdd"], values[f"{tag}_vvss"] = high, low
        for row in range(wake.WORDS):
            for bit in range(wake.BITS):
                one = pattern_bit(row, bit, wake.PATTERN)
                values[f"{tag}_q_{row}_{bit}"] = high if one else low
                values[f"{tag}_qb_{row}_{bit}"] = low if one else high
    for index, address in enumerate(wake.READ_ORDER):
        edge = wake.read_edge(index)
        values[f"vvdd_read{index}"] = values[f"vvdd_low{index}"] = vdd
        values[f"vvss_read{index}"] = values[f"vvss_high{index}"] = 0.0
        for bit in range(wake.BITS):
            values[f"t_dout{index}_{bit}"] = (edge + ACCESS_NS) * 1e-9
            values[f"q{index}_{bit}"] = vdd if wake.word(address) >> bit & 1 else 0.0
    values["t_vvdd_back"] = values["t_vvss_back"] = RET_FALL_S + 10e-9
    return values


def figure(lines, name):
    found = [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} =")]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


def pwl_level(deck_text, name, at_ns):
    """Share of VDD that the PWL source of an input holds at a time."""
    points = re.search(rf"^v{name}_source {name}_source 0 pwl\((.*)\)$", deck_text, re.M)[1]
    pairs = re.findall(r"([0-9.]+)n \{([0-9.]+)\*vdd\}", points)
    level = None
    for time, share in pairs:
        if float(time) <= at_ns:
            level = float(share)
    return level


def test_every_read_flips_every_dout_bit():
    print("read order", wake.READ_ORDER)
    assert sorted(wake.READ_ORDER) == list(range(wake.WORDS))
    assert wake.READ_ORDER[0] == 15
    assert wake.word(15) == 0x5555 and wake.word(0) == 0xAAAA
    for before, after in zip(wake.READ_ORDER, wake.READ_ORDER[1:]):
        assert wake.word(before) ^ wake.word(after) == 0xFFFF, (before, after)


def reference(vvdd=0.6, vvss=0.05, gmin=1e-20):
    """An array-deck point of the checkerboard with every value the wake deck reads."""
    values = {"v(vvdd)": vvdd, "v(vvss)": vvss, "v(vgp)": 0.2, "v(vgn)": 0.1}
    values.update({tap: 0.01 * index for index, tap in enumerate(lib.TAPS)})
    for row in range(wake.WORDS):
        for bit in range(wake.BITS):
            values[f"v(xcore.q_{row}_{bit})"] = vvdd - 0.003 if pattern_bit(row, bit, wake.PATTERN) else vvss
    return lib.OperatingPoint(2, wake.PATTERN, gmin, values)


CONTROL = {"xretctl.xflop.a_1108_47": 1.8, "xretctl.xflop.a_1217_47": 1.31, "slp": 1.8, "slpb": 4e-10}


def test_deck_reads_every_word_once_after_ret_falls(tmp_path):
    text = wake.deck(die(tmp_path), 2, reference(), CONTROL, 1e-20)

    # check RET, EN and the address at each read edge
    assert pwl_level(text, "ret", wake.RET_FALL_NS - 0.5) == 1
    assert pwl_level(text, "ret", wake.RET_FALL_NS + 0.5) == 0
    assert pwl_level(text, "en", wake.RET_FALL_NS - 0.5) == 0
    for index, address in enumerate(wake.READ_ORDER):
        edge = wake.read_edge(index)
        assert wake.RET_FALL_NS < edge
        assert pwl_level(text, "en", edge) == 1
        read = sum(int(pwl_level(text, f"addr{bit}", edge)) << bit for bit in range(4))
        assert read == address, f"read {index}"
    assert pwl_level(text, "en", wake.read_edge(wake.WORDS)) == 0
    print("RET falls at", wake.RET_FALL_NS, "ns, reads at", [wake.read_edge(k) for k in range(wake.WORDS)])

    # check the first read's edge and the capture samples
    edges_before = [edge for edge in wake.clock_edges() if edge < wake.RET_FALL_NS]
    assert edges_before and 0 < wake.RET_FALL_NS - edges_before[-1] <= 1.0
    assert wake.read_edge(0) in wake.clock_edges()
    assert wake.read_edge(0) - wake.RET_FALL_NS < wake.PERIOD_NS
    assert wake.sample_time(wake.WORDS - 1) <= wake.CHECK_NS < wake.STOP_NS

    # check the DOUT latches start opposite to the first read
    first = wake.word(wake.READ_ORDER[0])
    for bit in range(wake.BITS):
        m = float(re.search(rf"v\(xmacro\.xsense{bit}\.m\)=(\S+)", text)[1])
        assert (m > 1.0) == bool(first >> bit & 1), f"bit {bit}"
    assert "#" not in text.split("nodeset", 1)[1]

    # check every judged measure is in the deck
    measured = set(re.findall(r"^meas tran (\S+) ", "\n".join(wake.transient(VDD)), re.M))
    assert set(wake.required()) <= measured
    assert {f"t_dout{index}_{bit}" for index in range(wake.WORDS) for bit in range(wake.BITS)} <= measured


def nodeset_values(text):
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)",
                                                              "\n".join(re.findall(r"^\.nodeset .*$", text, re.M)))}


def test_deck_starts_from_the_array_deck_and_the_control_alone(tmp_path):
    point = reference(0.5399, 0.2037)
    seeded = nodeset_values(wake.deck(die(tmp_path), 1, point, CONTROL, 1e-20))
    print(len(seeded), "nodesets")

    # rails, every cell, taps and mux outputs as the array deck solved them
    assert seeded["xmacro.vvdd"] == pytest.approx(0.5399) and seeded["xmacro.vvss"] == pytest.approx(0.2037)
    for row in range(wake.WORDS):
        for bit in range(wake.BITS):
            assert seeded[f"xmacro.xcore.q_{row}_{bit}"] == pytest.approx(point.values[f"v(xcore.q_{row}_{bit})"])
    assert seeded["xmacro.vgp"] == 0.2 and seeded["xmacro.vgn"] == 0.1
    assert all(seeded[f"xmacro.{tap[2:-1]}"] == pytest.approx(point.values[tap]) for tap in lib.TAPS)

    # every node of the control, inside the macro
    for node, volts in CONTROL.items():
        assert seeded[f"xmacro.{node}"] == pytest.approx(volts)
    assert not any(node.startswith("xretctl") or node in ("slp", "slpb") for node in seeded)

    # capture flops' slaves at 0, whatever DOUT starts at
    assert all(seeded[f"xcapture{bit}.a_891_413"] == 0 for bit in range(wake.BITS))


def test_deck_refuses_an_array_point_without_its_cells(tmp_path):
    point = reference()
    del point.values["v(xcore.q_7_3)"]
    with pytest.raises(KeyError):
        wake.deck(die(tmp_path), 1, point, CONTROL, 1e-20)


def test_macro_rails_must_agree_with_the_array_deck():
    point = reference(0.5399, 0.2037)
    values = {"op_vvdd": 0.5399 + 0.0009, "op_vvss": 0.2037 - 0.0004}
    assert wake.check_reference(values, point) == pytest.approx(0.0009)
    values["op_vvss"] = 0.2037 + 0.0011
    with pytest.raises(wake.WakeError, match="array deck"):
        wake.check_reference(values, point)
    print("macro within 1 mV of the array deck passes, 1.1 mV off fails")


def test_clean_wake_counts_every_bit():
    found = wake.judge(good_values(), VDD)
    lines, failure = wake.report(found)
    print("\n".join(lines))
    assert failure is None
    assert figure(lines, "wake_bits_correct") == 256
    assert figure(lines, "reads_correct") == 16
    assert figure(lines, "cells_intact_after_wake") == 256
    assert figure(lines, "t_wake_ns") == pytest.approx(wake.read_edge(0) + ACCESS_NS - RET_FALL_S * 1e9)
    assert figure(lines, "t_wake_ns") == pytest.approx(20.95)
    assert figure(lines, "t_rails_ns") == pytest.approx(10.0)


def test_rails_that_never_recover_count_no_bit():
    values = good_values()
    for index in range(wake.WORDS):
        values[f"vvdd_read{index}"], values[f"vvss_read{index}"] = 0.5, 0.05
    for name in ("t_vvdd_back", "t_vvss_back"):
        del values[name]
    found = wake.judge(values, VDD)
    lines, failure = wake.report(found)
    print("\n".join(lines), "\n", failure)
    assert figure(lines, "wake_bits_correct") == 0
    assert figure(lines, "reads_correct") == 0
    assert failure and "t_wake_ns = " not in "\n".join(lines)
    assert any("not within 5%" in line for line in lines)


def test_vvss_inside_its_band_all_along_gives_the_vvdd_time():
    values = good_values()
    del values["t_vvss_back"]
    values["t_vvdd_back"] = RET_FALL_S + 8e-9
    found = wake.judge(values, VDD)
    print("rails back after", found.figures["t_rails_ns"], "ns")
    assert found.figures["t_rails_ns"] == pytest.approx(8.0)
    values["t_vvss_back"] = RET_FALL_S + 11e-9
    assert wake.judge(values, VDD).figures["t_rails_ns"] == pytest.approx(11.0)


def test_cells_at_the_retention_rails_fail_against_vdd_and_vss():
    values = good_values()
    for row in range(wake.WORDS):
        for bit in range(wake.BITS):
            one = pattern_bit(row, bit, wake.PATTERN)
            values[f"end_q_{row}_{bit}"], values[f"end_qb_{row}_{bit}"] = (0.5, 0.05) if one else (0.05, 0.5)
    found = wake.judge(values, VDD)
    print("cells intact against VDD and VSS:", found.cells_intact)
    assert found.cells_intact == 0


def test_one_vvss_just_outside_five_percent_drops_that_read():
    values = good_values()
    values["vvss_read0"] = 0.051 * VDD
    values["vvdd_read3"] = 0.949 * VDD
    found = wake.judge(values, VDD)
    print("bits", found.bits_correct, "first correct word", found.first_correct.word)
    assert found.bits_correct == 256 - 32
    assert found.first_correct is found.reads[1]
    assert found.t_wake_ns == pytest.approx(wake.read_edge(1) + ACCESS_NS - RET_FALL_S * 1e9)


def test_stuck_dout_bit_fails_the_run():
    values = good_values()
    for index in range(wake.WORDS):
        del values[f"t_dout{index}_7"]
        values[f"q{index}_7"] = 0.0
    found = wake.judge(values, VDD)
    lines, failure = wake.report(found)
    print("\n".join(lines), "\n", failure)
    assert figure(lines, "wake_bits_correct") == 256 - 8
    assert figure(lines, "reads_correct") == 0
    assert failure is not None


def test_late_first_read_moves_the_wake_to_the_next_word():
    values = good_values()
    values["t_dout0_3"] = (wake.read_edge(1) + 0.5) * 1e-9
    values["q0_3"] = VDD * 0.5
    found = wake.judge(values, VDD)
    print("late first read:", found.bits_correct, found.t_wake_ns)
    assert found.bits_correct == 255
    assert found.t_wake_ns == pytest.approx(wake.read_edge(1) + ACCESS_NS - RET_FALL_S * 1e9)


def test_missing_measure_fails():
    for name in ("q3_5", "vvss_read9", "end_qb_15_15", "t_ret_fall", "slp_start", "op_vvss"):
        values = good_values()
        del values[name]
        with pytest.raises(wake.WakeError, match=name):
            wake.judge(values, VDD)
        print("missing", name, "fails")


def test_retention_state_not_held_fails():
    values = good_values()
    values["slp_start"] = 0.0
    with pytest.raises(wake.WakeError, match="not in retention"):
        wake.judge(values, VDD)
    values = good_values()
    values["start_q_0_1"], values["start_qb_0_1"] = 0.05, 0.5
    with pytest.raises(wake.WakeError, match="1 cells lost"):
        wake.judge(values, VDD)


LOG = """No. of Data Rows : 7512
t_ret_fall          =  3.105000e-08
Error: measure  t_dout0_7  when(WHEN) : out of interval
 meas tran t_dout0_7 when v(dout7)=0.9 rise=1 from=50n to=70n failed!
q0_7                =  1.200000e-03
vvdd_low0           =  1.790000e+00 at=  5.100000e-08
"""


def test_log_without_an_edge_marks_only_that_crossing():
    values, missed = wake.parse(LOG)
    print(values, missed)
    assert missed == {"t_dout0_7"}
    assert values == {"t_ret_fall": 3.105e-08, "q0_7": 1.2e-03, "vvdd_low0": 1.79}


def test_log_with_a_failed_find_or_another_error_fails():
    failed_find = LOG + "Error: measure  q3_5  find(AT) : out of interval\n meas tran q3_5 find v(capture5) at=1n failed!\n"
    with pytest.raises(wake.WakeError, match="q3_5"):
        wake.parse(failed_find)
    no_vector = LOG + "Error: measure  t_dout1_1  when(WHEN) : no such vector as 'v(dout1)'\n"
    with pytest.raises(wake.WakeError):
        wake.parse(no_vector)
    stale = LOG + "t_dout0_7           =  5.200000e-08\n"
    values, missed = wake.parse(stale)
    assert "t_dout0_7" not in values, "a value printed under a failed measure must not stand"


class FakeSpice:
    """Answers one wake transient with a canned log."""

    def __init__(self, answer, opened):
        self.answer, self.stopped, self.closed, self.marked = answer, False, False, None
        self.log = type("Log", (), {"name": "fake.log"})()
        opened.append(self)

    def cpu(self):
        return 10.0 if self.marked is None else 40.0

    def run(self, commands, stop=None, mark=None):
        if stop is not None and stop.search(self.answer):
            self.stopped = True
        elif mark is not None and mark.search(self.answer):
            self.marked = 25.0
        return self.answer

    def close(self):
        self.closed = True


def sessions(*answers):
    """open_session for wake_transient, one canned log per gmin, and the list of sessions opened."""
    opened, queue = [], list(answers)
    return (lambda gmin: FakeSpice(queue.pop(0), opened)), opened


SOLVED = "Initial Transient Solution\nop_vvdd = 0.50\nop_vvss = 0.05\n"
FELL_BACK = "Note: Transient op started\n"
CORNER = lib.Die(header=None, netlist=None, folder=None, vdd=VDD, temp=-40.0)


def test_transient_moves_gmin_up_after_a_transient_op():
    open_session, opened = sessions(FELL_BACK, SOLVED)
    text, gmin, costs = wake.wake_transient(open_session, CORNER, 1e-20)
    print("gmin used", gmin, "sessions", len(opened), [cost.describe() for cost in costs])
    assert gmin == 1e-19 and text == SOLVED
    assert opened[0].stopped and all(spice.closed for spice in opened)
    assert [cost.gmin for cost in costs] == [1e-20, 1e-19]
    assert costs[0].operating_point is None
    assert (costs[1].setup, costs[1].operating_point, costs[1].transient) == (10.0, 15.0, 15.0)


def test_transient_stops_on_a_singular_matrix_and_after_the_last_gmin():
    singular = "Warning: singular matrix:  check node xmacro.xretctl.xflop.a_1217_47\n" + FELL_BACK
    open_session, opened = sessions(singular, SOLVED)
    with pytest.raises(wake.WakeError, match="a_1217_47"):
        wake.wake_transient(open_session, CORNER, 1e-20)
    assert len(opened) == 1 and opened[0].closed

    open_session, opened = sessions(*[FELL_BACK] * len(lib.GMIN_STEPS))
    with pytest.raises(wake.WakeError, match="no gmin"):
        wake.wake_transient(open_session, CORNER, 1e-20)
    assert len(opened) == len(lib.GMIN_STEPS) and all(spice.closed for spice in opened)
    print("singular matrix and no Newton point handled")


def relaxed_text(state, finished=True):
    """What ngspice prints for the macro's relaxation and print all, an internal node and a branch among them."""
    text = "Note: Transient op started\n" + ("Note: Transient op finished successfully\n" if finished else "")
    lines = [f"{node} = {value:.10e}" for node, value in state.items()]
    lines += ["m.xmacro.x1.msky130_fd_pr__nfet_01v8#body = -2.2e-19", "vsupply#branch = -1.0e-07"]
    return text + "\n".join(lines) + "\n"


def relaxed_macro_state(flipped=()):
    """A relaxed macro with every held pair at its rails, except the pairs whose high node is in flipped."""
    high, low = 0.58, 0.06
    state = {"xmacro.vvdd": high, "xmacro.vvss": low}
    for top, bottom, kind in wake.held_pairs():
        rails = (high, low) if kind == "cell" else (VDD, 0.0)
        state[top], state[bottom] = rails if top not in flipped else rails[::-1]
    return state


def test_cold_corner_relaxes_the_macro_with_its_pairs_held():
    print("below 0 C the relaxed macro stands only when its relaxation finished and every held pair stands above "
          "half its rails")
    lines = wake.holds()
    assert len(lines) == 1 + wake.WORDS * wake.BITS + wake.BITS + len(lib.FLOP_LATCHES)
    cells = wake.WORDS * wake.BITS
    # a cell's element runs from QB into Q and takes the pattern's sign; a latch's runs into its high node
    assert [line.split()[1:3] for line in lines[1:cells + 1]] == \
        [sorted((top, bottom), reverse=True) for top, bottom, kind in wake.held_pairs()[:cells]]
    assert [line.split()[2] for line in lines[cells + 1:]] == [top for top, bottom, kind in wake.held_pairs()[cells:]]
    assert all("xmacro." in line for line in lines[1:])
    state = relaxed_macro_state()
    assert wake.judge_relaxed(relaxed_text(state), VDD) == pytest.approx(state)
    weak = relaxed_macro_state(flipped=("xmacro.xcore.q_1_0",))
    with pytest.raises(wake.WakeError, match="1 held pairs"):
        wake.judge_relaxed(relaxed_text(weak), VDD)
    latch = wake.held_pairs()[wake.WORDS * wake.BITS][0]
    with pytest.raises(wake.WakeError, match="1 held pairs"):
        wake.judge_relaxed(relaxed_text(relaxed_macro_state(flipped=(latch,))), VDD)
    with pytest.raises(wake.WakeError, match="did not finish"):
        wake.judge_relaxed(relaxed_text(state, finished=False), VDD)
    with pytest.raises(wake.WakeError, match="no value for xmacro.vvss"):
        wake.judge_relaxed(relaxed_text({k: v for k, v in state.items() if k != "xmacro.vvss"}), VDD)
    with pytest.raises(wake.WakeError, match="error in the relaxation"):
        wake.judge_relaxed(relaxed_text(state) + "Error: no such vector\n", VDD)
    assert wake.RELAX_COMMAND == "optran 1 0 0 0.2 300 0"


def test_relaxed_macro_includes_the_relaxed_core(tmp_path):
    print("the relaxed macro includes the core without its decoupling, and its other includes by absolute path")
    die = lib.Die(header=None, netlist=None, folder=tmp_path, vdd=VDD, temp=-40.0)
    text = lib.relaxation_macro(die).read_text()
    includes = lib.INCLUDE.findall(text)
    assert str(tmp_path / "sh_core_relaxed.spice") in includes
    assert all(Path(name).is_absolute() and Path(name).exists() for name in includes)
    assert str(lib.CORE.resolve()) not in includes
    bare = tmp_path / "bare.spice"
    bare.write_text('.include "sh_rowdec.spice"\n')
    with pytest.raises(lib.RetentionError, match="does not include"):
        lib.relaxation_macro(die, bare)
