import os

import pytest

from swarm_tally import FlowError, characterise, spice
from swarm_tally.cells import sw_dly_1, sw_trlat_1
from swarm_tally.characterise import Race

from conftest import CASES

DLY_PORTS = ["A", "Y", "VDD", "VSS"]
LATCH_PORTS = [port for port, _ in sw_trlat_1.PORTS]
SETUP = Race("setup", "D", "GATE", True, (("state", 0),))


def stub(tmp_path):
    path = tmp_path / "sw_dly_1.spice"
    path.write_text(".param rise_ohm=100 fall_ohm=200\n" + (CASES / "dly_stub_rc.spice").read_text())
    return path


def dly(netlist, folder, slews=(0.0186,), loads=(0.001,), run=None):
    return characterise.characterise("sw_dly_1", DLY_PORTS, sw_dly_1.LOGIC, "A+ A-", netlist, "typ", list(slews),
                                     list(loads), folder, run=run)


# waveforms of the first points

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def wave_rows(steps, widths, current, level, step_ns=0.01):
    """A waveform of time, supply current and one output, each a function of time in ns."""
    stop = characterise.edges(steps, widths)[-1] + characterise.TAIL_NS
    count = round(stop / step_ns)
    return [(at * 1e-9, current(at), at * 1e-9, level(at)) for at in (index * step_ns for index in range(count + 1))]


def test_settling_is_read_from_the_current_and_the_output(tmp_path):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    widths = [3.0, 3.0]

    # supply current flows from the step's start until 1.2 ns after it, the output is at its rail throughout
    def current(at):
        return 1e-4 if 1.0 < at < 2.2 or 4.0 < at < 4.5 else 1e-9

    path = write_wave(tmp_path / "wave", wave_rows(steps, widths, current, lambda at: 1.2 if 1.0 < at <= 4.0 else 0.0))
    found = characterise.settling(path, steps, widths, 0.06, 1.2)
    assert found[0] == pytest.approx(1.2 - 0.1, abs=0.02)
    assert found[1] == pytest.approx(0.5 - 0.1, abs=0.02)


def test_output_that_has_not_reached_its_rail_has_not_settled(tmp_path):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    widths = [3.0, 3.0]

    # the output creeps towards VDD until 2.5 ns after the first edge
    def level(at):
        if at <= 1.0 or at > 4.0:
            return 0.0
        return 1.2 if at >= 3.5 else 1.2 * 0.99

    path = write_wave(tmp_path / "wave", wave_rows(steps, widths, lambda at: 1e-9, level))
    found = characterise.settling(path, steps, widths, 0.06, 1.2)
    assert found[0] == pytest.approx(2.5 - 0.1, abs=0.02)


def test_step_still_moving_at_the_end_of_its_window_gives_none(tmp_path):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    widths = [3.0, 3.0]
    path = write_wave(tmp_path / "wave", wave_rows(steps, widths, lambda at: 1e-4 if 1.0 < at < 3.95 else 1e-9,
                                                   lambda at: 1.2 if 1.0 < at <= 4.0 else 0.0))
    assert characterise.settling(path, steps, widths, 0.06, 1.2)[0] is None


@pytest.mark.parametrize("text, message", [("", "no waveform"), ("1 2 3\n4 5 6\n", "no waveform"),
                                           ("0 x 0 1\n", "unreadable waveform")])
def test_garbled_waveform_fails(tmp_path, text, message):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    path = tmp_path / "wave"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        characterise.settling(path, steps, [3.0, 3.0], 0.06, 1.2)
    with pytest.raises(FlowError, match="unreadable waveform"):
        characterise.settling(tmp_path / "none", steps, [3.0, 3.0], 0.06, 1.2)


def test_short_waveform_fails(tmp_path):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    path = write_wave(tmp_path / "wave", wave_rows(steps, [1.0, 1.0], lambda at: 1e-9, lambda at: 0.0))
    with pytest.raises(FlowError, match="before the last window ends"):
        characterise.settling(path, steps, [3.0, 3.0], 0.06, 1.2)


def test_fitted_windows_follow_the_load_in_a_straight_line():
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    windows = characterise.fitted(steps, [0.06, 0.6], [0.001, 0.101, 0.201], [1.0, 2.0], [3.0, 2.0])
    factor, pad = characterise.FIT_FACTOR, characterise.FIT_PAD_NS
    assert windows[(0, 0)] == pytest.approx([0.1 + factor * 1.0 + pad, 0.1 + factor * 2.0 + pad])
    assert windows[(0, 1)] == pytest.approx([0.1 + factor * 2.0 + pad, 0.1 + factor * 2.0 + pad])
    assert windows[(1, 2)] == pytest.approx([1.0 + factor * 3.0 + pad, 1.0 + factor * 2.0 + pad])


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_first_delay_is_the_slowest_arc_in_both_orders(first, second):
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    found = {"c0_0_d0_y": first, "c0_0_d1_y": second}
    assert characterise.first_delay(found, steps) == pytest.approx(0.3)


# transients that end short or run too long

def test_transient_that_hits_its_count_bound_fails(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 20)
    with pytest.raises(FlowError, match=r"sw_dly_1 typ: the transient at the point at slew 0.0186 ns, load 0.001 pF hit "
                                        r"its bound of 20 time points"):
        dly(stub(tmp_path), tmp_path / "sim", run=spice.Cores(1))
    # ngspice itself stopped the transient there
    assert "condition met: stop  after 20" in (tmp_path / "sim" / "first0" / "run.log").read_text()


def test_transient_that_ends_before_its_window_fails(tmp_path):
    def run(text, folder, pdk_root=None):
        return "c0_0_end = 1e-09\nc0_0_points = 40\n", []

    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    table = characterise.Table("sw_dly_1", spice.corner("slow"), steps, [0.0186], [0.001], None, run)
    windows = characterise.uniform(steps, [0.0186], [0.001])
    with pytest.raises(FlowError, match=r"sw_dly_1 slow: the transient at the point at slew 0.0186 ns, load 0.001 pF "
                                        r"ended at 1 ns, before its window's end"):
        table("", tmp_path, windows)


def test_step_alone_that_leaves_no_end_time_names_its_edge(tmp_path):
    def run(text, folder, pdk_root=None):
        return "c0_1_t0_end = 1\nc0_1_t0_points = 40\n", []

    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    table = characterise.Table("sw_dly_1", spice.corner("fast"), steps, [0.0186], [0.001, 0.3], None, run)
    windows = {(0, 1): [3.0, 3.0]}
    with pytest.raises(FlowError, match=r"sw_dly_1 fast: no end time of the transient at A falling alone at the point "
                                        r"at slew 0.0186 ns, load 0.3 pF"):
        table("", tmp_path, windows, {(0, 1)})


def test_first_point_that_never_settles_fails_after_its_doublings(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setattr(characterise, "settling", lambda path, steps, *rest: [None] * len(steps))
    with pytest.raises(FlowError, match=f"sw_dly_1 typ: the steps at the point at slew 0.0186 ns, load 0.001 pF do not "
                                        f"settle inside windows doubled {characterise.CALIBRATIONS} times"):
        dly(stub(tmp_path), tmp_path / "sim")


def test_stub_is_characterised_with_fitted_windows(tmp_path, pdk_root):
    netlist = stub(tmp_path)
    timing = dly(netlist, tmp_path / "sim", slews=(0.0186, 0.03), loads=(0.001, 0.3))
    # the 1 pF store and the pin load behind R cross half way R C ln 2 after a step
    for row in (0, 1):
        for column, load in enumerate((0.001, 0.3)):
            assert timing.arcs[("A", "Y", True)].delay[row][column] == pytest.approx(100 * (1 + load) * 0.693e-3, rel=0.05)
            assert timing.arcs[("A", "Y", False)].delay[row][column] == pytest.approx(200 * (1 + load) * 0.693e-3, rel=0.05)
    # the least slew at both loads, then the other slew with its steps alone beyond the least load
    assert timing.runs == 2 + 1 + 2
    assert timing.seconds > 0


def test_race_error_names_the_cell_and_corner(tmp_path, monkeypatch):
    def fail(*args):
        raise FlowError("setup of D rising to GATE falling from state=0 at slews 0.0186 and 0.0186 ns: it does not "
                        "work even at the fixed end 3 ns")

    def table(self, text, folder, windows, alone=()):
        found = {}
        for line in text.splitlines():
            if line.startswith("meas tran "):
                name = line.split()[2]
                found[name] = 1e-10
        return found

    monkeypatch.setattr(characterise, "constraints", fail)
    monkeypatch.setattr(characterise.Table, "__call__", table)
    monkeypatch.setattr(characterise, "settling", lambda path, steps, *rest: [0.5] * len(steps))
    index = ([0.0186], [0.0186], [0.0186])
    with pytest.raises(FlowError, match="sw_trlat_1 slow: setup of D rising to GATE falling from state=0 at slews "
                                        "0.0186 and 0.0186 ns: it does not work even at the fixed end 3 ns"):
        characterise.characterise("sw_trlat_1", LATCH_PORTS, sw_trlat_1.LOGIC, sw_trlat_1.SEQUENCE,
                                  CASES / "trlat_stub_rc.spice", "slow", [0.0186], [0.001], tmp_path,
                                  storage={"Q": 1}, constraint_index=index, run=lambda *args: ("", []))


# the ngspice layer

def test_cores_follow_the_affinity():
    assert spice.cores() == len(os.sched_getaffinity(0))
    assert spice.Cores().count == spice.cores()
    for count in (0, -1):
        with pytest.raises(FlowError, match="at least one ngspice process"):
            spice.Cores(count)


def test_session_counts_its_cpu_seconds(tmp_path, pdk_root):
    cores = spice.Cores(1)
    deck = "* count\n.param vdd=1.2\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    found = cores(deck, tmp_path, pdk_root)
    assert spice.figures(found.output) == {"va": 1.0}
    assert found.seconds > 0 and cores.seconds == found.seconds and cores.sessions == 1
    assert (tmp_path / "run.log").read_text().count("va = 1") == 1


def test_missing_ngspice_fails(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match="ngspice is not installed"):
        spice.session("* nothing\n.end\n", tmp_path / "run", pdk_root)


def test_first_point_whose_output_outlasts_its_window_runs_again_doubled(tmp_path, pdk_root, monkeypatch):
    # with 1 ns of settling in the first window, 2 kΩ into 1 pF crosses half way after 1.39 ns, past its end; the
    # charge settles to its last 0.1 % only after 14 ns, so the doublings may go on twice more than usual
    monkeypatch.setattr(characterise, "SETTLE_NS", 1.0)
    monkeypatch.setattr(characterise, "CALIBRATIONS", 5)
    netlist = tmp_path / "sw_dly_1.spice"
    netlist.write_text(".param rise_ohm=2000 fall_ohm=200\n" + (CASES / "dly_stub_rc.spice").read_text())
    timing = dly(netlist, tmp_path / "sim")
    assert timing.arcs[("A", "Y", True)].delay[0][0] == pytest.approx(2000 * 1.001 * 0.693e-3, rel=0.05)


def test_first_point_whose_output_never_crosses_fails_after_its_doublings(tmp_path, pdk_root):
    # 200 kΩ into 1 pF needs 139 ns, past three doublings of the first window
    netlist = tmp_path / "sw_dly_1.spice"
    netlist.write_text(".param rise_ohm=200000 fall_ohm=200\n" + (CASES / "dly_stub_rc.spice").read_text())
    with pytest.raises(characterise.NotTriggered, match="measurement did not trigger"):
        dly(netlist, tmp_path / "sim")


def test_step_limit_is_finer_below_the_load_of_fast_edges():
    assert characterise.step_limit(0.0199) == characterise.FINE_STEP_PS
    assert characterise.step_limit(0.02) == characterise.MAX_STEP_PS
    assert characterise.FINE_STEP_PS < characterise.MAX_STEP_PS
    assert characterise.bound(3.0) == spice.bound(3.0, characterise.FINE_STEP_PS)


def test_step_override_sets_every_transient_and_its_bound():
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    text = characterise.deck("sw_dly_1", DLY_PORTS, CASES / "dly_stub_rc.spice", spice.corner("typ"), steps, [0.0186],
                             [0.001, 0.3], sw_dly_1.LOGIC, step_ps=0.5)
    runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(runs) == 2 and all(run[-1] == "0.5p" for run in runs)
    planned = characterise.transients(steps, characterise.uniform(steps, [0.0186], [0.001, 0.3]))
    assert text.count(f"stop after {spice.bound(max(run.stop for run in planned), 0.5)}") == 2


def test_least_load_transients_hold_the_truncation_error_tighter():
    assert characterise.tolerance(0.0199) == characterise.FINE_TRTOL
    assert characterise.tolerance(0.02) == spice.TRTOL
    assert characterise.FINE_TRTOL < spice.TRTOL
    steps = characterise.plan(sw_dly_1.LOGIC, "A+ A-")
    for step_ps, tolerances in ((None, [characterise.FINE_TRTOL, spice.TRTOL]), (0.5, [spice.TRTOL, spice.TRTOL])):
        lines = characterise.deck("sw_dly_1", DLY_PORTS, CASES / "dly_stub_rc.spice", spice.corner("typ"), steps,
                                  [0.0186], [0.001, 0.3], sw_dly_1.LOGIC, step_ps=step_ps).splitlines()
        runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
        assert [lines[index - 2] for index in runs] == [f"option trtol={value:g}" for value in tolerances]
