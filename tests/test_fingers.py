import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from swarm_tally import FlowError, kit
from swarm_tally.cells.common import column_pin, gate_pin, row_cell
from swarm_tally.layout import fingers

DENSITY = ("AFil.", "GFil.", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c")


@pytest.fixture(scope="module")
def fingered(table, pdk_root, tmp_path_factory):
    layers = kit.layers(kit.kit_root(pdk_root))
    two = fingers("A", ("VSS", "VDD"), ("Y", "Y"), 2, 500, 740)
    three = fingers("B", ("VSS", "VDD"), ("Z", "Z"), 3, 400, 600)
    cell, stacks = row_cell("fingered", table, layers, [two, three])
    gate_pin(cell, stacks, two[1], "A")
    column_pin(cell, stacks, two[2], "Y")
    gate_pin(cell, stacks, three[1], "B")
    column_pin(cell, stacks, three[2], "Z")
    stacks.column(three[6])
    middle = sum(stacks.levels.values()) // 2
    for column in (three[2], three[6]):
        cell.via1(column.x, middle)
    cell.metal2(three[2].x, three[6].x, middle)
    path = tmp_path_factory.mktemp("fingered") / "fingered.gds"
    cell.write(path)
    return path, layers


def region(path, layers, name):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layers[name])))
    return found.merged(), layout


def test_each_finger_is_a_gate_in_both_rows(fingered):
    path, layers = fingered
    poly, keep = region(path, layers, "GatPoly.drawing")
    active, keep_too = region(path, layers, "Activ.drawing")
    gates = (poly & active).merged()
    assert gates.count() == 2 * (2 + 3)


def test_fingers_share_one_poly_net(fingered):
    path, layers = fingered
    poly, keep = region(path, layers, "GatPoly.drawing")
    assert poly.count() == 2
    contacts, keep_too = region(path, layers, "Cont.drawing")
    assert contacts.interacting(poly).count() == 2


def kit_drc(path, pdk_root, folder):
    """Rules that the kit's KLayout deck finds broken in a layout, density rules aside."""
    deck = kit.kit_root(pdk_root) / "libs.tech/klayout/tech/drc/run_drc.py"
    result = subprocess.run([sys.executable, str(deck), f"--path={path}", f"--run_dir={folder}", "--no_density"],
                            capture_output=True, text=True)
    reports = list(folder.glob("*.lyrdb"))
    assert reports, result.stdout[-2000:] + result.stderr[-2000:]
    violated = set()
    for report in reports:
        for item in ET.parse(report).getroot().iter("item"):
            violated.add(item.findtext("category").strip("'"))
    return {rule for rule in violated if not rule.startswith(DENSITY)}


def test_fingered_cell_is_drc_clean(fingered, pdk_root, tmp_path):
    path, _ = fingered
    assert kit_drc(path, pdk_root, tmp_path) == set()


def test_drc_helper_sees_a_narrow_wire(fingered, pdk_root, tmp_path):
    path, layers = fingered
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(*layers["Metal1.drawing"])).insert(db.Box(2000, 1700, 2100, 2300))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    assert "M1.a" in kit_drc(broken, pdk_root, tmp_path)


def test_drains_joined_in_metal2(fingered):
    path, layers = fingered
    metal2, keep = region(path, layers, "Metal2.drawing")
    vias, keep_too = region(path, layers, "Via1.drawing")
    assert metal2.count() == 1 and vias.count() == 2


def test_short_or_side_metal2_refused(table, pdk_root):
    from swarm_tally.layout import CellLayout
    cell = CellLayout("probe", table, kit.layers(kit.kit_root(pdk_root)), 4)
    # a 0.20 um wire with 0.145 um end caps meets 0.144 um2 at 0.43 um between vias
    with pytest.raises(FlowError, match="least width or area"):
        cell.metal2(960, 1385, 1800)
    cell.metal2(960, 1390, 1800)
    # the end cap reaches 0.145 um past the via, and 0.1 um must stay clear of the side
    with pytest.raises(FlowError, match="too close to a cell side"):
        cell.metal2(240, 960, 1800)
    cell.metal2(245, 960, 1800)


def test_strap_across_another_gate_refused(table, pdk_root):
    from swarm_tally.cells.common import row_cell
    from swarm_tally.layout import Diff, Gate
    layers = kit.layers(kit.kit_root(pdk_root))
    island = [Diff("VSS", "VDD"), Gate("A", 500, 740), Diff("Y", "Y"), Gate("B", 500, 740),
              Diff("VSS", "VDD"), Gate("A", 500, 740, contacted=False), Diff("Y", "Y")]
    with pytest.raises(FlowError, match="strap of gate A would cross gate B"):
        row_cell("crossed", table, layers, [island])


def test_no_finger_is_refused():
    with pytest.raises(FlowError, match="at least one finger"):
        fingers("A", ("VSS", "VDD"), ("Y", "Y"), 0, 500, 740)
