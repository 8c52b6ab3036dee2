import json
import os
import re
import threading
from pathlib import Path

import pytest

from swarm_tally import FlowError, setwidth, spice
from swarm_tally.setwidth import Run, Width

from conftest import CASES

LABELS = [case.label for case in setwidth.CASES]
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
STUB = CASES / "trlat_stub_rc.spice"
LEAST = "closing_m50_high"


def report(widths, singles=None):
    return setwidth.Report(widths, 800.0, 10, singles or {})


def mismatch_text(pdk_root, seed):
    return (f"* typ, sample {seed}\n.lib {Path(pdk_root) / 'ihp-sg13g2' / MODELS} mos_tt_mismatch\n"
            f".option seed={seed}\n.temp 25\n.param vdd=1.2\n")


def mismatch_header(tmp_path, pdk_root, seed):
    path = tmp_path / f"header_{seed}.spice"
    path.write_text(mismatch_text(pdk_root, seed))
    return path


def nominal_header(tmp_path, pdk_root):
    """The header of the nominal row beside mismatch_header's samples, as signoff writes one: its own title and a seed."""
    path = tmp_path / "header_typ.spice"
    path.write_text(f"* typ\n.lib {Path(pdk_root) / 'ihp-sg13g2' / MODELS} mos_tt\n.option seed=1 \n.temp 25\n"
                    ".param vdd=1.2\n")
    return path


def drive(low, high, passes):
    """A search run against passes(width), whether a pulse of that width is filtered. Returns its width and rounds."""
    rounds = []
    search = setwidth.search(low, high)
    try:
        asked = next(search)
        while True:
            rounds.append(asked)
            asked = search.send([not passes(width) for width in asked])
    except StopIteration as stop:
        return stop.value, rounds


def nominal_widths(least=1100):
    return {label: Width(1400) for label in LABELS} | {LEAST: Width(least), "closing_m100_high": Width(1190)}


class Latch:
    """A stand-in for ngspice in which a pulse is filtered up to each case's width, nominal or sampled."""

    def __init__(self, nominal, sample=None, delta_ps=1000.0):
        self.nominal, self.sample, self.delta_ps = nominal, sample or nominal, delta_ps
        self.rounds = []

    def widths(self, bench):
        return self.sample if bench.setting.mismatch else self.nominal

    def run(self, bench, probes):
        bench.rounds += 1
        bench.runs += len(probes)
        self.rounds.append((bench.setting.mismatch, [(case.label, width) for case, width in probes]))
        widths = self.widths(bench)
        return [Run(width, width <= widths[case.label].width) for case, width in probes]

    def measure_delta(self, bench, net):
        bench.runs += 1
        bench.delta_ps = self.delta_ps
        return self.delta_ps

    def asked(self, mismatch=True):
        """Every width asked of each case by sampled benches, or by nominal ones, in order."""
        found = {}
        for sampled, probes in self.rounds:
            if sampled == mismatch:
                for label, width in probes:
                    found.setdefault(label, []).append(width)
        return found


@pytest.fixture
def fake(monkeypatch):
    def make(*args, **options):
        made = Latch(*args, **options)
        monkeypatch.setattr(setwidth.Bench, "run", lambda bench, probes: made.run(bench, probes))
        monkeypatch.setattr(setwidth.Bench, "measure_delta", lambda bench, net: made.measure_delta(bench, net))
        return made

    return make


def sample(tmp_path, pdk_root, seed=1, netlist=STUB, root=None, extra="", **options):
    header = mismatch_header(tmp_path, pdk_root, seed)
    header.write_text(header.read_text() + extra)
    return setwidth.measure("sw_trlat_1", netlist, "typ", header, tmp_path / f"sample_{seed}", root or tmp_path / "cache",
                            1, **options)


# the search

@pytest.mark.parametrize("width", [899, 1101])
def test_width_just_outside_the_first_bracket(width):
    found, rounds = drive(900, 1100, lambda pulse: pulse <= width)
    assert rounds[0] == [0, 900, 1100]
    assert rounds[1] == ([850] if width < 900 else [1150])
    assert width - setwidth.RESOLUTION_PS < found.width <= width and not found.at_least


def test_bracket_widened_more_than_once():
    found, rounds = drive(900, 1100, lambda pulse: pulse <= 1420)
    assert [round[0] for round in rounds[1:4]] == [1150, 1250, 1450]
    assert 1415 < found.width <= 1420


def test_widening_is_clipped_to_the_fixed_ends():
    found, rounds = drive(900, 1100, lambda pulse: pulse <= 20)
    assert [round[0] for round in rounds[1:6]] == [850, 750, 550, 150, 0]
    assert 15 < found.width <= 20


def test_inverted_bracket_fails():
    with pytest.raises(FlowError, match="inverted: a 1100 ps pulse passes and a 900 ps pulse does not"):
        drive(900, 1100, lambda pulse: pulse == 0 or pulse > 1000)


def test_no_pulse_run_failing_is_a_broken_bench():
    with pytest.raises(FlowError, match="Q moves with no pulse on D, so the bench or the cell is broken"):
        drive(900, 1100, lambda pulse: 0 < pulse <= 1300)


def test_no_upset_at_the_limit_is_at_least_the_limit():
    found, rounds = drive(1900, 2100, lambda pulse: True)
    assert found == Width(2000, at_least=True)
    assert rounds == [[0, 1800, 2000]]
    text = setwidth.lines(report({label: found for label in LABELS}))
    assert "width_ps = 2000" in text
    assert "middle high: at least 2000 ps, no upset at the widest pulse" in text
    assert not any(line.endswith("= 0") for line in text)


def test_full_range_bisects_as_before():
    found, rounds = drive(0, 2000, lambda pulse: pulse <= 1234)
    assert [round[0] for round in rounds] == [0, 1000, 1500, 1250, 1125, 1187, 1218, 1234, 1242, 1238]
    assert found == Width(1234)


@pytest.mark.parametrize("first, second", [(700, 900), (900, 700)])
def test_least_is_picked_in_both_orders(first, second):
    widths = {label: Width(1500) for label in LABELS}
    widths["closing_0_low"], widths["middle_high"] = Width(first), Width(second)
    text = setwidth.lines(report(widths))
    assert "width_ps = 700" in text
    assert f"least width at {'closing_0 low' if first < second else 'middle high'}" in text


# nominal rows

def test_nominal_searches_every_case_from_delta(tmp_path, fake):
    latch = fake(nominal_widths())
    found = setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)
    assert {widths[0] for widths in latch.asked(False).values()} == {0}
    assert all(widths[1:3] == [900, 1100] for widths in latch.asked(False).values())
    assert setwidth.least(found.widths) == (LEAST, Width(1100))
    assert found.runs == 1 + sum(len(probes) for _, probes in latch.rounds)
    assert len(latch.rounds) == max(len(widths) for widths in latch.asked(False).values()) - 2


@pytest.mark.parametrize("delta_ps, net", [(30.0, "x6"), (1000.0, None)])
def test_deck_without_delta_searches_the_full_range(tmp_path, fake, monkeypatch, delta_ps, net):
    monkeypatch.setattr(setwidth, "delay_net", lambda cell: net)
    latch = fake(nominal_widths(40), delta_ps=delta_ps)
    found = setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)
    assert all(widths[:2] == [0, 2000] for widths in latch.asked(False).values())
    assert 35 < found.widths[LEAST].width <= 40
    text = setwidth.lines(found)
    assert ("delta_ps = 30" in text) if net else ("no delay net, so every search starts from 0 to 2000 ps" in text)


def test_inverted_bracket_names_the_case(tmp_path, fake):
    latch = fake(nominal_widths() | {"closing_0_low": Width(1000)})
    original = latch.run

    def inverted(bench, probes):
        runs = original(bench, probes)
        return [Run(run.width, not run.passed if case.label == "closing_0_low" and run.width else run.passed)
                for (case, _), run in zip(probes, runs)]

    latch.run = inverted
    with pytest.raises(FlowError, match="closing_0 low: the bracket is inverted"):
        setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)


def test_nominal_row_writes_the_cache_and_a_second_row_reads_it(tmp_path, fake):
    latch = fake(nominal_widths(1100))
    first = setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)
    assert first.runs > 0 and first.read is None
    latch.nominal = nominal_widths(1050)
    latch.rounds.clear()
    second = setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)
    assert first.cache == second.cache and second.widths[LEAST] == Width(1100) and not latch.rounds
    assert second.runs == 0 and second.delta_ps == first.delta_ps
    assert f"nominal widths read from {first.cache}, made with {first.runs} simulations" in setwidth.lines(second)


def test_nominal_row_reads_the_nominal_widths_of_a_sample_before_it(tmp_path, pdk_root, fake):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    latch.rounds.clear()
    found = setwidth.measure("sw_trlat_1", STUB, "typ", nominal_header(tmp_path, pdk_root), tmp_path / "nominal",
                             tmp_path / "cache", 1)
    assert not latch.rounds and found.runs == 0
    assert found.read == first.cache and found.widths[LEAST] == Width(1100)


@pytest.mark.parametrize("change", ["netlist", "section", "supply"])
def test_nominal_row_of_another_netlist_or_header_simulates(tmp_path, pdk_root, fake, change):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    latch.rounds.clear()
    header, netlist = nominal_header(tmp_path, pdk_root), STUB
    if change == "netlist":
        netlist = tmp_path / "other.spice"
        netlist.write_text(STUB.read_text() + "* another netlist\n")
    elif change == "section":
        header.write_text(header.read_text().replace(" mos_tt", " mos_ss"))
    else:
        header.write_text(header.read_text().replace("vdd=1.2", "vdd=1.20"))
    found = setwidth.measure("sw_trlat_1", netlist, "typ", header, tmp_path / "nominal", tmp_path / "cache", 1)
    assert latch.rounds and found.runs > 0 and found.read is None and found.cache != first.cache


def test_plain_header_drops_comments_mismatch_and_seed_only():
    text = ("* typ sample 30\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
            ".lib /kit/cornerDIO.lib dio_tt\n.option seed=30 \n.option reltol=1e-4 seed=3\n.temp 25\n.param vdd=1.2\n")
    assert setwidth.plain_header(text) == (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                                           ".lib /kit/cornerDIO.lib dio_tt\n.option reltol=1e-4\n.temp 25\n"
                                           ".param vdd=1.2\n")


# mismatch samples

def test_sample_bisects_the_nominal_least_and_runs_the_others_once(tmp_path, pdk_root, fake):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    found = sample(tmp_path, pdk_root)
    asked = latch.asked()
    assert asked[LEAST][:3] == [0, 1080, 1120]
    assert all(asked[label] == [1123] for label in LABELS if label != LEAST)
    assert list(found.widths) == [LEAST] and found.widths[LEAST] == Width(1123)
    text = setwidth.lines(found)
    assert "closing_m100 high: passes at 1123 ps, run once" in text
    assert "width_ps = 1123" in text and "least width at closing_m50 high" in text


def test_failing_single_run_is_bisected(tmp_path, pdk_root, fake):
    widths = nominal_widths(1123) | {"middle_low": Width(1090), "closing_0_low": Width(1040)}
    latch = fake(nominal_widths(1100), widths)
    found = sample(tmp_path, pdk_root)
    assert latch.asked()["middle_low"][:4] == [1123, 0, 1083, 1123]
    label, width = setwidth.least(found.widths)
    assert label == "closing_0_low" and 1035 < width.width <= 1040
    assert set(found.widths) == {LEAST, "middle_low", "closing_0_low"}
    assert not found.singles.keys() & found.widths.keys()
    assert 1085 < found.widths["middle_low"].width <= 1090
    assert not any(line.startswith("middle low: passes") for line in setwidth.lines(found))


def test_sample_least_at_the_top_is_at_least_the_limit(tmp_path, pdk_root, fake):
    widths = {label: Width(2000, at_least=True) for label in LABELS}
    fake(widths | {LEAST: Width(1990)}, widths)
    found = sample(tmp_path, pdk_root)
    assert found.widths == {LEAST: Width(2000, at_least=True)}
    assert "least width at closing_m50 high, at least 2000 ps" in setwidth.lines(found)


def test_sample_that_cannot_straddle_fails_with_the_case_named(tmp_path, pdk_root, fake):
    fake(nominal_widths(1100), {label: Width(-1) for label in LABELS} | {"middle_high": Width(1400)})
    with pytest.raises(FlowError, match="closing_m50 high: Q moves with no pulse on D"):
        sample(tmp_path, pdk_root)


def test_full_search_bisects_every_case_of_a_sample(tmp_path, pdk_root, fake):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    found = sample(tmp_path, pdk_root, full=True)
    assert all(widths[:2] == [0, 2000] for widths in latch.asked().values())
    assert 1118 < found.widths[LEAST].width <= 1123 and len(found.widths) == len(LABELS)
    assert not latch.asked(False) and not list((tmp_path / "cache").glob("*.json"))


def test_header_without_mismatch_fails_in_a_sample(root, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1001")
    with pytest.raises(FlowError, match="no mismatch section"):
        setwidth.measure("sw_trlat_1", root / "cells" / "sw_trlat_1.spice", "typ")


def test_sample_without_a_seed_fails(tmp_path, pdk_root, fake):
    header = mismatch_header(tmp_path, pdk_root, 1)
    header.write_text(header.read_text().replace(".option seed=1\n", ""))
    fake(nominal_widths())
    with pytest.raises(FlowError, match="no .option seed"):
        setwidth.measure("sw_trlat_1", STUB, "typ", header, tmp_path / "run", tmp_path)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    with pytest.raises(FlowError, match="vdd"):
        setwidth.measure("sw_trlat_1", STUB, "typ", header, tmp_path / "run", tmp_path)


# caches

def test_missing_caches_are_rebuilt(tmp_path, pdk_root, fake):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    assert first.cache.is_file() and first.sample.is_file()
    assert first.runs == sum(len(probes) for _, probes in latch.rounds) + 2
    first.cache.unlink()
    first.sample.unlink()
    latch.rounds.clear()
    second = sample(tmp_path, pdk_root)
    assert second.runs == first.runs and latch.asked(False)
    assert second.widths == first.widths


def test_second_run_of_a_sample_reads_its_cache(tmp_path, pdk_root, fake, capsys, monkeypatch):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    latch.rounds.clear()
    header = tmp_path / "header_1.spice"
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert setwidth.main(["sw_trlat_1", "--netlist", str(STUB), "--header", str(header), "--folder", str(tmp_path / "again"),
                          "--root", str(tmp_path / "cache"), "--workers", "1"]) == 0
    out = capsys.readouterr().out
    assert not latch.rounds
    assert f"sample read from {first.sample}, made with {first.runs} simulations" in out
    assert "runs = 0" in out and "width_ps = 1123" in out and "closing_0 low: passes at 1123 ps, run once" in out


def test_nominal_cache_is_computed_once_for_samples(tmp_path, pdk_root, fake):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root, seed=1)
    nominal_rounds = len([mismatch for mismatch, _ in latch.rounds if not mismatch])
    second = sample(tmp_path, pdk_root, seed=2)
    assert len([mismatch for mismatch, _ in latch.rounds if not mismatch]) == nominal_rounds
    assert second.cache == first.cache and second.sample != first.sample
    assert second.runs < first.runs


@pytest.mark.parametrize("kind", ["nominal", "sample"])
def test_garbled_cache_fails_with_its_path(tmp_path, pdk_root, fake, kind):
    fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    path = first.cache if kind == "nominal" else first.sample
    path.write_text(path.read_text()[:40])
    if kind == "nominal":
        first.sample.unlink()
    with pytest.raises(FlowError, match=re.escape(f"{path}: unreadable")):
        sample(tmp_path, pdk_root)


def test_caches_of_another_bench_are_not_read(tmp_path, pdk_root, fake, monkeypatch):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    latch.rounds.clear()
    monkeypatch.setattr(setwidth, "bench_source", lambda: "0" * 64)
    second = sample(tmp_path, pdk_root)
    assert second.sample != first.sample and second.cache != first.cache
    assert second.runs == first.runs and latch.asked(False)


@pytest.mark.parametrize("change", ["netlist", "header", "seed"])
def test_sample_cache_of_another_netlist_header_or_seed_is_not_read(tmp_path, pdk_root, fake, change, monkeypatch):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    latch.sample = nominal_widths(1140)
    latch.rounds.clear()
    netlist, extra = STUB, ""
    if change == "netlist":
        netlist = tmp_path / "other.spice"
        netlist.write_text(STUB.read_text() + "* another netlist\n")
    elif change == "header":
        extra = "* another header\n"
    else:
        monkeypatch.setenv("SIGNOFF_SEED", "7")
    second = sample(tmp_path, pdk_root, netlist=netlist, extra=extra)
    assert second.sample != first.sample and second.runs > 0
    assert 1135 < second.widths[LEAST].width <= 1140
    assert latch.asked()


def test_sample_cache_whose_identity_differs_fails(tmp_path, pdk_root, fake, monkeypatch):
    fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    other = setwidth.sample_path(tmp_path / "cache", {**json.loads(first.sample.read_text())["identity"], "seed": 7})
    other.write_text(first.sample.read_text())
    with pytest.raises(FlowError, match=re.escape(f"{other}: a sample of another netlist, header or seed")):
        sample(tmp_path, pdk_root)


def test_nominal_cache_of_another_netlist_fails(tmp_path, pdk_root, fake):
    fake(nominal_widths(1100), nominal_widths(1123))
    first = sample(tmp_path, pdk_root)
    data = json.loads(first.cache.read_text())
    data["identity"]["netlist"] = "0" * 64
    first.cache.write_text(json.dumps(data))
    first.sample.unlink()
    with pytest.raises(FlowError, match=re.escape(f"{first.cache}: nominal widths of another netlist")):
        sample(tmp_path, pdk_root)


def test_sample_waits_for_a_nominal_row_that_is_running(tmp_path, pdk_root, fake, monkeypatch):
    latch = fake(nominal_widths(1100), nominal_widths(1123))
    header = mismatch_header(tmp_path, pdk_root, 1)
    running, waiting = threading.Event(), threading.Event()
    locked, run = setwidth.locked, latch.run

    def signalling(path):
        if path.name.startswith("nominal_") and threading.current_thread().name == "sample":
            waiting.set()
        return locked(path)

    # the nominal row holds its lock until the sample has asked for it
    def held(bench, probes):
        if not bench.setting.mismatch and threading.current_thread().name == "nominal":
            running.set()
            assert waiting.wait(600), "the sample never asked for the nominal widths"
        return run(bench, probes)

    monkeypatch.setattr(setwidth, "locked", signalling)
    latch.run = held
    found = {}

    def row(header, folder):
        found[threading.current_thread().name] = setwidth.measure("sw_trlat_1", STUB, "typ", header, folder,
                                                                   tmp_path / "cache", workers=1)

    nominal = threading.Thread(target=row, args=(nominal_header(tmp_path, pdk_root), tmp_path / "nominal"),
                               name="nominal")
    sampled = threading.Thread(target=row, args=(header, tmp_path / "sample"), name="sample")
    nominal.start()
    assert running.wait(600), "the nominal row never ran"
    sampled.start()
    nominal.join()
    sampled.join()
    assert set(found) == {"nominal", "sample"}
    assert sum(len(probes) for mismatch, probes in latch.rounds if not mismatch) == found["nominal"].runs - 1
    assert sum(len(probes) for mismatch, probes in latch.rounds if mismatch) == found["sample"].runs - 1
    assert found["sample"].cache == found["nominal"].cache


def test_cache_path_follows_the_netlist_and_the_corner():
    setting = spice.read_setting(spice.header("typ"))
    text = (CASES / "trlat_delta_shorted.spice").read_text()
    path = setwidth.cache_path("root", text, "typ", setting)
    assert path == setwidth.cache_path("root", text, "typ", setting)
    assert path != setwidth.cache_path("root", text.replace("w=0.3u", "w=0.4u", 1), "typ", setting)
    assert path != setwidth.cache_path("root", text, "slow", setting)


# runs

def run_text(index, passed, upset, reached, points):
    return f"setwidth_run {index} {passed} {upset} 0.6 {reached} {points}\n"


def test_run_stopped_at_the_crossing_is_no_failure(tmp_path):
    case = setwidth.BY_LABEL["middle_high"]
    runs = setwidth.parse_runs(run_text(0, 0, 1, 1142.5, 300), [(case, 2000)], 800.0, tmp_path)
    assert runs == [Run(2000, False, True)]


def test_run_that_ended_short_fails_with_its_folder(tmp_path):
    case = setwidth.BY_LABEL["closing_0_low"]
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: closing_0 low at 500 ps ended at 900 ps.*{tmp_path}/run.log"):
        setwidth.parse_runs(run_text(0, 1, 0, 900, 300), [(case, 500)], 800.0, tmp_path)


def test_run_that_hit_its_bound_fails_with_its_folder(tmp_path):
    case = setwidth.BY_LABEL["closing_0_low"]
    limit = setwidth.limit(setwidth.timing(case, 500, 800.0)[2])
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: closing_0 low at 500 ps hit its bound"):
        setwidth.parse_runs(run_text(0, 0, 1, 700, limit), [(case, 500)], 800.0, tmp_path)


@pytest.mark.parametrize("text, message", [("", "left no result"), (run_text(0, "nan", "~", 2600, 30), "unreadable")])
def test_missing_or_garbled_run_fails(tmp_path, text, message):
    with pytest.raises(FlowError, match=message):
        setwidth.parse_runs(text, [(setwidth.BY_LABEL["middle_high"], 500)], 800.0, tmp_path)


def test_closing_run_ends_the_pulse_at_its_offset():
    start, closing, stop = setwidth.timing(setwidth.BY_LABEL["closing_m150_high"], 1000, 800.0)
    assert (start, closing, stop) == (100, 2300, 4300) and start + 1000 == closing - 1200
    assert setwidth.timing(setwidth.BY_LABEL["closing_p50_high"], 0, 800.0) == (100, 100, 2100)
    assert setwidth.timing(setwidth.BY_LABEL["middle_low"], 700, 800.0)[::2] == (100, 2800)


# the command on ngspice stubs

@pytest.mark.parametrize("pin", ["D", "GATE"])
def test_cell_without_a_pin_prints_no_width(root, tmp_path, capsys, pin):
    text = (root / "cells" / "sw_trlat_1.spice").read_text()
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text.replace("sw_trlat_1 D GATE Q", f"sw_trlat_1 {'DATA GATE' if pin == 'D' else 'D CLK'} Q"))
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert f"no {pin} pin" in err and "width" not in out


def test_missing_netlist_prints_no_width(tmp_path, capsys):
    assert setwidth.main(["sw_trlat_1", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "not found" in err and "width" not in out


def test_failed_simulation_prints_no_width(tmp_path, capsys):
    netlist = CASES / "trlat_stub_bad_model.spice"
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run"),
                          "--root", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "ngspice failed" in err and "width" not in out


def test_broken_cell_prints_no_width(tmp_path, capsys):
    netlist = CASES / "trlat_stub_broken.spice"
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run"),
                          "--root", str(tmp_path), "--workers", "2"]) == 1
    out, err = capsys.readouterr()
    assert "middle high: Q moves with no pulse on D, so the bench or the cell is broken" in err and "width" not in out


def test_missing_delay_net_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(setwidth, "delay_net", lambda cell: "x66")
    with pytest.raises(FlowError, match="no delay from D to X66 measured"):
        setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)


def test_stub_that_never_upsets_is_at_least_the_limit(tmp_path):
    found = setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path, workers=3)
    assert all(width == Width(2000, at_least=True) for width in found.widths.values())
    # three runs in the first round, and six widenings up to the fixed end
    assert found.runs == 1 + 9 * len(LABELS)
    assert sorted(path.name for path in (tmp_path / "run").iterdir())[:4] == ["delta", "round_01_1", "round_01_2",
                                                                             "round_01_3"]


def test_delay_run_that_hits_its_count_bound_fails_with_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 20)
    with pytest.raises(FlowError, match=f"{tmp_path}/run/delta/run.sp: the delay run hit its bound of 20 time points"):
        setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path)


def test_pulse_run_that_hits_its_count_bound_fails_with_its_folder(tmp_path, monkeypatch):
    limit = setwidth.limit
    monkeypatch.setattr(setwidth, "limit", lambda stop: limit(stop) if stop > 5000 else 20)
    with pytest.raises(FlowError, match=f"{tmp_path}/run/round_01/run.sp: middle high at 0 ps hit its bound of 20"):
        setwidth.measure("sw_trlat_1", STUB, "typ", folder=tmp_path / "run", root=tmp_path, workers=1)


# simulations of the latch

@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    """A cache folder that every xdist worker of this run shares, so that the nominal widths are simulated once."""
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    folder = base / "setwidth_shared"
    folder.mkdir(exist_ok=True)
    return folder


@pytest.fixture
def typical(extracted, shared, pdk_root):
    """Nominal widths of the extracted latch at typ, through the cache that the samples read."""
    setting = spice.read_setting(setwidth.plain_header(mismatch_text(pdk_root, 0)))
    return setwidth.cached_nominal("sw_trlat_1", ["D", "GATE", "Q", "VDD", "VSS"], extracted / "sw_trlat_1.spice", "typ",
                                   setting, "x6", shared, 3).widths


def test_delta_shorted_gives_a_width_near_zero(tmp_path, typical):
    found = setwidth.measure("sw_trlat_1", CASES / "trlat_delta_shorted.spice", "typ", folder=tmp_path / "run",
                             root=tmp_path, workers=3)
    width = setwidth.least(found.widths)[1].width
    assert width < 150 and width < 0.2 * found.delta_ps
    assert setwidth.least(typical)[1].width > 4 * width


# the least width lies at a placement that ends 0.5 δ before the closing edge, about three quarters of the middle
# placement's, which brings it within a quarter of sw_dly_1's slower edge although DI and X6 also drive TG1, TG2 and
# CE1's inputs in the latch
def test_width_agrees_with_sw_dly_1_simulated_apart(root, extracted, tmp_path, typical):
    cell = (extracted / "sw_dly_1.spice").read_text()
    deck = "* delay of sw_dly_1\n" + spice.header("typ") + cell + (root / "benches" / "delay_sw_dly_1.sp").read_text()
    figures = spice.run(deck, tmp_path)
    delta = max(figures["rise_ps"], figures["fall_ps"])
    assert setwidth.least(typical)[1].width == pytest.approx(delta, rel=0.25)


def test_step_limit_keeps_the_width_within_the_resolution(extracted, tmp_path, monkeypatch):
    setting = spice.read_setting(spice.header("typ"))
    case = setwidth.BY_LABEL[LEAST]
    widths = []
    for step in (setwidth.STEP_PS, 5):
        monkeypatch.setattr(setwidth, "STEP_PS", step)
        bench = setwidth.Bench("sw_trlat_1", ["D", "GATE", "Q", "VDD", "VSS"], extracted / "sw_trlat_1.spice", setting,
                               tmp_path / str(step), 1)
        bench.delta_ps = 1190.0
        widths.append(bench.solve({case: (1071, 1309)})[LEAST].width)
    assert abs(widths[0] - widths[1]) <= setwidth.RESOLUTION_PS


def test_a_sample_is_the_same_circuit_in_every_process(extracted, tmp_path, pdk_root):
    ports = ["D", "GATE", "Q", "VDD", "VSS"]
    delays = []
    for seed, name in ((1001, "a"), (1001, "b"), (1002, "c")):
        setting = spice.read_setting(mismatch_header(tmp_path, pdk_root, seed).read_text())
        bench = setwidth.Bench("sw_trlat_1", ports, extracted / "sw_trlat_1.spice", setting, tmp_path / name, 1)
        delays.append(bench.measure_delta("x6"))
    assert delays[0] == delays[1] != delays[2]
