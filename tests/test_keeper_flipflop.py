import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from swarm_tally import FlowError, keeper, spice, strike
from swarm_tally.cells import sw_cnttff_1
from swarm_tally.keeper import Case, Keeper, Move

from conftest import ROOT

SCHEMATIC = ROOT / "cells" / "sw_cnttff_1.spice"
VDD_SLOW = spice.corner("slow").vdd
KEEPER_DEVICES = {"master": ["XMP18M", "XMN18M"], "slave": ["XMP18S", "XMN18S"]}
MASTER = Keeper("M_X1", "M_X5", "M_NQ", "M_Q", "master")
SLAVE = Keeper("S_X1", "S_X5", "S_NQ", "Q", "slave")


def row_limit():
    rows = tomllib.loads(spice.LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "sw_cnttff_1_keeper_hold")


def without(names, folder):
    """A copy of the schematic without the device lines of names."""
    kept = [line for line in SCHEMATIC.read_text().splitlines() if not line.split() or line.split()[0] not in names]
    assert len(kept) == len(SCHEMATIC.read_text().splitlines()) - len(names)
    path = folder / SCHEMATIC.name
    path.write_text("\n".join(kept) + "\n")
    return path


def by_case(moves):
    return {(move.case.keeper.stage, move.case.hold.name, move.case.stored): move for move in moves}


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keeper_flipflop")
    moves, seconds = keeper.measure("sw_cnttff_1", SCHEMATIC, "slow", folder=folder)
    return moves, folder


# the cell as drawn

def test_every_stage_holds_its_output_at_both_clock_levels(schematic_run):
    moves, _ = schematic_run
    assert list(by_case(moves)) == [(stage, hold, stored) for stage in ("master", "slave")
                                    for hold in ("clk_low", "clk_high") for stored in (0, 1)]
    assert keeper.largest(moves).output_pct < 0.1 * row_limit()
    assert all(move.half_ns is None for move in moves)


def test_each_stage_judges_its_own_output(schematic_run):
    moves, folder = schematic_run
    for (stage, hold, stored), move in by_case(moves).items():
        assert move.case.keeper == (MASTER if stage == "master" else SLAVE)
        # the master carries Q_N while it is open at CLK low and Q while it holds at CLK high
        carries = 1 - stored if (stage, hold) == ("master", "clk_low") else stored
        output = "m_q" if stage == "master" else "q"
        _, (wave, _) = strike.read_wave(folder / f"{stage}_{hold}" / f"keeper_{stored}",
                                            [f"v({'xdut.' if stage == 'master' else ''}{output})",
                                             f"v(xdut.{move.case.keeper.node.lower()})"])
        assert wave[-1] == pytest.approx(VDD_SLOW * carries, abs=0.1 * VDD_SLOW), (stage, hold, stored)


def test_printed_row_names_the_case_that_set_it(schematic_run):
    moves, _ = schematic_run
    lines = keeper.lines(moves)
    worst = keeper.largest(moves)
    assert (f"largest move of {worst.case.keeper.output} with {worst.case.stored} stored "
            f"({worst.case.keeper.stage}, {worst.case.hold.name})") in lines
    assert spice.figures("\n".join(lines))["q_move_pct"] == pytest.approx(worst.output_pct, abs=0.001)
    assert any(line.startswith("master, clk_low with 0 stored: M_Q moved ") for line in lines)


# keeper deletions (design review finding 34)

@pytest.mark.parametrize("stage", [
    "master",
    pytest.param("slave", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: without XMP18S and XMN18S the schematic at slow lets S_NQ move only 44.2 % of VDD in the 1 us "
        "window, so Q moves 3.8 % and the row passes; QC's inverter loads S_NQ beside inv1 and the keeper"))),
])
def test_stage_without_its_keeper_fails_the_row_at_both_clock_levels(tmp_path, stage):
    moves, _ = keeper.measure("sw_cnttff_1", without(KEEPER_DEVICES[stage], tmp_path), "slow", folder=tmp_path / "run")
    worst = keeper.largest(moves)
    assert worst.output_pct > row_limit() and worst.case.keeper.stage == stage
    found = by_case(moves)
    for hold in ("clk_low", "clk_high"):
        assert max(found[(stage, hold, stored)].output_pct for stored in (0, 1)) > row_limit(), hold
    other = "slave" if stage == "master" else "master"
    assert all(move.output_pct < row_limit() for key, move in found.items() if key[0] == other)


# bad input

def renamed(folder, pattern, name):
    path = folder / SCHEMATIC.name
    path.write_text(re.sub(pattern, name, SCHEMATIC.read_text()))
    return path


def command(tmp_path, capsys, netlist):
    code = keeper.main(["sw_cnttff_1", "--netlist", str(netlist), "--corner", "slow", "--folder",
                        str(tmp_path / "run")])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("pattern, name, message", [
    (r"\bM_NQ\b", "M_NOUT", "has no net m_nq, which the keeper holds"),
    (r"\bM_X5\b", "M_XE", "has no net m_x5, an input of CE1"),
    (r"\bS_X5\b", "S_XE", "storage net S_X5 of sw_cnttff_1 is not in the netlist"),
    (r"\bM_Q\b", "M_OUT", "has no net m_q, which the keeper takes"),
    (r"sw_cnttff_1 CLK RESET_B Q Q_N VDD VSS", "sw_cnttff_1 CLK RESET_B Q VDD VSS", "has no Q_N pin"),
])
def test_netlist_without_a_bench_net_fails_naming_it(tmp_path, capsys, pattern, name, message):
    code, out, err = command(tmp_path, capsys, renamed(tmp_path, pattern, name))
    assert code == 1 and err.startswith("keeper: ") and message in err
    assert out == ""


def module(**changes):
    found = {name: getattr(sw_cnttff_1, name) for name in ("PORTS", "STORAGE", "HOLDS", "KEEPERS", "DATA_NETS",
                                                             "MASTER", "SLAVE")}
    found.update(changes)
    return SimpleNamespace(**found)


@pytest.mark.parametrize("changes, message", [
    (dict(KEEPERS={"master": ("M_X1", "M_X5", "M_NQ"), "slave": ("S_X1", "S_X5", "S_NQ", "Q")}), "KEEPERS must give"),
    (dict(STORAGE={hold: {net: level for net, level in nets.items() if net != "S_NQ"}
                   for hold, nets in sw_cnttff_1.STORAGE.items()}), "gives no stored level of S_NQ in clk_low"),
])
def test_garbled_module_fails(changes, message):
    with pytest.raises(FlowError, match=message):
        keeper.prepare("sw_cnttff_1", SCHEMATIC, module(**changes))


def replay(monkeypatch, source, change):
    """Stand in for ngspice with the schematic run's log and waves of the same stage and hold, changed by
    change(folder)."""
    def checked(deck, folder, run=None, pdk_root=None, allowed=None):
        folder = Path(folder)
        for path in (source / folder.name).iterdir():
            if path.name == "run.log" or path.name.startswith("keeper_"):
                shutil.copy(path, folder / path.name)
        change(folder)
        return spice.Session((folder / "run.log").read_text(), [], 0.0)

    monkeypatch.setattr(spice, "checked", checked)


@pytest.mark.parametrize("change, message", [
    (lambda folder: folder.name == "slave_clk_high" and (folder / "keeper_1").unlink(), "no waves written"),
    (lambda folder: folder.name == "master_clk_low" and (folder / "run.log").write_text(""),
     "the hold of master, clk_low with 0 stored left no transient"),
])
def test_missing_waves_of_one_stage_fail_without_a_figure(schematic_run, tmp_path, monkeypatch, capsys, change,
                                                          message):
    replay(monkeypatch, schematic_run[1], change)
    code, out, err = command(tmp_path, capsys, SCHEMATIC)
    assert code == 1 and err.startswith("keeper: ") and message in err
    assert out == ""


def test_replayed_run_gives_the_run_figures(schematic_run, tmp_path, monkeypatch, capsys):
    replay(monkeypatch, schematic_run[1], lambda folder: None)
    code, out, _ = command(tmp_path, capsys, SCHEMATIC)
    assert code == 0
    assert f"q_move_pct = {keeper.largest(schematic_run[0]).output_pct:.3f}" in out.splitlines()


# the largest move over stages and clock levels

@pytest.mark.parametrize("first, second", [(10.01, 9.99), (9.99, 10.01)])
def test_larger_move_is_picked_over_stages_in_both_orders(first, second):
    subject, keepers = keeper.prepare("sw_cnttff_1", SCHEMATIC)
    cases = keeper.cases_for(subject, keepers)
    master = next(case for case in cases if case.keeper.stage == "master" and case.hold.name == "clk_high")
    slave = next(case for case in cases if case.keeper.stage == "slave" and case.hold.name == "clk_low")
    moves = [Move(case, 1.0, 1.0, None) for case in cases if case not in (master, slave)]
    moves[2:2] = [Move(master, first, 5.0, None)]
    moves[5:5] = [Move(slave, second, 5.0, None)]
    printed = keeper.lines(moves)
    if first > second:
        assert f"largest move of M_Q with {master.stored} stored (master, clk_high)" in printed
    else:
        assert f"largest move of Q with {slave.stored} stored (slave, clk_low)" in printed
    assert spice.figures("\n".join(printed))["q_move_pct"] == 10.01 > row_limit()


def test_equal_moves_pick_the_first_stage():
    hold = strike.Hold("clk_low", (("CLK", 0), ("RESET_B", 1)))
    moves = [Move(Case(hold, 0, SLAVE), 3.0, 1.0, None), Move(Case(hold, 0, MASTER), 3.0, 1.0, None)]
    assert keeper.largest(moves).case.keeper == SLAVE
    assert keeper.largest(moves[::-1]).case.keeper == MASTER
