import shutil

import pytest

from swarm_tally import FlowError, datasheet, hardening
from swarm_tally.cells import sw_dly_1, sw_trlat_1

from conftest import CASES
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
    assert hardening.read_study(STUDY, "sw_trlat_1", CORNERS).least[corner][kind] == least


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
