import shutil

import pytest

from swarm_tally import FlowError, characterise, liberty, spice
from swarm_tally.cells import sw_celem2_1, sw_dly_1
from swarm_tally.logic import Logic

from conftest import CASES

MUX = Logic(("A", "B", "S"), {"Y": "(A*!S)+(B*S)"})
DLY_PORTS = ["A", "Y", "VDD", "VSS"]


def test_celem_sequence_switches_as_the_table_says():
    steps = characterise.plan(sw_celem2_1.LOGIC, sw_celem2_1.SEQUENCE)
    outputs = [dict(step.after)["Y"] for step in steps]
    assert outputs == [1, 0, 0, 1, 1, 0, 0, 1]
    assert [bool(step.switched()) for step in steps] == [False, True, False, True, False, True, False, True]


def test_full_sequence_covers_every_arc():
    characterise.check_coverage(sw_celem2_1.LOGIC, characterise.plan(sw_celem2_1.LOGIC, sw_celem2_1.SEQUENCE))


def test_short_sequence_is_refused():
    steps = characterise.plan(sw_celem2_1.LOGIC, "B+ A+ A- B-")
    with pytest.raises(FlowError, match="never makes Y .* arcs missing"):
        characterise.check_coverage(sw_celem2_1.LOGIC, steps)


def test_input_moved_one_way_only_is_refused():
    with pytest.raises(FlowError, match="does not move A both ways"):
        characterise.check_coverage(sw_dly_1.LOGIC, characterise.plan(sw_dly_1.LOGIC, "A+"))


def test_every_side_state_must_be_covered():
    with pytest.raises(FlowError, match="never makes Y"):
        characterise.check_coverage(MUX, characterise.plan(MUX, "A+ A- B+ B- S+ S-"))


@pytest.mark.parametrize("sequence, message", [
    ("A+ A+", "already at 1"),
    ("C+", "is not an input"),
    ("A*", "is not an input"),
])
def test_bad_sequence_is_refused(sequence, message):
    with pytest.raises(FlowError, match=message):
        characterise.plan(sw_dly_1.LOGIC, sequence)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_worst_takes_the_greater_entry_in_both_orders(first, second):
    assert characterise.worst([[[first, 3.0]], [[second, 1.0]]]) == [[0.2, 3.0]]


def test_worst_refuses_unequal_shapes_and_nothing():
    with pytest.raises(FlowError, match="different shapes"):
        characterise.worst([[[1.0, 2.0]], [[1.0]]])
    with pytest.raises(FlowError, match="no table"):
        characterise.worst([])


def synthetic(logic, sequence, slews, loads, vdd, overrides=None):
    """Figures a deck would print, with round numbers, so that each figure collect() derives has an exact expected value."""
    steps = characterise.plan(logic, sequence)
    corner = spice.corner("typ")
    text = characterise.deck("cell", list(logic.inputs) + list(logic.outputs) + ["VDD", "VSS"], CASES / "dly_stub_rc.spice",
                             corner, steps, slews, loads, logic)
    held = characterise.stable_states(logic)
    found = {}
    for line in text.splitlines():
        if line.startswith("meas tran "):
            name = line.split()[2]
            kind = name.split("_")[2][0]
            index = int(name.split("_")[2][1:])
            if kind == "f":
                level = dict(steps[index].after)[name.split("_")[3].upper()]
                found[name] = level * vdd
            else:
                found[name] = {"q": -10e-15, "p": -2e-15 if steps[index].rising else 2e-15, "d": 100e-12, "s": 50e-12}[kind]
        elif line.startswith("let leak"):
            found[line.split()[1]] = 100e-12
        elif line.startswith("let lev"):
            name = line.split()[1]
            index, output = name[3:].split("_")
            found[name] = held[int(index)][1][output.upper()] * vdd
    found.update(overrides or {})
    return steps, corner, found


def test_collect_reads_delay_energy_capacitance_and_leakage():
    slews, loads = [0.1], [0.01]
    steps, corner, found = synthetic(sw_dly_1.LOGIC, "A+ A-", slews, loads, 1.2)
    timing = characterise.collect("cell", corner, steps, slews, loads, found, sw_dly_1.LOGIC)
    rise, fall = timing.arcs[("A", "Y", True)], timing.arcs[("A", "Y", False)]
    assert rise.delay == [[pytest.approx(0.1)]] and rise.slew == [[pytest.approx(0.05)]]
    window = characterise.window_ns(0.1, 0.01) * 1e-9
    supplied = 1.2 * 10e-15 - 100e-12 * window
    assert fall.energy[0][0] == pytest.approx(supplied * 1e12)
    assert rise.energy[0][0] == pytest.approx((supplied - 0.01e-12 * 1.2 * 1.2) * 1e12)
    assert timing.capacitance[("A", True)] == [pytest.approx(2e-15 / 1.2 * 1e12)]
    assert timing.capacitance[("A", False)] == [pytest.approx(2e-15 / 1.2 * 1e12)]
    assert timing.leakage == {"!A": pytest.approx(100.0), "A": pytest.approx(100.0)}


@pytest.mark.parametrize("first, second", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_slowest_side_state_is_kept_in_both_orders(first, second):
    sequence = "A+ A- B+ A+ A-"
    slews, loads = [0.1], [0.01]
    steps, corner, found = synthetic(MUX, sequence, slews, loads, 1.2,
                                     {"c0_0_d0_y": first, "c0_0_d3_y": second})
    timing = characterise.collect("mux", corner, steps, slews, loads, found, MUX)
    assert timing.arcs[("A", "Y", True)].delay == [[pytest.approx(0.2)]]


def test_arc_from_both_input_edges_is_non_unate():
    xor = Logic(("A", "B"), {"Y": "A^B"})
    slews, loads = [0.1], [0.01]
    steps, corner, found = synthetic(xor, "A+ B+ A- B-", slews, loads, 1.2)
    timing = characterise.collect("xor", corner, steps, slews, loads, found, xor)
    # Y rises after A rising with B low and after A falling with B high
    assert timing.arcs[("A", "Y", True)].pin_rising is None
    assert timing.arcs[("B", "Y", False)].pin_rising is None
    text = liberty.cell_group(timing, xor, ["A", "B", "Y", "VDD", "VSS"], 1.0)
    assert "timing_sense : non_unate;" in text


@pytest.mark.parametrize("share, settled", [(0.049, True), (0.051, False)])
def test_output_just_past_the_settling_band_fails(share, settled):
    slews, loads = [0.1], [0.01]
    steps, corner, found = synthetic(sw_dly_1.LOGIC, "A+ A-", slews, loads, 1.2, {"c0_0_f0_y": 1.2 * (1 - share)})
    if settled:
        characterise.collect("cell", corner, steps, slews, loads, found, sw_dly_1.LOGIC)
    else:
        with pytest.raises(FlowError, match="Y ends at 1.139 V, not settled, after A rising"):
            characterise.collect("cell", corner, steps, slews, loads, found, sw_dly_1.LOGIC)


def run(netlist, tmp_path, corner="typ", pdk_root=None, logic=sw_dly_1.LOGIC, sequence="A+ A-"):
    return characterise.characterise("sw_dly_1", DLY_PORTS, logic, sequence, netlist, corner, [0.0186], [0.001],
                                     tmp_path / "sim", pdk_root)


def stub(tmp_path, text):
    path = tmp_path / "sw_dly_1.spice"
    path.write_text(text)
    return path


def test_output_that_never_switches_names_the_arc(tmp_path, pdk_root):
    netlist = stub(tmp_path, (CASES / "dly_stub_stuck.spice").read_text())
    with pytest.raises(FlowError, match=r"sw_dly_1 typ: measurement did not trigger: delay of A rising to Y rising "
                                        r"at slew 0.0186 ns, load 0.001 pF"):
        run(netlist, tmp_path, pdk_root=pdk_root)


def test_rc_stub_is_measured(tmp_path, pdk_root):
    netlist = stub(tmp_path, ".param rise_ohm=100 fall_ohm=200\n" + (CASES / "dly_stub_rc.spice").read_text())
    timing = run(netlist, tmp_path, pdk_root=pdk_root)
    # a 1 pF store behind R crosses half way R C ln 2 after a step
    assert timing.arcs[("A", "Y", True)].delay[0][0] == pytest.approx(100e-12 * 0.693e9, rel=0.1)
    assert timing.arcs[("A", "Y", False)].delay[0][0] == pytest.approx(200e-12 * 0.693e9, rel=0.1)


def test_garbled_netlist_fails_with_cell_and_corner(tmp_path, pdk_root):
    netlist = stub(tmp_path, ".subckt sw_dly_1 A Y VDD VSS\nXM1 Y A VDD VDD sg13_lv_pmos w=0.3u l=\n.ends\n")
    with pytest.raises(FlowError, match="sw_dly_1 slow: "):
        run(netlist, tmp_path, corner="slow", pdk_root=pdk_root)


def test_netlist_without_the_cell_fails(tmp_path, pdk_root):
    netlist = stub(tmp_path, ".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(FlowError, match="holds no .subckt sw_dly_1"):
        run(netlist, tmp_path, pdk_root=pdk_root)


def test_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(FlowError, match="sw_dly_1 fast: extracted netlist .* not found"):
        run(tmp_path / "none.spice", tmp_path, corner="fast", pdk_root=pdk_root)


def test_unknown_corner_fails(tmp_path, pdk_root):
    netlist = stub(tmp_path, (CASES / "dly_stub_stuck.spice").read_text())
    with pytest.raises(FlowError, match="unknown corner nokit"):
        run(netlist, tmp_path, corner="nokit", pdk_root=pdk_root)


def test_missing_corner_model_fails(tmp_path, pdk_root):
    real = spice.kit.kit_root(pdk_root)
    fake = tmp_path / "kits" / "ihp-sg13g2"
    (fake / "libs.tech/klayout/tech").mkdir(parents=True)
    shutil.copy(real / spice.kit.LAYER_FILE, fake / spice.kit.LAYER_FILE)
    (fake / "libs.tech/ngspice").mkdir(parents=True)
    shutil.copy(real / "libs.tech/ngspice/.spiceinit", fake / "libs.tech/ngspice/.spiceinit")
    (fake / "libs.tech/ngspice/osdi").symlink_to(real / "libs.tech/ngspice/osdi")
    netlist = stub(tmp_path, ".param rise_ohm=100 fall_ohm=200\n" + (CASES / "dly_stub_rc.spice").read_text())
    with pytest.raises(FlowError, match="sw_dly_1 typ: ngspice failed"):
        run(netlist, tmp_path, pdk_root=str(fake.parent))
