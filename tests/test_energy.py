import re

import pytest

from swarm_tally import FlowError, energy, spice

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "energy_sw_trlat_1.sp"
NETLIST = CASES / "energy_latch.spice"
LIBRARY = CASES / "energy_typ.lib"
STAGES = {"clock": ("XP0", "XN0"), "write": ("XP1", "XN1"), "store": ("XP2", "XN2"), "out": ("XI3",)}
# the energies of energy_latch.out, whose internal totals are 50 fJ rising and 40 fJ falling
LOGGED = {"clock": (-1.2, 1.2), "write": (12.0, 3.0), "store": (6.0, 20.0), "out": (66.896, 15.8)}
LOAD_FJ = 0.0234 * 1.2 ** 2 * 1e3


class Ngspice:
    """Stands in for ngspice: keeps every deck it is given and answers with a set output."""

    def __init__(self):
        self.decks, self.output = [], ""

    def __call__(self, text, folder, pdk_root=None):
        self.decks.append(text)
        return spice.Session(self.output, [], 0.0)


@pytest.fixture
def ngspice(monkeypatch):
    fake = Ngspice()
    fake.output = (CASES / "energy_latch.out").read_text()
    monkeypatch.setattr(spice, "session", fake)
    monkeypatch.setattr(energy, "stages_of", lambda cell: STAGES)
    return fake


def output(energies, vdd=1.2):
    """ngspice's lines for the given stage energies (fJ), without leakage."""
    lines = ["tran_end = 1.400000e-08", "tran_points = 3000"]
    for stage, (rise, fall) in energies.items():
        charges = {"lead": 0.0, "rise": -rise * 1e-15 / vdd, "high": 0.0, "fall": -fall * 1e-15 / vdd}
        lines += [f"q_{stage.lower()}_{window} = {charge:.9e} from= 0 to= 1" for window, charge in charges.items()]
    return "\n".join(lines) + "\n"


def scaled(rise, fall):
    """Stage energies of energy_latch whose internal totals are rise and fall (fJ)."""
    return {"clock": (rise + LOAD_FJ - 10.0, fall - 5.0), "out": (10.0, 5.0), "write": (0.0, 0.0), "store": (0.0, 0.0)}


def latch(tmp_path, *extra, netlist=NETLIST, liberty=LIBRARY):
    return energy.main(["energy_latch", "--netlist", str(netlist), "--liberty", str(liberty),
                        "--folder", str(tmp_path / "run"), *extra])


def edited(tmp_path, old, new, name="energy_latch.spice"):
    source = CASES / name
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# the committed deck

def test_committed_deck_is_the_one_the_schematic_gives(tmp_path):
    written = tmp_path / "energy_sw_trlat_1.sp"
    assert energy.main(["sw_trlat_1", "--write", str(written)]) == 0
    assert DECK.read_text() == written.read_text(), \
        "benches/energy_sw_trlat_1.sp is stale: python -m swarm_tally.energy sw_trlat_1 --write benches/energy_sw_trlat_1.sp"


def test_committed_deck_names_its_generator_and_loads_the_corner():
    text = DECK.read_text()
    assert text.startswith("* ") and "python -m swarm_tally.energy sw_trlat_1" in text.splitlines()[0]
    assert spice.header("typ") in text
    # the models come from the run folder's .spiceinit, so the deck holds no path of this machine
    assert not re.search(r"(?m)^\.(include|lib)\s+/", text)
    bench = energy.read(text)
    assert (bench.cell, bench.vdd, bench.slew_ns, bench.load_pf) == ("sw_trlat_1", 1.2, 0.0966, 0.0234)


def test_a_resized_device_changes_the_deck(tmp_path):
    before = energy.deck("energy_latch", NETLIST.read_text(), STAGES)
    resized = edited(tmp_path, "XP2 NQ X VDD VDD sg13_lv_pmos w=0.3u", "XP2 NQ X VDD VDD sg13_lv_pmos w=0.5u")
    assert energy.deck("energy_latch", resized.read_text(), STAGES) != before


def test_each_stage_draws_from_its_own_supply():
    text = energy.split(NETLIST.read_text(), "energy_latch", STAGES)
    lines = text.splitlines()
    assert ".subckt energy_latch D GATE Q VDD VSS VDD_clock VDD_write VDD_store VDD_out" in lines
    assert "XP0 GB GATE VDD_clock VDD_clock sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1" in lines
    assert "XP1 X GB D VDD_write sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1" in lines
    assert "XN1 X GATE D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1" in lines
    assert "XI3 NQ Q VDD_out VSS energy_inverter" in lines
    # the inverter's own subcircuit keeps its port
    assert "XP A Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u" in lines


def test_deck_reads_back():
    bench = energy.read(energy.deck("energy_latch", NETLIST.read_text(), STAGES, slew_ns=0.174, load_pf=0.039))
    assert bench.cell == "energy_latch"
    assert bench.stages == ("clock", "write", "store", "out")
    assert (bench.vdd, bench.slew_ns, bench.load_pf, bench.stop_ns) == (1.2, 0.174, 0.039, 14.0)
    assert bench.windows == {"lead": (0.5, 1.8), "rise": (2.0, 8.0), "high": (6.5, 7.8), "fall": (8.0, 14.0)}


def test_deck_mode_runs_the_file_as_it_is(tmp_path, ngspice, capsys):
    path = tmp_path / "energy_latch.sp"
    path.write_text(energy.deck("energy_latch", NETLIST.read_text(), STAGES) + "* kept as it is\n")
    assert energy.main(["energy_latch", "--deck", str(path), "--liberty", str(LIBRARY),
                        "--folder", str(tmp_path / "run")]) == 0
    assert ngspice.decks == [path.read_text()]


def test_bench_runs_what_write_writes(tmp_path, ngspice):
    written = tmp_path / "energy_latch.sp"
    assert latch(tmp_path, "--write", str(written)) == 0
    assert ngspice.decks == []
    assert latch(tmp_path) == 0
    assert ngspice.decks == [written.read_text()]


def test_deck_of_another_corner_refused(tmp_path, ngspice, capsys):
    path = tmp_path / "energy_latch.sp"
    path.write_text(energy.deck("energy_latch", NETLIST.read_text(), STAGES, corner="slow"))
    assert energy.main(["energy_latch", "--deck", str(path), "--liberty", str(LIBRARY)]) == 1
    assert "not written for corner typ" in capsys.readouterr().err
    assert ngspice.decks == []


# the stage table against the netlist

@pytest.mark.parametrize("stages, message", [
    ({**STAGES, "keeper": ("XP9", "XN9")}, "stage keeper names XP9, XN9"),
    ({**STAGES, "store": ("XP2", "XN2", "XN7")}, "stage store names XN7"),
])
def test_stage_missing_from_netlist_fails_and_prints_no_energy(tmp_path, ngspice, monkeypatch, capsys, stages, message):
    monkeypatch.setattr(energy, "stages_of", lambda cell: stages)
    assert latch(tmp_path) == 1
    shown = capsys.readouterr()
    assert shown.out == ""
    assert shown.err.startswith("error: ") and message in shown.err
    assert ngspice.decks == []


def test_device_of_no_stage_fails(tmp_path, ngspice, capsys):
    netlist = edited(tmp_path, "XI3 NQ Q VDD VSS energy_inverter",
                     "XI3 NQ Q VDD VSS energy_inverter\nXN4 NQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u")
    assert latch(tmp_path, netlist=netlist) == 1
    shown = capsys.readouterr()
    assert shown.out == "" and "error: energy_latch: device XN4 belongs to no stage" in shown.err


def test_device_in_two_stages_fails():
    with pytest.raises(FlowError, match="device XN2 is in stages store and out"):
        energy.split(NETLIST.read_text(), "energy_latch", {**STAGES, "out": ("XI3", "XN2")})


def test_stage_names_equal_but_for_case_fail():
    stages = {"clock": ("XP0", "XN0"), "write": ("XP1", "XN1"), "store": ("XP2", "XN2"), "Store": ("XI3",)}
    with pytest.raises(FlowError, match="differ only in case"):
        energy.split(NETLIST.read_text(), "energy_latch", stages)


def test_wrong_ports_fail(tmp_path):
    netlist = edited(tmp_path, ".subckt energy_latch D GATE Q VDD VSS", ".subckt energy_latch D EN Q VDD VSS")
    with pytest.raises(FlowError, match="ports D EN Q VDD VSS"):
        energy.split(netlist.read_text(), "energy_latch", STAGES)


def test_missing_subcircuit_fails():
    with pytest.raises(FlowError, match="no .subckt sw_nothing_1"):
        energy.split(NETLIST.read_text(), "sw_nothing_1", STAGES)


# ngspice's output

def test_energies_with_leakage_taken_off():
    bench = energy.read(energy.deck("energy_latch", NETLIST.read_text(), STAGES))
    found = energy.parse((CASES / "energy_latch.out").read_text(), bench)
    assert list(found) == list(LOGGED)
    for stage, (rise, fall) in LOGGED.items():
        assert found[stage] == pytest.approx((rise, fall), rel=1e-4, abs=1e-4)
    assert energy.totals(found, bench) == pytest.approx({"rise": 50.0, "fall": 40.0}, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("q_store_high        =  -5.20000e-16", "q_store_high        =  failed", r"q_store_high did not resolve \(failed\)"),
    ("q_out_fall          =  -1.67667e-14 from=  8.00000e-09 to=  1.40000e-08\n", "", "q_out_fall did not resolve"),
    ("q_clock_lead        =  -6.50000e-16 from=  5.00000e-10 to=  1.80000e-09\n", "", "q_clock_lead did not resolve"),
    ("tran_points = 3512\n", "", "tran_points did not resolve"),
    ("tran_end = 1.400000e-08", "tran_end = 9.000000e-09", "ended at 9 ns"),
    ("tran_points = 3512", "tran_points = 13200", "bound of 13200 time points"),
])
def test_unresolved_measure_fails_and_prints_no_energy(tmp_path, ngspice, capsys, old, new, message):
    assert old in ngspice.output
    ngspice.output = ngspice.output.replace(old, new)
    assert latch(tmp_path) == 1
    shown = capsys.readouterr()
    assert shown.out == ""
    assert shown.err.startswith("error: ")
    assert shown.err.count("\n") == 1
    assert re.search(message, shown.err)


def test_no_energy_at_all_fails(tmp_path, ngspice, capsys):
    ngspice.output = output({stage: (0.0, 0.0) for stage in STAGES})
    assert latch(tmp_path) == 1
    assert "no stage drew any energy" in capsys.readouterr().err


# the Liberty file

@pytest.mark.parametrize("name", ["energy_typ.lib", "energy_swapped.lib", "energy_units.lib"])
def test_liberty_energy_at_the_point_in_femtojoules(name):
    assert energy.listed(CASES / name, "energy_latch") == pytest.approx({"rise": 50.0, "fall": 40.0})


def test_real_library_energy_comes_out_in_femtojoules():
    found = energy.listed(ROOT / "lib" / "swarm_tally_typ.lib", "sw_trlat_1")
    assert 10.0 < found["rise"] < 1000.0 and 10.0 < found["fall"] < 1000.0


@pytest.mark.parametrize("path, edit, message", [
    (CASES / "energy_none.lib", None, "Liberty file not found"),
    (CASES / "energy_garbled.lib", None, "ends inside a statement|expected"),
    (CASES / "energy_no_arc.lib", None, "0 internal_power groups of energy_latch pin Q related to D"),
    (LIBRARY, ('index_2 ("0.001, 0.0234, 0.039");', 'index_2 ("0.001, 0.0235, 0.039");'), "no table point at load 0.0234"),
    (LIBRARY, ("capacitive_load_unit (1,pf);", ""), "no readable time_unit"),
    (LIBRARY, ('"0.048, 0.05, 0.052"', '"0.048, 0.05"'), "3 rows for an index of 3 by 3"),
    (LIBRARY, ("cell (energy_latch)", "cell (energy_other)"), "0 groups cell \\(energy_latch\\)"),
])
def test_bad_liberty_fails_before_the_bench_runs(tmp_path, ngspice, capsys, path, edit, message):
    if edit:
        path = edited(tmp_path, *edit, name=path.name)
    assert latch(tmp_path, liberty=path) == 1
    shown = capsys.readouterr()
    assert shown.out == "" and shown.err.startswith("error: ")
    assert re.search(message, shown.err)
    assert ngspice.decks == []


# the comparison

@pytest.mark.parametrize("factor, within", [(1.251, False), (1.249, True), (0.751, True), (0.749, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_comparison_limit_either_way(edge, factor, within):
    measured = {"rise": 50.0, "fall": 40.0}
    measured[edge] *= factor
    rows = energy.compare(measured, {"rise": 50.0, "fall": 40.0})
    assert [row[4] for row in rows] == [within or edge != "rise", within or edge != "fall"]
    assert dict(zip(("rise", "fall"), (row[3] for row in rows)))[edge] == pytest.approx(factor)


@pytest.mark.parametrize("rise, fall, outside, inside", [
    (50.0 * 1.26, 40.0 * 0.9, "Q rising", "Q falling"),
    (50.0 * 0.9, 40.0 * 1.26, "Q falling", "Q rising"),
    (50.0 * 0.74, 40.0, "Q rising", "Q falling"),
    (50.0, 40.0 * 0.74, "Q falling", "Q rising"),
])
def test_edge_outside_the_limit_is_named_in_either_order(tmp_path, ngspice, capsys, rise, fall, outside, inside):
    ngspice.output = output(scaled(rise, fall))
    assert latch(tmp_path) == 1
    shown = capsys.readouterr()
    assert "internal" in shown.out
    assert shown.err.startswith("error: energy_latch D to Q internal energy differs")
    assert outside in shown.err and inside not in shown.err


def test_report_of_a_passing_bench(tmp_path, ngspice, capsys):
    assert latch(tmp_path) == 0
    shown = capsys.readouterr()
    assert shown.err == ""
    lines = shown.out.splitlines()
    for stage, (rise, fall) in LOGGED.items():
        assert f"{stage:12s} {rise:8.1f} {fall:8.1f}" in lines
    assert f"{'internal':12s} {50.0:8.1f} {40.0:8.1f}" in lines
    assert f"{'Q rising':12s} {50.0:8.1f} {50.0:8.1f} {1.0:6.2f}  within 25%" in lines
    assert f"{'Q falling':12s} {40.0:8.1f} {40.0:8.1f} {1.0:6.2f}  within 25%" in lines


# the real bench, once

# runs ngspice on the kit under PDK_ROOT. A listed miss (signoff/pending, crosscheck:energy_sw_trlat_1): the
# schematic gives 0.67 and 0.68 of the extracted netlist's energy, whose wires add about 20 fJ to either edge and whose
# longer δ keeps HC1 or HC2 conducting about twice as long
@pytest.mark.xfail(strict=True, reason="schematic bench 32 % below the Liberty, a listed miss in signoff/pending")
def test_real_bench_against_the_committed_library(tmp_path, pdk_root, capsys):
    status = energy.main(["sw_trlat_1", "--deck", str(DECK), "--folder", str(tmp_path), "--pdk-root", pdk_root])
    shown = capsys.readouterr()
    print(shown.out + shown.err)
    assert "internal" in shown.out
    assert status == 0, shown.err


def measured(path, stages, folder, pdk_root):
    """Each stage's energy and the totals of the bench written from a netlist and a stage table."""
    text = energy.deck("sw_trlat_1", path.read_text(), stages)
    bench = energy.read(text)
    found = energy.run(text, bench, folder / path.stem, pdk_root)
    return found, energy.totals(found, bench)


# δ's output inverter charges X6, X5 and CE1's X5 inputs on a rising edge whatever drives it, so the small stage
# before it moves its energy by little, and without it δ's falling edge is slower, so HC1 conducts longer; runs
# ngspice twice
def test_small_stage_leaves_the_output_inverter_its_charge(tmp_path, pdk_root):
    from swarm_tally.cells import sw_trlat_1

    stages = dict(sw_trlat_1.STAGES)
    with_stage, with_totals = measured(ROOT / "cells" / "sw_trlat_1.spice", stages, tmp_path, pdk_root)
    stages["delta"] = tuple(device for device in stages["delta"] if device not in ("XMP28", "XMN28"))
    without, without_totals = measured(CASES / "trlat_without_small_stage.spice", stages, tmp_path, pdk_root)
    assert with_stage["delta_out"][0] > 20
    assert abs(with_stage["delta_out"][0] - without["delta_out"][0]) < 1
    assert with_totals["rise"] < without_totals["rise"] + 2
    assert with_totals["fall"] < without_totals["fall"] - 2


FIRST_CUT_STAGES = {
    "clock": ("XMP1", "XMN1", "XMP2", "XMN2"),
    "write": ("XMP3", "XMN3", "XMP4", "XMN4", "XMP5", "XMN5"),
    "HC4": ("XMP6", "XMP7", "XMN7", "XMN6"),
    "HC1": ("XMP8", "XMN8"),
    "HC3": ("XMP9", "XMN9"),
    "HC2": ("XMP10", "XMN10"),
    "delta": ("XMP11", "XMN11", "XMP12", "XMN12", "XMP13", "XMN13"),
    "delta_out": ("XMP14", "XMN14"),
    "CE1": ("XMP15", "XMP16", "XMN16", "XMN15", "XMP19", "XMP20", "XMN20", "XMN19", "XMP21", "XMP22", "XMN22", "XMN21"),
    "inv1": ("XMP17", "XMN17"),
    "keeper": ("XMP18", "XMN18"),
}


SECOND_CUT_STAGES = {
    **{stage: devices for stage, devices in FIRST_CUT_STAGES.items() if stage not in ("clock", "HC1", "HC2")},
    "clock": ("XMP1", "XMN1", "XMP23", "XMN23", "XMP2", "XMN2", "XMP24", "XMN24"),
    "input": ("XMP11", "XMN11", "XMP25", "XMN25"),
    "HC1": ("XMP8", "XMP26", "XMN8", "XMN26"),
    "HC2": ("XMP10", "XMP27", "XMN10", "XMN27"),
    "delta": ("XMP12", "XMN12", "XMP13", "XMN13", "XMP28", "XMN28"),
}


# the figures that decided the cuts: the short half C-elements of the first cut conduct hard for all of δ, the full
# C-elements of the second conduct not at all, and the long half C-elements of the third conduct a little; runs
# ngspice three times
def test_long_half_c_elements_draw_a_fraction_of_the_first_cuts_current(tmp_path, pdk_root):
    from swarm_tally.cells import sw_trlat_1

    first, first_totals = measured(CASES / "trlat_first_cut.spice", FIRST_CUT_STAGES, tmp_path, pdk_root)
    second, second_totals = measured(CASES / "trlat_second_cut.spice", SECOND_CUT_STAGES, tmp_path, pdk_root)
    third, third_totals = measured(ROOT / "cells" / "sw_trlat_1.spice", sw_trlat_1.STAGES, tmp_path, pdk_root)
    for name, found, totals in (("first", first, first_totals), ("second", second, second_totals),
                                ("third", third, third_totals)):
        print(name, {stage: [round(value, 1) for value in pair] for stage, pair in found.items()}, totals)
    for edge in (0, 1):
        assert first["HC1"][edge] + first["HC2"][edge] > 40
        assert second["HC1"][edge] + second["HC2"][edge] < 10
        assert 2 < third["HC1"][edge] + third["HC2"][edge] < 20
    for edge, saved in (("rise", 15), ("fall", 35)):
        assert third_totals[edge] < first_totals[edge] - saved
        assert second_totals[edge] < third_totals[edge] < second_totals[edge] + 10
