"""Failure paths of the retention operating points and currents."""

import pytest

from benches import retention_lib as lib
from tools.intact import pattern_bit

VDD = 1.8
RAIL_HIGH, RAIL_LOW = 0.5, 0.05


class FakeDie:
    vdd = VDD


def point_values(slp=VDD, slpb=0.0, lost=(), vvdd=RAIL_HIGH, vvss=RAIL_LOW):
    """Printed values of a retention point with the checkerboard held, except the cells in lost."""
    values = {"v(vvdd)": vvdd, "v(vvss)": vvss, "v(vgp)": 0.2, "v(vgn)": 0.1, "v(slp)": slp, "v(slpb)": slpb}
    for k in range(8):
        values[f"v(p{k})"] = 0.01 + 0.2 * k
        values[f"v(n{k})"] = 0.15 - 0.02 * k
    for row in range(lib.ROWS):
        for column in range(lib.COLUMNS):
            bit = pattern_bit(row, column, 0)
            if (row, column) in lost:
                bit = 1 - bit
            values[f"v(xcore.q_{row}_{column})"] = vvdd if bit else vvss
            values[f"v(xcore.qb_{row}_{column})"] = vvss if bit else vvdd
    return values


VECTORS = lib.RAILS + lib.TAPS + lib.storage_nodes()


def log_text(values, extra=""):
    return extra + "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def test_good_point_is_read_back():
    print("a converged retention point gives every printed value")
    values = lib.judge_point(FakeDie, log_text(point_values()), VECTORS, True, "good", 1e-20)
    assert values["v(vvdd)"] == pytest.approx(RAIL_HIGH)
    assert lib.lost_cells(values, 0, 1) == []


def test_fallback_to_transient_op_is_no_convergence():
    print("ngspice's transient op fallback is refused, even with values printed")
    text = log_text(point_values(), "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(lib.NoConvergence):
        lib.judge_point(FakeDie, text, VECTORS, True, "fallback", 1e-20)


def test_failed_newton_without_fallback_is_no_convergence():
    print("Newton iteration and gmin stepping failing, with no fallback after them, is no convergence, "
          "not an error of the run")
    assert lib.NEWTON_ONLY == "optran 1 1 0 0 1 0"
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Error: The operating point could not be simulated successfully.\n"
            "xcore.qb_15_6                   doAnalyses: Too many iterations without convergence\n"
            "Warning from checkvalid: vector vvdd is not available or has zero length.\n")
    with pytest.raises(lib.NoConvergence, match="gmin stepping failed"):
        lib.judge_point(FakeDie, text, VECTORS, True, "no point", 1e-20)


def test_singular_matrix_fails_and_names_the_node():
    print("a singular matrix fails at once with its node, and is not a case for more gmin")
    text = log_text(point_values(), "Warning: singular matrix:  check node xretctl.xflop.a_1217_47\n")
    with pytest.raises(lib.Singular, match="a_1217_47"):
        lib.judge_point(FakeDie, text, VECTORS, True, "singular", 1e-20)
    assert not issubclass(lib.Singular, lib.NoConvergence)


def test_relaxed_point_must_finish_its_transient():
    print("a relaxed point stands only when the transient op at its start finished and every node settled; "
          "a singular start does not void it")
    settled = "Warning: singular matrix:  check node xretctl.xflop.a_1217_47\nNote: Transient op started\n" \
              "Note: Transient op finished successfully\n"
    values = lib.judge_point(FakeDie, settled + relaxed_log(point_values()), VECTORS, True, "relaxed", 1e-20,
                             relaxed=True)
    assert values["v(vvss)"] == pytest.approx(RAIL_LOW)
    with pytest.raises(lib.NoConvergence, match="did not finish"):
        lib.judge_point(FakeDie, "Note: Transient op started\n" + relaxed_log(point_values()), VECTORS, True,
                        "unfinished", 1e-20, relaxed=True)
    with pytest.raises(lib.RetentionError, match="did not settle"):
        lib.judge_point(FakeDie, settled + relaxed_log(point_values(), ("v(vvss)", 1e-3)), VECTORS, True,
                        "unsettled", 1e-20, relaxed=True)
    with pytest.raises(lib.RetentionError, match="ngspice reported an error"):
        lib.judge_point(FakeDie, settled + "doAnalyses: TRAN:  Timestep too small; time = 12.3\n"
                        + relaxed_log(point_values()), VECTORS, True, "stopped", 1e-20, relaxed=True)
    with pytest.raises(lib.ControlLost):
        lib.judge_point(FakeDie, settled + relaxed_log(point_values(slp=0.0, slpb=VDD)), VECTORS, True, "cleared",
                        1e-20, relaxed=True)


def test_relaxation_below_zero_celsius_only():
    print("dice below 0 C relax: a transient op of 1 s in 50 steps, then 300 s in steps of at most 0.2 s")

    class Cold:
        temp = -40.0

    class Warm:
        temp = 27.0

    assert lib.relaxes(Cold) and not lib.relaxes(Warm)
    assert lib.relaxation_start() == "optran 1 0 0 0.02 1 0"
    assert lib.relaxation_commands() == ["tran 0.2 300 150 0.2", "let relax_last = length(time) - 1"]
    assert lib.relaxation_commands(1000, 1)[0] == "tran 1 1000 500 1"
    for stop, step in ((0.0, 0.2), (300.0, 0.0), (300.0, 10.0)):
        with pytest.raises(lib.RetentionError):
            lib.relaxation_commands(stop, step)
    for stop, steps in ((0.0, 50), (1.0, 0)):
        with pytest.raises(lib.RetentionError):
            lib.relaxation_start(stop, steps)


def relaxed_log(values, moved=None):
    """Printed lines of a relaxation: each vector at the last and the first kept step."""
    lines = []
    for vector, value in values.items():
        start = value - (moved[1] if moved and moved[0] == vector else 0.0)
        lines += [f"{vector}[relax_last] = {value:.10e}", f"{vector}[0] = {start:.10e}"]
    return "\n".join(lines) + "\n"


def test_relaxed_values_take_the_last_step_of_a_settled_transient():
    print("a relaxation gives each node's last step; a node that moved more than 0.1 mV over the second half, "
          "or a missing node, fails")
    values = {"v(vvdd)": 0.5755, "v(vvss)": 0.0706, "v(xcore.q_0_0)": 0.5754}
    assert lib.relaxed_values(relaxed_log(values), list(values), "die") == values
    assert lib.relaxed_values(relaxed_log(values, ("v(vvss)", 0.9e-4)), list(values), "die") == values
    with pytest.raises(lib.RetentionError, match="did not settle, v\\(vvss\\) moved 0.150 mV"):
        lib.relaxed_values(relaxed_log(values, ("v(vvss)", 1.5e-4)), list(values), "die")
    with pytest.raises(lib.RetentionError, match="did not settle, v\\(xcore.q_0_0\\) moved -2.000 mV"):
        lib.relaxed_values(relaxed_log(values, ("v(xcore.q_0_0)", -2e-3)), list(values), "die")
    with pytest.raises(lib.RetentionError, match="no value for v\\(vvdd\\)"):
        lib.relaxed_values(relaxed_log(values).replace("v(vvdd)[0]", "v(vdd)[0]"), list(values), "die")


class RelaxingSession:
    """Stands in for a relaxed Session's ngspice process: each relaxation prints the next of its logs."""

    def __init__(self, logs):
        self.logs, self.commands, self.said = list(logs), [], []
        self.die, self.retention, self.gmin = FakeDie, True, 1e-20
        self.relax_stop = self.iterations = None
        self.log = type("Log", (), {"name": "fake.log"})()

    def run(self, commands, check=True):
        self.commands.append(commands)
        if commands[0] == "rusage totiter":
            return f"Total iterations = {1000 * len(self.commands)}\n"
        return self.logs.pop(0)

    def say(self, text):
        self.said.append(text)


SETTLED_START = "Note: Transient op started\nNote: Transient op finished successfully\n"


def test_unsettled_relaxation_runs_once_more_three_times_as_long():
    print("a relaxation that has not settled runs once more for 900 s; a second miss fails")
    values = point_values()
    session = RelaxingSession([SETTLED_START + relaxed_log(values, ("v(vvss)", 2e-4)),
                               SETTLED_START + relaxed_log(values)])
    result = lib.Session.relax_point(session, VECTORS, "die")
    assert result["v(vvss)"] == pytest.approx(RAIL_LOW)
    assert session.relax_stop == 900.0
    relaxations = [commands for commands in session.commands if commands[0].startswith("tran")]
    assert [commands[0] for commands in relaxations] == ["tran 0.2 300 150 0.2", "tran 0.2 900 450 0.2"]
    assert "runs again for 900 s" in session.said[0]

    session = RelaxingSession([SETTLED_START + relaxed_log(values, ("v(vvss)", 2e-4))] * 2)
    with pytest.raises(lib.Unsettled):
        lib.Session.relax_point(session, VECTORS, "die")


def test_relaxation_core_drops_the_decoupling_only(tmp_path, monkeypatch):
    print("the relaxed core loses its one decoupling instance and nothing else; a core without one fails")

    class Die:
        folder = tmp_path

    core = tmp_path / "core.spice"
    core.write_text(".subckt sh_core VDD VSS\nxheader VDD SLP VVDD VDD sh_header\n"
                    "xraildecap VDD VVDD VVSS VSS sh_raildecap\nxfooter VSS SLPB VVSS sh_footer\n.ends\n")
    monkeypatch.setattr(lib, "CORE", core)
    relaxed = lib.relaxation_core(Die).read_text().splitlines()
    assert not any(line.startswith("xraildecap") for line in relaxed)
    assert any(line.startswith("xheader") for line in relaxed) and any(line.startswith("xfooter") for line in relaxed)
    assert len(relaxed) == 5

    core.write_text(".subckt sh_core VDD VSS\nxheader VDD SLP VVDD VDD sh_header\n.ends\n")
    with pytest.raises(lib.RetentionError, match="0 instances xraildecap"):
        lib.relaxation_core(Die)


def test_lost_control_both_ways():
    print("SLP low in retention, or high with RET low, is lost control; gmin stepping is named")
    with pytest.raises(lib.ControlLost, match="after gmin stepping"):
        text = log_text(point_values(slp=0.0, slpb=VDD), "Note: Starting dynamic gmin stepping\n")
        lib.judge_point(FakeDie, text, VECTORS, True, "cleared", 1e-20)
    with pytest.raises(lib.ControlLost):
        lib.judge_point(FakeDie, log_text(point_values()), VECTORS, False, "set with RET low", 1e-20)
    lib.judge_point(FakeDie, log_text(point_values(slp=0.0, slpb=VDD)), VECTORS, False, "active", 1e-20)


def test_missing_vector_fails():
    print("a vector that ngspice did not print fails the point")
    values = point_values()
    del values["v(xcore.qb_15_15)"]
    with pytest.raises(lib.RetentionError, match="no value"):
        lib.judge_point(FakeDie, log_text(values), VECTORS, True, "missing", 1e-20)


def test_error_line_fails():
    print("any error line of ngspice voids the point")
    with pytest.raises(lib.RetentionError):
        lib.judge_point(FakeDie, log_text(point_values(), "Error: no such vector v(foo)\n"), VECTORS, True, "error", 1e-20)


def test_lost_cells_are_counted():
    print("two flipped cells of 256 are found, no more")
    values = point_values(lost=[(3, 4), (15, 0)])
    assert sorted(lib.lost_cells(values, 0, 1)) == [(3, 4), (15, 0)]
    assert len(lib.lost_cells(values, 1, 1)) == 254


def test_periphery_levels():
    print("a word line up or a latch between the rails fails the point")
    values = {"v(wl0)": 0.0, "v(dout0)": VDD, "v(dout1)": 0.0}
    lib.check_periphery(FakeDie, values, "good", ["wl0"], ["dout0", "dout1"])
    with pytest.raises(lib.RetentionError, match="wl0"):
        lib.check_periphery(FakeDie, {**values, "v(wl0)": 0.5}, "word line", ["wl0"], ["dout0"])
    with pytest.raises(lib.RetentionError, match="metastable"):
        lib.check_periphery(FakeDie, {**values, "v(dout1)": 0.9}, "latch", ["wl0"], ["dout0", "dout1"])


class FakeSession:
    """Stands for an ngspice session in the currents transient: run() answers with canned text."""

    def __init__(self, tmp_path, values, cells=None, retention=True, extra=""):
        self.die = lib.Die(header=tmp_path / "h", netlist=tmp_path / "n", folder=tmp_path, vdd=VDD, temp=125.0)
        self.values, self.extra, self.retention = values, extra, retention
        self.pattern, self.name, self.blocks = 0, "fake", ["core", "ladder", "trimmux", "ctrl"]
        self.cells = cells or point_values()
        self.log = type("Log", (), {"name": "fake.log"})()

    def set_code(self, code):
        self.code = code

    def run(self, commands, check=True):
        names = [name[2:-1] for name in lib.storage_nodes()]
        row = []
        for name in names:
            row += ["1e-7", f"{self.cells[f'v({name})']:.6e}"]
        storage = next(word for word in commands if word.startswith("wrdata")).split()[1]
        (self.die.folder / storage).write_text(" ".join(row) + "\n")
        return self.extra + "\n".join(f"{key} = {value:.6e}" for key, value in self.values.items()) + "\n"


def transient_values(**changes):
    values = {"supply": -400e-9, "vss_core": 40e-9, "vss_ladder": 170e-9, "vss_trimmux": 1e-9, "vss_ctrl": 80e-9,
              "end_vvdd": RAIL_HIGH, "end_vvss": RAIL_LOW, "end_slp": VDD}
    values.update({f"probe_{probe}": 1e-9 for probe in lib.PROBES})
    values.update(changes)
    return values


def test_currents_good_and_signs(tmp_path):
    print("block currents come back positive, the supply's sign turned")
    result = lib.currents(FakeSession(tmp_path, transient_values()), 1)
    assert result["supply"] == pytest.approx(400e-9)
    assert result["vss"]["core"] == pytest.approx(40e-9)
    assert lib.vclamp_current(result["probes"]) == pytest.approx(lib.VCLAMP_FINGERS * 1e-9)


@pytest.mark.parametrize("key, value", [("vss_core", -40e-9), ("vss_ladder", -1e-9), ("supply", 400e-9)])
def test_currents_wrong_sign_fails(tmp_path, key, value):
    print(f"{key} of the wrong sign fails")
    with pytest.raises(lib.RetentionError, match="wrong sign"):
        lib.currents(FakeSession(tmp_path, transient_values(**{key: value})), 1)


def test_currents_missing_measure_fails(tmp_path):
    print("a measure that failed is missing and fails the run")
    values = transient_values()
    del values["vss_trimmux"]
    with pytest.raises(lib.RetentionError, match="no measure"):
        lib.currents(FakeSession(tmp_path, values), 1)


def test_currents_silent_probe_fails(tmp_path):
    print("a probe of a device that is not there reads exactly zero and fails")
    with pytest.raises(lib.RetentionError, match="exactly zero"):
        lib.currents(FakeSession(tmp_path, transient_values(probe_gclamp=0.0)), 1)


def test_currents_fallback_and_lost_cells(tmp_path):
    print("a transient op fallback, a cleared flop and flipped cells each fail")
    with pytest.raises(lib.NoConvergence):
        lib.currents(FakeSession(tmp_path, transient_values(), extra="Note: Transient op started\n"), 1)
    with pytest.raises(lib.ControlLost):
        lib.currents(FakeSession(tmp_path, transient_values(end_slp=0.0)), 1)
    with pytest.raises(lib.CellsLost):
        lib.currents(FakeSession(tmp_path, transient_values(), cells=point_values(lost=[(0, 0)])), 1)


class StubSession:
    """A session whose operating points fail as listed, one entry per call."""

    def __init__(self, outcomes, gmin=lib.GMIN_FLOOR):
        self.outcomes, self.gmin, self.pattern, self.code = list(outcomes), gmin, 0, None
        self.gmins, self.said = [], []

    def set_code(self, code):
        self.code = code

    def set_gmin(self, gmin):
        self.gmin = gmin
        self.gmins.append(gmin)

    def say(self, text):
        self.said.append(text)

    def operating_point(self):
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


def test_solve_moves_gmin_up_only_on_no_convergence():
    print("no convergence moves gmin one decade at a time; the last step gives up")
    session = StubSession([lib.NoConvergence("a"), point_values()])
    point = lib.solve(session, 1)
    assert session.gmins == [1e-19] and point.gmin == 1e-19 and point.intact
    session = StubSession([lib.NoConvergence("a")] * len(lib.GMIN_STEPS))
    with pytest.raises(lib.NoConvergence):
        lib.solve(session, 1)
    session = StubSession([lib.Singular("s"), point_values()])
    with pytest.raises(lib.Singular):
        lib.solve(session, 1)
    assert session.gmins == []


def test_gmin_shift_at_the_floor_and_above():
    print("the floor is checked a decade lower too; a lower decade that gives no answer fails; "
          "the shift is the larger rail move")
    point = lib.OperatingPoint(1, 0, lib.GMIN_FLOOR, point_values())
    floor = StubSession([point_values(vvdd=RAIL_HIGH - 0.0004)], gmin=lib.GMIN_FLOOR)
    assert lib.gmin_shift(floor, [point]) == pytest.approx(0.0004)
    assert floor.gmins == [lib.GMIN_FLOOR / 10, lib.GMIN_FLOOR]
    raised = lib.OperatingPoint(1, 0, 1e-19, point_values())

    def refused(session, point, gmin, error):
        raise lib.RetentionError(f"one decade below gmin {gmin * 10:g} there is no operating point: {error}")

    with pytest.raises(lib.RetentionError, match="no operating point"):
        lib.gmin_shift(StubSession([lib.NoConvergence("n")], gmin=1e-19), [raised], again=refused)
    seeded = lib.gmin_shift(StubSession([lib.NoConvergence("n")], gmin=1e-19), [raised],
                            again=lambda session, point, gmin, error: point_values(vvss=RAIL_LOW + 0.0003))
    assert seeded == pytest.approx(0.0003)
    moved = point_values(vvdd=RAIL_HIGH + 0.002, vvss=RAIL_LOW - 0.0005)
    session = StubSession([moved], gmin=1e-19)
    assert lib.gmin_shift(session, [raised]) == pytest.approx(0.002)
    assert session.gmin == 1e-19


def test_macro_lines_split_the_grounds(tmp_path):
    print("each block's VSS gets its own net, capacitors go to node 0, other lines fail")
    path = tmp_path / "macro.spice"
    path.write_text("\n".join([
        ".subckt sh_macro CLK RET DOUT0 VDD VSS",
        "xcore A B VDD VSS sh_core",
        "xsense0 A",
        "+ B DOUT0 VDD VSS sh_sense",
        "xsense1 A B DOUT1 VDD VSS sh_sense",
        "xprecharge0 P A B VDD sh_precharge",
        "cwire A VSS 10f",
        ".ends sh_macro",
    ]) + "\n")
    lines, blocks, ports = lib.macro_lines(path)
    assert blocks == ["core", "sense"]
    assert lines[0] == "xcore a b vdd vss_core sh_core"
    assert lines[1] == "xsense0 a b dout0 vdd vss_sense sh_sense"
    assert lines[-1] == "cwire a 0 10f"
    assert ports == ["clk", "ret", "dout0", "vdd", "vss"]
    path.write_text(".subckt sh_macro VDD VSS\nrwire A VSS 1k\n.ends sh_macro\n")
    with pytest.raises(lib.RetentionError, match="can't place"):
        lib.macro_lines(path)
    path.write_text(".subckt other VDD VSS\n.ends other\n")
    with pytest.raises(lib.RetentionError):
        lib.macro_lines(path)


def test_decade_check_skipped_only_for_newton_points_at_the_floor():
    print("Newton points at the floor skip the decade below; raised or relaxed points keep it")
    from benches.retention import decade_check

    class Point:
        def __init__(self, gmin, relaxed):
            self.gmin, self.relaxed = gmin, relaxed

    assert not decade_check(Point(lib.GMIN_FLOOR, False))
    assert decade_check(Point(lib.GMIN_FLOOR * 10, False))
    assert decade_check(Point(lib.GMIN_FLOOR, True))


def test_iteration_count_is_read_or_fails():
    print("a relaxation's iteration count comes from rusage totiter, and its absence fails")
    assert lib.total_iterations("Total iterations = 1060\nTransient iterations = 0\n") == 1060
    with pytest.raises(lib.RetentionError):
        lib.total_iterations("Transient iterations = 0\n")


def test_relaxed_point_gives_no_currents(tmp_path):
    print("a relaxed point's branch currents are those of its last transient step, so currents() refuses it")
    session = FakeSession(tmp_path, transient_values())
    session.relax = True
    with pytest.raises(lib.RetentionError, match="no DC currents"):
        lib.currents(session, 1)
