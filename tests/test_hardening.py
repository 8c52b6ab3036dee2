import re
import shutil
from types import SimpleNamespace

import pytest

from swarm_tally import FlowError, datasheet, hardening, spice, strike
from swarm_tally.cells import sw_cnttff_1, sw_dly_1, sw_trlat_1

from conftest import CASES, ROOT
from test_flipflop import flipflop_timing
from test_views import hand_timing

CORNERS = ["typ", "slow", "fast"]
STUDY = CASES / "hardening_study.rst"
FIGURES = CASES / "hardening_figures.csv"
VALUES = CASES / "hardening_values.csv"


def changed(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


# strike study

def test_study_names_its_run():
    study = hardening.read_study(STUDY, "sw_trlat_1", CORNERS)
    assert study.command == "python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast"
    assert study.run == "commit 0a1b2c3"
    assert study.top == 1000


@pytest.mark.parametrize("corner, kind, least", [
    ("typ", "output", 60), ("slow", "output", 48),
    ("slow", "internal", 210), ("typ", "internal", 250),
    ("fast", "internal", None),
], ids=["output least first", "output least last", "internal least first", "internal least last", "internal calm"])
def test_study_least_charge_of_each_class(corner, kind, least):
    assert hardening.read_study(STUDY, "sw_trlat_1", CORNERS).charge(corner, kind) == least


def test_study_missing_file(tmp_path):
    with pytest.raises(FlowError, match="none.rst: missing"):
        hardening.read_study(tmp_path / "none.rst", "sw_trlat_1", CORNERS)


def test_study_garbled_charge(tmp_path):
    path = changed(tmp_path, STUDY, "300 fC             400 fC", "300 fC             4OO fC")
    with pytest.raises(FlowError, match=r"hardening_study.rst:\d+: net_17_425_2_18 .* no critical charge but '4OO fC'"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_unparsed_table_line(tmp_path):
    path = changed(tmp_path, STUDY, "x2   internal 0      210 fC", "x2   internal 0     210 fC ")
    with pytest.raises(FlowError, match=r"hardening_study.rst:\d+: unparsed table line 'x2   internal 0     210"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_missing_corner(tmp_path):
    path = changed(tmp_path, STUDY, "Corner slow\n-----------", "Corner ss\n---------")
    with pytest.raises(FlowError, match="hardening_study.rst: no section Corner slow"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_class_without_rows_needs_every_node_struck(tmp_path):
    path = changed(tmp_path, STUDY, "--node all", "--node nq")
    with pytest.raises(FlowError, match="corner fast has no internal node in its table"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_without_its_commit(tmp_path):
    path = changed(tmp_path, STUDY, "at commit 0a1b2c3", "at the last commit")
    with pytest.raises(FlowError, match="first paragraph names no command and commit"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


# signoff figures

def test_figures_name_their_run():
    figures = hardening.read_figures(FIGURES, "sw_trlat_1", CORNERS)
    assert figures.run == "commit 0a1b2c3 with uncommitted changes"
    assert figures.widths == {"typ": 1125.0, "slow": 1964.0, "fast": 718.0}


@pytest.mark.parametrize("corner, low", [("typ", 1069.0750538527147), ("slow", 1830.25)],
                         ids=["low first", "low last"])
def test_figures_mismatch_low(corner, low):
    assert hardening.read_figures(FIGURES, "sw_trlat_1", CORNERS).mismatch[corner] == (low, 50)


def test_figures_of_another_cell_stay_apart():
    figures = hardening.read_figures(FIGURES, "sw_trlat_2", ["typ"])
    assert figures.widths == {"typ": 600.0}
    assert figures.mismatch == {"typ": (510.0, 20)}


def test_figures_missing_file(tmp_path):
    with pytest.raises(FlowError, match="hardening.csv: missing; make hardening-figures"):
        hardening.read_figures(tmp_path / "hardening.csv", "sw_trlat_1", CORNERS)


def test_figures_garbled_value(tmp_path):
    path = changed(tmp_path, FIGURES, "1964.0", "1964.O")
    with pytest.raises(FlowError, match=r"hardening_figures.csv:6: sw_trlat_1_setwidth has no number but '1964.O'"):
        hardening.read_figures(path, "sw_trlat_1", CORNERS)


def test_figures_unparsed_line(tmp_path):
    path = changed(tmp_path, FIGURES, "fast,718.0,ps,layout", "fast,718.0,ps")
    with pytest.raises(FlowError, match="hardening_figures.csv:7: unparsed line"):
        hardening.read_figures(path, "sw_trlat_1", CORNERS)


def test_figures_missing_corner(tmp_path):
    path = changed(tmp_path, FIGURES, "sw_trlat_1_setwidth,fast,718.0,ps,layout\n", "")
    with pytest.raises(FlowError, match="no sw_trlat_1_setwidth row at fast"):
        hardening.read_figures(path, "sw_trlat_1", CORNERS)


def test_figures_missing_row():
    with pytest.raises(FlowError, match="hardening_figures.csv: no row sw_trlat_3_setwidth"):
        hardening.read_figures(FIGURES, "sw_trlat_3", CORNERS)


def test_figures_mismatch_needs_both_lines(tmp_path):
    path = changed(tmp_path, FIGURES, 'sw_trlat_1_setwidth_mc,"slow, 3sigma of 50 samples",2104.5,ps,layout\n', "")
    with pytest.raises(FlowError, match="sw_trlat_1_setwidth_mc at slow needs two lines"):
        hardening.read_figures(path, "sw_trlat_1", CORNERS)


def test_figures_need_their_first_line(tmp_path):
    path = tmp_path / "hardening.csv"
    path.write_text("\n".join(FIGURES.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(FlowError, match="first line must name its generator and the commit"):
        hardening.read_figures(path, "sw_trlat_1", CORNERS)


# copy from signoff

def test_copy_takes_the_cell_rows_only(tmp_path):
    out = tmp_path / "hardening.csv"
    rows = hardening.copy(VALUES, out, ["sw_trlat_1"], "commit 0a1b2c3")
    assert [row.name for row in rows] == ["sw_trlat_1_strike", "sw_trlat_1_strike_internal", "sw_trlat_1_strike_cases",
                                          "sw_trlat_1_setwidth", "sw_trlat_1_setwidth", "sw_trlat_1_setwidth_mc",
                                          "sw_trlat_1_setwidth_mc"]
    assert out.read_text().splitlines()[0] == f"# written by python -m swarm_tally.hardening from {VALUES} at commit 0a1b2c3"
    figures = hardening.read_figures(out, "sw_trlat_1", ["typ", "fast"])
    assert figures.widths == {"typ": 1125.0, "fast": 718.0}


def test_copy_refuses_a_cell_without_rows(tmp_path):
    with pytest.raises(FlowError, match="hardening_values.csv: no row sw_celem2_1_strike"):
        hardening.copy(VALUES, tmp_path / "hardening.csv", ["sw_celem2_1"], "commit 0a1b2c3")


def test_main_names_the_commit(tmp_path):
    out = tmp_path / "hardening.csv"
    assert hardening.main(["sw_trlat_1", "--values", str(VALUES), "--out", str(out)]) == 0
    assert hardening.FIRST_LINE.fullmatch(out.read_text().splitlines()[0])


# datasheet

def committed(folder):
    (folder / "strike").mkdir(parents=True)
    shutil.copy(STUDY, folder / "strike" / "sw_trlat_1.rst")
    shutil.copy(FIGURES, folder / "hardening.csv")
    return folder


def test_datasheet_hardening_table(tmp_path):
    lines = datasheet.hardened("sw_trlat_1", CORNERS, committed(tmp_path / "doc"))
    assert "written by `python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast` on the netlist " \
           "extracted at commit 0a1b2c3" in lines[2]
    assert "at commit 0a1b2c3 with uncommitted changes" in lines[2]
    assert lines[4:] == [
        "| Figure | typ | slow | fast |", "|---|---|---|---|",
        "| least critical charge, output nodes | 60 fC | 48 fC | 80 fC |",
        "| least critical charge, internal nodes | 250 fC | 210 fC | none up to 1000 fC |",
        "| SET filter width | 1125 ps | 1964 ps | 718 ps |",
        "| SET filter width, 3σ low of 50 mismatch samples | 1069 ps | 1830 ps |  |", ""]


def timings():
    return {corner: hand_timing("sw_trlat_1", corner, 0.5) for corner in CORNERS}


def test_storage_cell_without_study_fails_the_datasheet(tmp_path):
    doc = committed(tmp_path / "doc")
    (doc / "strike" / "sw_trlat_1.rst").unlink()
    with pytest.raises(FlowError, match="sw_trlat_1.rst: missing"):
        datasheet.write("sw_trlat_1", sw_trlat_1.SUMMARY, sw_dly_1.PORTS, sw_dly_1.LOGIC, 7.0, 9, timings(),
                        tmp_path / "out", storage=sw_trlat_1.STORAGE, doc=doc)


def test_storage_cell_without_figures_fails_the_datasheet(tmp_path):
    doc = committed(tmp_path / "doc")
    (doc / "hardening.csv").write_text(FIGURES.read_text().replace("sw_trlat_1_setwidth", "sw_trlat_9_setwidth"))
    with pytest.raises(FlowError, match="no row sw_trlat_1_setwidth"):
        datasheet.write("sw_trlat_1", sw_trlat_1.SUMMARY, sw_dly_1.PORTS, sw_dly_1.LOGIC, 7.0, 9, timings(),
                        tmp_path / "out", storage=sw_trlat_1.STORAGE, doc=doc)


def test_other_cells_have_no_hardening_section(tmp_path):
    datasheet.write("sw_dly_1", sw_dly_1.SUMMARY, sw_dly_1.PORTS, sw_dly_1.LOGIC, 7.0, 9,
                    {"typ": hand_timing("sw_dly_1", "typ", 0.5)}, tmp_path, doc=tmp_path / "nothing")
    assert "## Hardening" not in (tmp_path / "sw_dly_1.md").read_text()


@pytest.mark.parametrize("value, shown", [(1995.0, "1995 ps"), (2000.0, "at least 2000 ps")])
def test_width_at_the_bench_end_is_a_bound(tmp_path, value, shown):
    doc = committed(tmp_path / "doc")
    text = (doc / "hardening.csv").read_text().replace("sw_trlat_1_setwidth,slow,1964.0", f"sw_trlat_1_setwidth,slow,{value}")
    (doc / "hardening.csv").write_text(text)
    lines = datasheet.hardened("sw_trlat_1", CORNERS, doc)
    assert f"| SET filter width | 1125 ps | {shown} | 718 ps |" in lines


# toggle bit

TOGGLE = CASES / "hardening_toggle.csv"
TOGGLE_VALUES = CASES / "hardening_toggle_values.csv"
HOLDS = ("clk_low", "clk_high")
NODES = {"Q": "output", "Q_N": "output", "M_X2": "internal", "S_X3": "internal", "M_X4": "internal"}
TAUS = [(50, 10), (250, 50)]
# least charge of each hold and node at each corner, with 0 stored and the first τ pair
LEAST = {
    "typ": {("clk_low", "Q"): 70, ("clk_low", "Q_N"): 62, ("clk_high", "Q"): 55, ("clk_high", "Q_N"): 80,
            ("clk_low", "M_X2"): 300, ("clk_low", "S_X3"): 420, ("clk_high", "M_X2"): None, ("clk_high", "S_X3"): 280},
    "slow": {("clk_low", "Q"): 41, ("clk_low", "Q_N"): 52, ("clk_high", "Q"): 60, ("clk_high", "Q_N"): 45,
             ("clk_low", "M_X2"): None, ("clk_low", "S_X3"): None, ("clk_high", "M_X2"): None, ("clk_high", "S_X3"): None},
    "fast": {("clk_low", "Q"): 90, ("clk_low", "Q_N"): 95, ("clk_high", "Q"): 99, ("clk_high", "Q_N"): 92,
             ("clk_low", "M_X2"): 500, ("clk_low", "S_X3"): 650, ("clk_high", "M_X2"): 700, ("clk_high", "S_X3"): 610},
}
STUDY_COMMAND = "python -m swarm_tally.strike sw_cnttff_1 --node all --corner typ,slow,fast --report doc/strike/sw_cnttff_1.rst"


def toggle_study(folder, least=None, command=STUDY_COMMAND):
    """doc/strike/sw_cnttff_1.rst as strike.report() writes it, every node struck at both clock levels."""
    runner = SimpleNamespace(subject=SimpleNamespace(holds=[SimpleNamespace(name=hold) for hold in HOLDS], devices=[]),
                             nodes=list(NODES), classes=NODES, runs=80)
    corners = []
    for corner, table in (least or LEAST).items():
        criticals = {}
        for hold in HOLDS:
            for node in NODES:
                base = table.get((hold, node))
                for stored in (0, 1):
                    for index, tau in enumerate(TAUS):
                        charge = None if base is None else base + 5 * stored + 20 * index
                        criticals[strike.Case(hold, stored, node, tau)] = strike.Critical(charge)
        corners.append((corner, criticals, runner, 9.0))
    path = folder / "strike" / "sw_cnttff_1.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(strike.report("sw_cnttff_1", command, corners, "commit 0a1b2c3") + "\n")
    return path


def test_toggle_study_names_its_run(tmp_path):
    study = hardening.read_study(toggle_study(tmp_path), "sw_cnttff_1", CORNERS, HOLDS)
    assert (study.command, study.run, study.top) == (STUDY_COMMAND, "commit 0a1b2c3", 1000)


@pytest.mark.parametrize("corner, hold, kind, least", [
    ("typ", "clk_low", "output", 62), ("typ", "clk_high", "output", 55),
    ("typ", "clk_low", "internal", 300), ("typ", "clk_high", "internal", 280),
    ("slow", "clk_low", "output", 41), ("slow", "clk_high", "output", 45),
    ("slow", "clk_low", "internal", None), ("fast", "clk_high", "internal", 610),
], ids=["output least last", "output least first", "internal least first", "internal least last and none first",
        "least in clk_low", "least in clk_high", "internal calm", "internal at fast"])
def test_toggle_study_least_charge_at_each_clock_level(tmp_path, corner, hold, kind, least):
    study = hardening.read_study(toggle_study(tmp_path), "sw_cnttff_1", CORNERS, HOLDS)
    assert study.charge(corner, kind, hold) == least


def test_toggle_study_row_without_its_hold(tmp_path):
    path = toggle_study(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("Q_N, clk_high ", "Q_N, clk_hi   ", 1))
    with pytest.raises(FlowError, match=r"sw_cnttff_1.rst:\d+: node 'Q_N, clk_hi' names none of the holds clk_low, clk_high"):
        hardening.read_study(path, "sw_cnttff_1", CORNERS, HOLDS)


def test_toggle_study_missing_corner(tmp_path):
    least = {corner: table for corner, table in LEAST.items() if corner != "fast"}
    with pytest.raises(FlowError, match="no section Corner fast"):
        hardening.read_study(toggle_study(tmp_path, least), "sw_cnttff_1", CORNERS, HOLDS)


def test_toggle_study_summary_must_agree_with_its_table(tmp_path):
    path = toggle_study(tmp_path)
    path.write_text(path.read_text().replace("The least critical charge is 55 fC", "The least critical charge is 56 fC"))
    with pytest.raises(FlowError, match="least critical charge is 56 fC on an output node, but the table's least "
                                        "output charge is 55"):
        hardening.read_study(path, "sw_cnttff_1", CORNERS, HOLDS)


def test_toggle_study_summary_must_be_the_least_of_every_class(tmp_path):
    least = {corner: dict(table) for corner, table in LEAST.items()}
    least["typ"][("clk_high", "S_X3")] = 40
    path = toggle_study(tmp_path, least)
    path.write_text(path.read_text().replace("The least critical charge is 40 fC, on S_X3 (internal node)",
                                             "The least critical charge is 55 fC, on Q (output node)"))
    with pytest.raises(FlowError, match="least critical charge is 55 fC on an output node, but the table's least "
                                        "output charge is 55.0 and its least charge 40.0"):
        hardening.read_study(path, "sw_cnttff_1", CORNERS, HOLDS)


# summary line of a corner

def test_study_summary_must_agree_with_its_table(tmp_path):
    path = changed(tmp_path, STUDY, "The least critical charge is 48 fC", "The least critical charge is 47 fC")
    with pytest.raises(FlowError, match=r"hardening_study.rst:\d+: the least critical charge is 47 fC on an output node, "
                                        "but the table's least output charge is 48"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_garbled_summary(tmp_path):
    path = changed(tmp_path, STUDY, "The least critical charge is 48 fC", "The least critical charge is 4S fC")
    with pytest.raises(FlowError, match=r"hardening_study.rst:\d+: unparsed line 'The least critical charge is 4S fC"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_without_summary(tmp_path):
    path = changed(tmp_path, STUDY, "The least critical charge is 80 fC, on nq (output node) with 0 stored and τ 50/10 ps.\n", "")
    with pytest.raises(FlowError, match="corner fast needs one line with its least critical charge, not 0"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_study_quiet_corner_with_a_charge(tmp_path):
    path = changed(tmp_path, STUDY, "The least critical charge is 80 fC, on nq (output node) with 0 stored and τ 50/10 ps.",
                   "No node upsets up to 1000 fC.")
    with pytest.raises(FlowError, match="no node upsets, but the table of corner fast has a critical charge"):
        hardening.read_study(path, "sw_trlat_1", CORNERS)


def test_committed_latch_study_reads():
    study = hardening.read_study(ROOT / "doc" / "strike" / "sw_trlat_1.rst", "sw_trlat_1", CORNERS)
    assert [study.charge(corner, "output") for corner in CORNERS] == [50, 36, 70]


# toggle bit's signoff rows

def test_toggle_rows_read():
    measured = hardening.read_measured(TOGGLE, "sw_cnttff_1")
    assert measured.run == "commit 0a1b2c3"
    assert measured.values["sw_cnttff_1_keeper_hold"] == {"slow": 3.142}
    assert measured.values["sw_cnttff_1_strike_cases_clk_low"] == {"typ": 320.0, "slow": 336.0}
    assert measured.later == {"reset_filter": "not measured yet", "reset_spacing": "not measured yet"}
    assert "sw_cntshf_1_clock_pulse" not in measured.values


def reset_rows(filter_values, spacing_values=()):
    return "".join(f"sw_cnttff_1_reset_filter,{corner},{value},ps,layout\n" for corner, value in filter_values) + \
        "".join(f"sw_cnttff_1_reset_spacing,{corner},{value},um,layout\n" for corner, value in spacing_values)


@pytest.mark.parametrize("filters, spacings, states", [
    ([("typ", 500.0), ("slow", 640.0), ("fast", 520.0)], [("typ", 2.0)], ("met", "met")),
    ([("typ", 499.9), ("slow", 640.0), ("fast", 520.0)], [("typ", 1.99)], ("not met", "not met")),
    ([("typ", 640.0), ("slow", 640.0), ("fast", 499.9)], [], ("not met", "not measured yet")),
    ([("typ", 0.0), ("slow", 0.0), ("fast", 0.0)], [], ("not met", "not measured yet")),
    ([("typ", 640.0), ("slow", 640.0)], [("typ", 2.5)], ("not met", "met")),
], ids=["at the limits", "just short first", "just short last", "zero", "a corner missing"])
def test_toggle_reset_rows_against_their_limits(tmp_path, filters, spacings, states):
    path = tmp_path / "hardening.csv"
    path.write_text(TOGGLE.read_text() + reset_rows(filters, spacings))
    later = hardening.read_measured(path, "sw_cnttff_1").later
    assert (later["reset_filter"], later["reset_spacing"]) == states


@pytest.mark.parametrize("old, new, message", [
    ("keeper_hold,slow,3.142,", "keeper_hold,slow,3.1.42,", r":15: sw_cnttff_1_keeper_hold has no number but '3.1.42'"),
    ("keeper_hold,slow,3.142,", "keeper_hold,slow,,", r":15: sw_cnttff_1_keeper_hold has no number but ''"),
    ("clock_pulse,slow,1850.0,ps", "clock_pulse,slow,1850.0,ns", r":16: sw_cnttff_1_clock_pulse is in 'ns', not in 'ps'"),
    ("keeper_hold,slow,", "keeper_hold,typ,", r":15: sw_cnttff_1_keeper_hold at 'typ', which is none of its corners \(slow\)"),
    ("sw_cnttff_1_keeper_hold,slow,3.142,% of VDD,layout\n", "", "no sw_cnttff_1_keeper_hold row at slow"),
    ("sw_cnttff_1_strike_cases_clk_high,slow,304.0,strikes,layout\n", "",
     "no sw_cnttff_1_strike_cases_clk_high row at slow"),
    ("strike_internal,typ,0.0,", "strike_internal,typ,0.5,", r":7: sw_cnttff_1_strike_internal is 0.5, not a count"),
    ("strike_internal,typ,0.0,", "strike_internal,typ,-1.0,", r":7: sw_cnttff_1_strike_internal is -1.0, not a count"),
    ("clk_low,slow,336.0", "clk_low,slow,335.0", "strike_cases at slow is 640, not the sum of its holds, clk_low 335 and clk_high 304"),
    ("clk_high,typ,320.0", "clk_high,typ,321.0", "strike_cases at typ is 640, not the sum of its holds, clk_low 320 and clk_high 321"),
    ("sw_cnttff_1_strike,typ,0.0", "sw_cnttff_1_strike,typ,641.0", "sw_cnttff_1_strike at typ counts more upsets than the 640 strikes"),
    ("sw_cnttff_1_clock_pulse,slow,1850.0,ps,layout\n",
     "sw_cnttff_1_clock_pulse,slow,1850.0,ps,layout\nsw_cnttff_1_clock_pulse,slow,1900.0,ps,layout\n",
     r":17: a second sw_cnttff_1_clock_pulse row at slow"),
    ("sw_cnttff_1_keeper_hold,", "sw_cnttff_1_strike_upsets,typ,0.0,strikes,layout\nsw_cnttff_1_keeper_hold,",
     r":15: sw_cnttff_1_strike_upsets is no row of sw_cnttff_1"),
], ids=["garbled", "empty", "unit", "corner", "needed row missing", "hold missing", "half a strike", "negative count",
        "holds short", "holds over", "upsets over strikes", "second row", "unknown row"])
def test_toggle_rows_refused(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        hardening.read_measured(changed(tmp_path, TOGGLE, old, new), "sw_cnttff_1")


def test_toggle_cases_of_zero_refused(tmp_path):
    text = TOGGLE.read_text()
    for name in ("cases", "cases_clk_low", "cases_clk_high"):
        text = re.sub(rf"(sw_cnttff_1_strike_{name},slow,)\d+\.0", r"\g<1>0.0", text)
    path = tmp_path / "hardening.csv"
    path.write_text(text)
    with pytest.raises(FlowError, match="strike_cases at slow is 0, so the screen struck nothing"):
        hardening.read_measured(path, "sw_cnttff_1")


def test_toggle_garbled_reset_row_fails(tmp_path):
    path = tmp_path / "hardening.csv"
    path.write_text(TOGGLE.read_text() + "sw_cnttff_1_reset_filter,typ,n/a,ps,layout\n")
    with pytest.raises(FlowError, match=r":19: sw_cnttff_1_reset_filter has no number but 'n/a'"):
        hardening.read_measured(path, "sw_cnttff_1")


def test_toggle_rows_missing_file(tmp_path):
    with pytest.raises(FlowError, match="hardening.csv: missing; make hardening-figures"):
        hardening.read_measured(tmp_path / "hardening.csv", "sw_cnttff_1")


def test_toggle_rows_need_their_first_line(tmp_path):
    path = tmp_path / "hardening.csv"
    path.write_text("\n".join(TOGGLE.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(FlowError, match="first line must name its generator"):
        hardening.read_measured(path, "sw_cnttff_1")


def test_toggle_rows_need_their_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    text = spice.LIMITS.read_text()
    limits.write_text(text.replace('name = "sw_cnttff_1_clock_pulse"', 'name = "sw_cnttff_1_clock_half"'))
    with pytest.raises(FlowError, match="limits.toml: no \\[\\[spec\\]\\] row sw_cnttff_1_clock_pulse"):
        hardening.read_measured(TOGGLE, "sw_cnttff_1", limits)


def test_toggle_rows_without_limits_file(tmp_path):
    with pytest.raises(FlowError, match="none.toml: limits file not found"):
        hardening.read_measured(TOGGLE, "sw_cnttff_1", tmp_path / "none.toml")


def test_toggle_upsets_up_to_every_strike(tmp_path):
    path = changed(tmp_path, TOGGLE, "sw_cnttff_1_strike,typ,0.0", "sw_cnttff_1_strike,typ,640.0")
    assert hardening.read_measured(path, "sw_cnttff_1").values["sw_cnttff_1_strike"] == {"typ": 640.0, "slow": 0.0}

def test_toggle_screen_rows_need_one_set_of_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    text = spice.LIMITS.read_text()
    old = 'figure = "strike_sw_cnttff_1.cases_25fc_clk_high"'
    assert old in text
    head, tail = text.split(old)
    limits.write_text(head + old + tail.replace('corners = ["typ", "slow"]', 'corners = ["typ", "slow", "fast"]', 1))
    with pytest.raises(FlowError, match="sw_cnttff_1_strike_cases_clk_high must have the same corners"):
        hardening.read_measured(TOGGLE, "sw_cnttff_1", limits)


def test_flipflop_without_kind_fails(monkeypatch):
    monkeypatch.setattr(hardening, "KINDS", {})
    with pytest.raises(FlowError, match="sw_cnttff_1: KINDS in swarm_tally/hardening.py gives no hardening rows"):
        hardening.kind("sw_cnttff_1")


# toggle bit's copy from signoff

def test_copy_takes_the_toggle_rows_only(tmp_path):
    out = tmp_path / "hardening.csv"
    rows = hardening.copy(TOGGLE_VALUES, out, ["sw_cnttff_1"], "commit 0a1b2c3")
    names = [row.name for row in rows]
    assert names[:2] == ["sw_cnttff_1_strike", "sw_cnttff_1_strike"]
    assert names[-2:] == ["sw_cnttff_1_keeper_hold", "sw_cnttff_1_clock_pulse"]
    assert len(names) == 12 and all(name.startswith("sw_cnttff_1_") for name in names)
    assert hardening.read_measured(out, "sw_cnttff_1").later["reset_filter"] == "not measured yet"


def test_copy_keeps_reset_rows_that_are_there(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(TOGGLE_VALUES.read_text() + reset_rows([("typ", 620.0), ("slow", 700.0), ("fast", 580.0)]))
    out = tmp_path / "hardening.csv"
    hardening.copy(values, out, ["sw_cnttff_1"], "commit 0a1b2c3")
    measured = hardening.read_measured(out, "sw_cnttff_1")
    assert measured.values["sw_cnttff_1_reset_filter"] == {"typ": 620.0, "slow": 700.0, "fast": 580.0}
    assert measured.later == {"reset_filter": "met", "reset_spacing": "not measured yet"}


@pytest.mark.parametrize("row", ["sw_cnttff_1_clock_pulse", "sw_cnttff_1_strike_cases_clk_high", "sw_cnttff_1_keeper_hold"])
def test_copy_refuses_a_toggle_without_a_needed_row(tmp_path, row):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in TOGGLE_VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith(f"{row},")))
    with pytest.raises(FlowError, match=f"no row {row}, so signoff run has not finished for sw_cnttff_1"):
        hardening.copy(values, tmp_path / "hardening.csv", ["sw_cnttff_1"], "commit 0a1b2c3")


def test_copy_refuses_a_latch_without_its_strike_count(tmp_path):
    path = changed(tmp_path, VALUES, "sw_trlat_1_strike_cases,typ,168.0,strikes,layout\n", "")
    with pytest.raises(FlowError, match="no row sw_trlat_1_strike_cases, so signoff run has not finished"):
        hardening.copy(path, tmp_path / "hardening.csv", ["sw_trlat_1"], "commit 0a1b2c3")


def committed_values(folder):
    """signoff's values table at the place and with the latch rows that the committed doc/hardening.csv names, and
    the toggle bit's rows of tests/cases and another cell's row around them."""
    lines = [line for line in (ROOT / "doc" / "hardening.csv").read_text().splitlines(keepends=True)
             if not line.startswith("sw_cnttff_1_")]
    first = hardening.FIRST_LINE.fullmatch(lines[0].rstrip("\n"))
    toggle = TOGGLE_VALUES.read_text().splitlines(keepends=True)
    values = folder / first.group("values")
    values.parent.mkdir(parents=True, exist_ok=True)
    values.write_text("".join([toggle[0], *toggle[1:4], *lines[2:], *toggle[4:]]))
    return lines, first


@pytest.mark.parametrize("cells", [["sw_trlat_1"], ["sw_trlat_1", "sw_cnttff_1"]], ids=["latch", "latch and toggle"])
def test_latch_rows_come_out_unchanged(tmp_path, monkeypatch, cells):
    monkeypatch.chdir(tmp_path)
    lines, first = committed_values(tmp_path)
    out = tmp_path / "hardening.csv"
    hardening.copy(first.group("values"), out, cells, first.group("run"))
    written = out.read_text().splitlines(keepends=True)
    assert written[:len(lines)] == lines
    assert all(line.startswith("sw_cnttff_1_") for line in written[len(lines):])
    assert len(written) - len(lines) == (12 if len(cells) == 2 else 0)
    assert not any(line.startswith("sw_dly_1") for line in written)


def test_main_copies_every_storage_cell(tmp_path):
    lines, first = committed_values(tmp_path)
    out = tmp_path / "hardening.csv"
    assert hardening.main(["--values", str(tmp_path / first.group("values")), "--out", str(out)]) == 0
    written = out.read_text().splitlines(keepends=True)
    assert written[1:len(lines)] == lines[1:]
    assert hardening.read_measured(out, "sw_cnttff_1").values["sw_cnttff_1_clock_pulse"] == {"slow": 1850.0}


# toggle bit's datasheet

def toggle_doc(folder, extra=""):
    toggle_study(folder)
    (folder / "hardening.csv").write_text(TOGGLE.read_text() + extra)
    return folder


TOGGLE_TABLE = [
    "| Figure | typ | slow | fast |", "|---|---|---|---|",
    "| least critical charge, output nodes, CLK low | 62 fC | 41 fC | 90 fC |",
    "| least critical charge, output nodes, CLK high | 55 fC | 45 fC | 92 fC |",
    "| least critical charge, internal nodes, CLK low | 300 fC | none up to 1000 fC | 500 fC |",
    "| least critical charge, internal nodes, CLK high | 280 fC | none up to 1000 fC | 610 fC |",
]
SIGNOFF_TABLE = [
    "| Figure | typ | slow |", "|---|---|---|",
    "| strikes of 25 fC that upset, of those made at CLK low and CLK high | 0 of 320 and 320 | 0 of 336 and 304 |",
    "| strikes of 250 fC on internal nodes that upset | 0 | 0 |",
    "| largest move of Q in hold |  | 3.1 % of VDD |",
    "| least half period of CLK that toggles |  | 1850 ps |",
]


def test_toggle_datasheet_hardening(tmp_path):
    lines = datasheet.hardened("sw_cnttff_1", CORNERS, toggle_doc(tmp_path / "doc"), sw_cnttff_1.LOGIC)
    assert lines[:2] == ["## Hardening", ""]
    assert f"written by `{STUDY_COMMAND}` on the netlist extracted at commit 0a1b2c3" in lines[2]
    assert lines[4:10] == TOGGLE_TABLE
    assert "report of the signoff run at commit 0a1b2c3" in lines[11]
    assert lines[11].endswith(" The reset filter width and the least spacing of the two reset branches are not measured yet.")
    assert lines[13:] == SIGNOFF_TABLE + [""]


@pytest.mark.parametrize("extra, shown, said", [
    (reset_rows([("typ", 500.0), ("slow", 640.0), ("fast", 520.0)]),
     ["| Figure | typ | slow | fast |", "|---|---|---|---|", "| reset filter width | 500 ps | 640 ps | 520 ps |"],
     "The least spacing of the two reset branches is not measured yet."),
    (reset_rows([("typ", 499.0), ("slow", 640.0), ("fast", 520.0)], [("typ", 2.0)]),
     ["| Figure | typ | slow |", "|---|---|---|", "| least spacing of the two reset branches | 2.00 µm |  |"],
     "The reset filter width does not meet its limit (at least 500 ps at typ, slow and fast) in that run, so no "
     "value is given."),
    (reset_rows([("typ", 0.0), ("slow", 0.0), ("fast", 0.0)], [("typ", 1.99)]),
     ["| Figure | typ | slow |", "|---|---|---|"],
     "The least spacing of the two reset branches does not meet its limit (at least 2 µm at typ) in that run"),
], ids=["filter met at its limit", "filter just short", "both short"])
def test_toggle_datasheet_reset_rows(tmp_path, extra, shown, said):
    lines = datasheet.hardened("sw_cnttff_1", CORNERS, toggle_doc(tmp_path / "doc", extra), sw_cnttff_1.LOGIC)
    assert said in lines[11]
    assert lines[13:15] == shown[:2]
    assert all(line in lines for line in shown[2:])
    assert not any(line.startswith(("| reset filter", "| least spacing")) for line in lines if line not in shown)


@pytest.mark.parametrize("value, shown", [(10000.0, "at least 10000 ps"), (9990.0, "9990 ps"),
                                          (500.0, "at most 500 ps"), (510.0, "510 ps")],
                         ids=["top", "below the top", "bottom", "above the bottom"])
def test_toggle_half_period_at_the_search_ends_is_a_bound(tmp_path, value, shown):
    doc = toggle_doc(tmp_path / "doc")
    path = doc / "hardening.csv"
    path.write_text(path.read_text().replace("sw_cnttff_1_clock_pulse,slow,1850.0", f"sw_cnttff_1_clock_pulse,slow,{value}"))
    assert f"| least half period of CLK that toggles |  | {shown} |" in datasheet.hardened("sw_cnttff_1", CORNERS, doc,
                                                                                           sw_cnttff_1.LOGIC)


def test_toggle_datasheet_is_written(tmp_path):
    timings = {corner: flipflop_timing(corner) for corner in CORNERS}
    datasheet.write("sw_cnttff_1", sw_cnttff_1.SUMMARY, sw_cnttff_1.PORTS, sw_cnttff_1.LOGIC, 217.7, 120, timings,
                    tmp_path / "out", storage=sw_cnttff_1.STORAGE, doc=toggle_doc(tmp_path / "doc"))
    text = (tmp_path / "out" / "sw_cnttff_1.md").read_text()
    assert "\n".join(TOGGLE_TABLE + [""]) in text and "\n".join(SIGNOFF_TABLE + [""]) in text
    assert "Every figure on this page outside Hardening comes from" in text


def test_toggle_without_study_fails_the_datasheet(tmp_path):
    doc = toggle_doc(tmp_path / "doc")
    (doc / "strike" / "sw_cnttff_1.rst").unlink()
    with pytest.raises(FlowError, match="sw_cnttff_1.rst: missing; make strike-study"):
        datasheet.hardened("sw_cnttff_1", CORNERS, doc, sw_cnttff_1.LOGIC)


def test_toggle_without_rows_fails_the_datasheet(tmp_path):
    doc = toggle_doc(tmp_path / "doc")
    (doc / "hardening.csv").write_text(TOGGLE.read_text().replace("sw_cnttff_1_clock_pulse,slow,1850.0,ps,layout\n", ""))
    with pytest.raises(FlowError, match="no sw_cnttff_1_clock_pulse row at slow"):
        datasheet.hardened("sw_cnttff_1", CORNERS, doc, sw_cnttff_1.LOGIC)
