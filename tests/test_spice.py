import pytest

from swarm_tally import FlowError, spice
from swarm_tally.spice import AtBottom, AtTop, bisect, solve

ENDS = (0, 2000)


def widest(limit, seen=None):
    """Widths up to limit pass, wider ones are stored; works means stored."""
    def simulate(probes):
        if seen is not None:
            seen.append([value for _, value in probes])
        return [value > limit for _, value in probes]
    return simulate


def search(low, high, **options):
    settings = dict(unit="ps", grid=1, bottom=True, edge="low")
    settings.update(options)
    return lambda done: bisect(low, high, ENDS, 5, 50, 6, **settings)


# header

def test_setting_reads_supply_temperature_section_and_seed():
    found = spice.read_setting(".lib x/cornerMOSlv.lib mos_tt_mismatch\n.option seed=30 \n.temp 25\n.param vdd=1.2\n")
    assert (found.vdd, found.temp, found.section, found.mismatch, found.seed) == (1.2, 25.0, "mos_tt", True, 30)
    assert spice.read_setting(spice.header("slow")).seed is None


@pytest.mark.parametrize("text, message", [
    (".lib cornerMOSlv.lib mos_tt\n.temp 25\n", "no .param vdd"),
    (".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n", "no .temp"),
    (".temp 25\n.param vdd=1.2\n", "0 sections"),
    (".lib cornerMOSlv.lib mos_tt\n.lib cornerMOSlv.lib mos_ss\n.temp 25\n.param vdd=1.2\n", "2 sections"),
    (".lib cornerMOSlv.lib mos_tt\n.option seed=1\n.option seed=2\n.temp 25\n.param vdd=1.2\n", "2 different seeds"),
    (".lib cornerMOSlv.lib mos_tt\n.temp 2e\n.param vdd=1.2\n", "no number"),
])
def test_garbled_header_fails(text, message):
    with pytest.raises(FlowError, match=message):
        spice.read_setting(text)


def test_deck_wraps_header_netlist_and_one_thread(tmp_path):
    text = spice.deck("bench of x", ".temp 25\n", tmp_path / "x.spice", ["vsupply vdd 0 1"], ["op"])
    lines = text.splitlines()
    assert lines[0] == "* bench of x" and lines[1] == ".temp 25"
    assert lines[2] == f".include {(tmp_path / 'x.spice').resolve()}"
    assert lines[-5:] == [".control", "set num_threads=1", "op", ".endc", ".end"]


# logs and ends

def ran(output, errors=()):
    return lambda text, folder, pdk_root=None: spice.Session(output, list(errors), 0.1)


def test_stop_at_a_watched_crossing_is_no_failure(tmp_path):
    output = "condition met: stop v(q) > 0.6\n doAnalyses: TRAN:  Simulation interrupted\ntran simulation interrupted\n"
    assert spice.checked("", tmp_path, run=ran(output)).output == output


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                                  "Warning: singular matrix:  check node q", "tran simulation interrupted"])
def test_trouble_in_the_log_fails(tmp_path, line):
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: ngspice failed"):
        spice.checked("", tmp_path, run=ran(f"first\n{line}\n"))


def test_error_line_fails_unless_allowed(tmp_path):
    errors = ["Error: measure  delta_rise  :  failed"]
    with pytest.raises(FlowError, match="measure  delta_rise"):
        spice.checked("", tmp_path, run=ran("", errors))
    allowed = spice.re.compile(r"Error: measure\b")
    assert spice.checked("", tmp_path, run=ran("", errors), allowed=allowed).errors == errors


@pytest.mark.parametrize("points, limit, fails", [(99, 100, False), (100, 100, True)])
def test_count_bound_just_reached_fails(points, limit, fails):
    if fails:
        with pytest.raises(FlowError, match="run 1 hit its bound of 100 time points at 2 ns"):
            spice.check_end("run 1", 2.0, points, limit, 2.0)
    else:
        spice.check_end("run 1", 2.0, points, limit, 2.0)


def test_run_that_ended_short_fails_unless_it_crossed():
    with pytest.raises(FlowError, match="ended at 1.5 ns, before its window's end at 2 ns"):
        spice.check_end("run 1", 1.5, 10, 100, 2.0)
    spice.check_end("run 1", 1.5, 10, 100, 2.0, crossed=True)
    assert not spice.ended_short(2.0 - 1e-6, 2.0)
    assert spice.ended_short(2.0 - 1e-3, 2.0)
    assert not spice.ended_short(2.0 - 1e-3, 2.0, slack=1e-3)


# width searches with fixed ends

def test_first_round_holds_the_run_without_a_pulse():
    seen = []
    found = solve({"case": search(1100, 1140)}, widest(1125, seen))
    assert seen[0] == [0, 1100, 1140]
    assert 1120 < found["case"] <= 1125 and 1125 - found["case"] < 5


@pytest.mark.parametrize("limit, first", [(1141, 1190), (1099, 1050)])
def test_width_just_outside_the_first_bracket_on_either_side(limit, first):
    seen = []
    found = solve({"case": search(1100, 1140)}, widest(limit, seen))["case"]
    assert seen[1] == [first]
    assert limit - 5 < found <= limit


def test_bracket_widened_more_than_once():
    seen = []
    found = solve({"case": search(1100, 1140)}, widest(1400, seen))["case"]
    # 50, 100 and 200 ps steps above the bracket
    assert [probe for probe in seen[1:4]] == [[1190], [1290], [1490]]
    assert 1395 < found <= 1400


def test_width_that_passes_at_the_top_end_is_at_top():
    with pytest.raises(AtTop, match="case: it does not work even at the fixed end 2000 ps"):
        solve({"case": search(1900, 1990)}, widest(5000))


def test_pulse_stored_without_a_pulse_is_at_bottom():
    with pytest.raises(AtBottom, match="case: it works already at the fixed end 0 ps"):
        solve({"case": search(1100, 1140)}, lambda probes: [True] * len(probes))


def test_inverted_bracket_fails_with_the_case():
    def simulate(probes):
        return [value == 1100 for _, value in probes]
    with pytest.raises(FlowError, match="closing_0 high: the bracket is inverted: it works at 1100 ps and not at 1140 ps"):
        solve({"closing_0 high": search(1100, 1140)}, simulate)


def test_bracket_that_cannot_straddle_fails_with_the_case():
    with pytest.raises(FlowError, match="middle low: no bracket after 1 widenings"):
        solve({"middle low": lambda done: bisect(1100, 1140, ENDS, 5, 50, 1, unit="ps", grid=1, bottom=True)},
              widest(500))


def test_full_range_search_runs_both_fixed_ends_first():
    seen = []
    found = solve({"case": search(*ENDS)}, widest(718, seen))["case"]
    assert seen[0] == [0, 2000]
    assert 713 < found <= 718


def test_widths_lie_on_the_grid():
    seen = []
    solve({"case": search(1100.4, 1139.6)}, widest(1117, seen))
    assert all(value == int(value) for probes in seen for value in probes)
    assert seen[0] == [0, 1100, 1140]
