import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from swarm_tally import FlowError, keeper, spice
from swarm_tally.keeper import Case, Move
from swarm_tally.strike import Hold

from conftest import ROOT

SCHEMATIC = ROOT / "cells" / "sw_trlat_1.spice"
FAULTS = ROOT / "tests" / "faults"
HOLD = Hold("hold", (("D", "other"), ("GATE", 0)))
VDD_SLOW = spice.corner("slow").vdd

# kit figures for the hand estimate of C(nq), from sg13g2_moslv_parm.lib (toxo, lov at pre_layout=0, cjorbot,
# cjorsti, cjorgat) and the drain length z1 of one finger from sg13g2_moslv_mod.lib
EPSILON_OX = 3.9 * 8.854e-3
KIT = {"nmos": {"tox": 2.2404e-3, "lov": 0.029423 - 0.009, "bottom": 0.97636, "side": 0.025279, "edge": 0.03},
       "pmos": {"tox": 1.9704e-3, "lov": 0.025254 - 0.00885, "bottom": 0.86306, "side": 0.031915, "edge": 0.027474}}
Z1 = 0.34
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def row_limit():
    rows = tomllib.loads(spice.LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "sw_trlat_1_keeper_hold")


def without(netlist, names, folder):
    """A copy of netlist without the device lines of names."""
    kept = [line for line in netlist.read_text().splitlines() if not line.split() or line.split()[0] not in names]
    path = folder / netlist.name
    path.write_text("\n".join(kept) + "\n")
    return path


def patched(folder, fault):
    """A copy of the schematic with a fault patch applied as signoff applies one, from the project's root."""
    (folder / "cells").mkdir(parents=True)
    shutil.copy(SCHEMATIC, folder / "cells")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(folder),
                    "-i", str(FAULTS / f"sw_trlat_1_keeper_{fault}_cut.patch")], check=True, capture_output=True)
    return folder / "cells" / "sw_trlat_1.spice"


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keeper_schematic")
    moves, _ = keeper.measure("sw_trlat_1", SCHEMATIC, "slow", folder=folder)
    return moves, folder


# the cell as drawn

def test_schematic_holds_q_at_slow(schematic_run):
    moves, _ = schematic_run
    assert [move.case for move in moves] == [Case(HOLD, 0), Case(HOLD, 1)]
    assert keeper.largest(moves).output_pct < 0.1 * row_limit()
    assert all(move.half_ns is None for move in moves)


def test_extracted_latch_holds_q_at_slow(extracted, tmp_path):
    moves, _ = keeper.measure("sw_trlat_1", extracted / "sw_trlat_1.spice", "slow", folder=tmp_path)
    assert keeper.largest(moves).output_pct < 0.1 * row_limit()


def keeper_devices(netlist):
    """{kind: name} of the devices that Q drives and whose channel ends on nq."""
    return {device.kind: device.name for device in spice.transistors(netlist, "sw_trlat_1")
            if device.gate.lower() == "q" and "nq" in (device.drain.lower(), device.source.lower())}


# keeper deletions

def test_fault_patches_delete_one_keeper_device_each(tmp_path):
    for fault, gone, kept in (("nmos", "XMN18", "XMP18"), ("pmos", "XMP18", "XMN18")):
        names = {device.name for device in spice.transistors(patched(tmp_path / fault, fault), "sw_trlat_1")}
        original = {device.name for device in spice.transistors(SCHEMATIC, "sw_trlat_1")}
        assert original - names == {gone} and kept in names


@pytest.mark.parametrize("fault, stored", [
    ("nmos", 1),
    pytest.param("pmos", 0, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: without XMP18 the schematic at slow lets nq fall only 45.8 % of VDD in the 1 us window, so Q "
        "rises 7.9 % and the row passes; without either keeper device 10 nA moves nq by VDD/2 only after 1252 ns "
        "with 0 stored, because the schematic's C(nq) is about 20 fF"))),
])
def test_schematic_without_a_keeper_device_fails_the_row(tmp_path, fault, stored):
    moves, _ = keeper.measure("sw_trlat_1", patched(tmp_path, fault), "slow", folder=tmp_path / "run")
    worst = keeper.largest(moves)
    assert worst.output_pct > row_limit() and worst.case.stored == stored


@pytest.mark.parametrize("kind, stored", [("nmos", 1), ("pmos", 0)])
def test_extracted_latch_without_a_keeper_device_fails_the_row(extracted, tmp_path, kind, stored):
    netlist = extracted / "sw_trlat_1.spice"
    moves, _ = keeper.measure("sw_trlat_1", without(netlist, [keeper_devices(netlist)[kind]], tmp_path), "slow",
                              folder=tmp_path / "run")
    worst = keeper.largest(moves)
    assert worst.output_pct > row_limit() and worst.case.stored == stored


# second calculation: the time nq takes without a keeper against C(nq) VDD / 2 I

def value(word):
    number = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    return float(number.group(1)) * SCALE.get(number.group(2), 1)


def capacitance(netlist, net="nq"):
    """C(net) in fF by parts. Wires are the extracted capacitors on the net, each counted as to ground. A device
    with its gate on the net adds Cox W L and the overlap on both sides; one with its drain or source on it adds the
    overlap on that side and a zero-bias junction of area W z1 and perimeter 2 (W + z1) with its gate edge. Nodes
    behind a conducting device are left out."""
    parts = {"wires": 0.0, "gates": 0.0, "drains": 0.0}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc" and net in (words[1].lower(), words[2].lower()):
            parts["wires"] += value(words[3]) * 1e15
        elif words[0][0] in "Xx" and words[5].startswith("sg13_lv_"):
            drain, gate, source = (word.lower() for word in words[1:4])
            kit = KIT[words[5][-4:]]
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6
            oxide = EPSILON_OX / kit["tox"]
            overlap = oxide * kit["lov"] * width
            if gate == net:
                parts["gates"] += oxide * width * length + 2 * overlap
            for end in (drain, source):
                if end == net:
                    parts["drains"] += (overlap + kit["bottom"] * width * Z1 + kit["side"] * 2 * (width + Z1)
                                        + kit["edge"] * width)
    return parts


def test_time_without_keeper_agrees_with_the_hand_estimate(extracted, tmp_path):
    keepers = keeper_devices(extracted / "sw_trlat_1.spice")
    assert sorted(keepers) == ["nmos", "pmos"]
    netlist = without(extracted / "sw_trlat_1.spice", list(keepers.values()), tmp_path)
    parts = capacitance(netlist)
    total = sum(parts.values())
    hand_ns = total * 1e-15 * (VDD_SLOW / 2) / (keeper.CURRENT_NA * 1e-9) * 1e9

    # the window is longer than the bench's, so that nq moves VDD/2 with either stored value
    moves, _ = keeper.measure("sw_trlat_1", netlist, "slow", folder=tmp_path / "run", window_ns=2500)
    for move in moves:
        assert move.half_ns is not None, f"nq moved only {move.node_pct:.1f} % with {move.case.stored} stored"
        ratio = move.half_ns / hand_ns
        assert 0.5 <= ratio <= 2, (f"{move.half_ns:.0f} ns simulated with {move.case.stored} stored against "
                                   f"{hand_ns:.0f} ns estimated from {total:.2f} fF ({parts})")


# bad input

def renamed(folder, pattern, name):
    text = re.sub(pattern, name, SCHEMATIC.read_text())
    path = folder / "sw_trlat_1.spice"
    path.write_text(text)
    return path


def command(tmp_path, capsys, netlist):
    code = keeper.main(["sw_trlat_1", "--netlist", str(netlist), "--corner", "slow", "--folder", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("pattern, name, message", [
    (r"\bNQ\b", "NOUT", "has no net nq"),
    (r"\bX1\b", "XA", "has no net x1"),
    (r"\bX5\b", "XE", "has no net x5"),
    (r"sw_trlat_1 D GATE Q VDD VSS", "sw_trlat_1 D GATE VDD VSS", "has no Q pin"),
])
def test_netlist_without_a_bench_net_fails_naming_it(tmp_path, capsys, pattern, name, message):
    code, out, err = command(tmp_path, capsys, renamed(tmp_path, pattern, name))
    assert code == 1 and err.startswith("keeper: ") and message in err
    assert out == ""


def replay(monkeypatch, source, change):
    """Stand in for ngspice with the schematic run's log and waves, changed by change(folder)."""
    def checked(deck, folder, run=None, pdk_root=None, allowed=None):
        folder = Path(folder)
        for path in source.iterdir():
            if path.name == "run.log" or path.name.startswith("keeper_"):
                shutil.copy(path, folder / path.name)
        change(folder)
        return spice.Session((folder / "run.log").read_text(), [], 0.0)

    monkeypatch.setattr(spice, "checked", checked)


def cut(folder, keep):
    path = folder / "keeper_1"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:keep]))
    return len(lines)


def cut_lines(folder):
    cut(folder, 50)


def cut_line_in_half(folder):
    path = folder / "keeper_1"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 20])


def cut_lines_and_log(folder):
    # waves and log agree on the count, as after a transient that stopped early
    points = cut(folder, 51) - 1
    log = folder / "run.log"
    log.write_text(re.sub(rf"keeper_case 1 (\S+) {points}\b", "keeper_case 1 250 50", log.read_text()))


def drop_result(folder):
    log = folder / "run.log"
    log.write_text(re.sub(r"(?m)^keeper_case 1 .*$", "", log.read_text()))


def garble_result(folder):
    log = folder / "run.log"
    log.write_text(re.sub(r"(?m)^keeper_case 1 (\S+) (\S+)$", r"keeper_case 1 \1 nan", log.read_text()))


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "keeper_1").unlink(), "no waves written"),
    (cut_lines, "49 time points, where the transient took"),
    (cut_line_in_half, "unreadable waves"),
    (cut_lines_and_log, "before its window's end at 1001 ns"),
    (drop_result, "with 1 stored left no transient"),
    (garble_result, "unreadable result"),
])
def test_missing_or_cut_waves_fail_without_a_figure(schematic_run, tmp_path, monkeypatch, capsys, change, message):
    replay(monkeypatch, schematic_run[1], change)
    code, out, err = command(tmp_path, capsys, SCHEMATIC)
    assert code == 1 and err.startswith("keeper: ") and message in err
    assert "q_move_pct" not in out and out == ""


def test_replayed_run_gives_the_run_figures(schematic_run, tmp_path, monkeypatch, capsys):
    replay(monkeypatch, schematic_run[1], lambda folder: None)
    code, out, _ = command(tmp_path, capsys, SCHEMATIC)
    assert code == 0
    assert f"q_move_pct = {keeper.largest(schematic_run[0]).output_pct:.3f}" in out.splitlines()


# the largest move

def waves(folder, number, stored, move_pct, vdd=VDD_SLOW):
    """A wave file in which Q leaves its rail by move_pct for one point in the middle of the window."""
    times = [index * 5e-9 for index in range(201)] + [1001e-9]
    rail = stored * vdd
    step = move_pct / 100 * vdd * (-1 if stored else 1)
    rows = [f" {at:.8e}  {rail + (step if index == 100 else 0):.8e}  {(1 - stored) * vdd:.8e}"
            for index, at in enumerate(times)]
    (folder / f"keeper_{number}").write_text("\n".join([" time v(q) v(xdut.nq)", *rows]) + "\n")
    return f"keeper_case {number} 1001 {len(times)}"


@pytest.mark.parametrize("first, second", [(10.01, 9.99), (9.99, 10.01)])
def test_larger_move_is_picked_in_both_orders(tmp_path, first, second):
    subject, keepers = keeper.prepare("sw_trlat_1", SCHEMATIC)
    assert keepers == [keeper.LATCH]
    text = "\n".join([waves(tmp_path, 0, 0, first), waves(tmp_path, 1, 1, second)])
    moves = keeper.collect(tmp_path, text, keeper.cases_for(subject, keepers), subject, VDD_SLOW)
    printed = keeper.lines(moves)
    stored = 0 if first > second else 1
    assert f"largest move of Q with {stored} stored (hold)" in printed
    assert "q_move_pct = 10.010" in printed
    assert spice.figures("\n".join(printed))["q_move_pct"] > row_limit()


def test_equal_moves_pick_the_first():
    moves = [Move(Case(HOLD, stored), 3.0, 1.0, None) for stored in (0, 1)]
    assert keeper.largest(moves).case.stored == 0


def test_no_move_to_choose_from_fails():
    with pytest.raises(FlowError, match="no move"):
        keeper.largest([])
