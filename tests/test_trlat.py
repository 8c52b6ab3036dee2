import re

import pytest

from swarm_tally import strike

TAU_FAST = ((50, 10),)


@pytest.fixture(scope="module")
def schematic(root):
    return (root / "cells" / "sw_trlat_1.spice").read_text()


def kit_sized(text):
    """The same latch with inv1 at the kit inverter's width and CE1 down to one stack."""
    text = re.sub(r"w=3\.36u l=0\.13u ng=3", "w=1.12u l=0.13u ng=1", text)
    text = re.sub(r"w=2\.22u l=0\.13u ng=3", "w=0.74u l=0.13u ng=1", text)
    return re.sub(r"(?m)^XM[NP](19|20|21|22) .*\n", "", text)


def upsets(tmp_path, text, charge_nodes, corner="slow"):
    """Screen of Q and NQ at the fastest τ pair; (upsets at 25 fC, cases) of a schematic written to tmp_path."""
    netlist = tmp_path / "sw_trlat_1.spice"
    netlist.write_text(text)
    runner = strike.prepare("sw_trlat_1", netlist, corner, folder=tmp_path / "run", nodes=charge_nodes, workers=2)
    result = strike.screen(runner, runner.classes, TAU_FAST)
    return result.upsets[strike.SCREEN_FC], result.cases_25fc


def test_output_stage_holds_25fc_at_slow(tmp_path, schematic):
    found, cases = upsets(tmp_path, schematic, ["Q", "NQ"])
    assert cases == 4
    assert not found


def test_kit_sized_output_stage_is_upset_by_25fc_at_slow(tmp_path, schematic):
    found, _ = upsets(tmp_path, kit_sized(schematic), ["Q", "NQ"])
    assert found


def test_bench_sees_a_large_strike(tmp_path, schematic):
    netlist = tmp_path / "sw_trlat_1.spice"
    netlist.write_text(schematic)
    runner = strike.prepare("sw_trlat_1", netlist, "slow", folder=tmp_path / "run", nodes=["Q", "NQ"], workers=2)
    criticals = strike.study(runner, TAU_FAST)
    assert len(criticals) == 4
    for case, critical in criticals.items():
        assert critical.charge is not None and critical.charge < strike.TOP_FC, case.label
        assert critical.monotonic, case.label


def devices_driving(text, net):
    """(type, gate, source, w, l) of every device whose drain or source is net."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        drain, gate, source = words[1:4]
        if net in (drain, source):
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            found.append((words[5], gate, source if drain == net else drain, size["w"], size["l"]))
    return sorted(found)


def test_hc1_and_hc2_are_half_c_elements(schematic):
    pmos, nmos = "sg13_lv_pmos", "sg13_lv_nmos"
    assert devices_driving(schematic, "X3") == [
        (nmos, "X5", "VSS", "0.15u", "0.5u"), (pmos, "X1", "VDD", "0.15u", "0.5u")]
    assert devices_driving(schematic, "X4") == [
        (nmos, "X1", "VSS", "0.15u", "0.5u"), (pmos, "X5", "VDD", "0.15u", "0.5u")]
