import klayout.db as db
import pytest

from swarm_tally import FlowError, conventions as cv, draw, kit
from swarm_tally.cells import NAMES


LAYOUTS = {}


def shapes(path, name, layer):
    # keep each layout alive, because a Region reads its shapes lazily
    layout = LAYOUTS.get(path)
    if layout is None:
        layout = LAYOUTS[path] = db.Layout()
        layout.read(str(path))
    index = layout.find_layer(*layer)
    return db.Region(layout.cell(name).begin_shapes_rec(index)) if index is not None else db.Region()


@pytest.mark.parametrize("name", NAMES)
def test_cell_follows_row_conventions(drawn, pdk_root, name):
    layers = kit.layers(kit.kit_root(pdk_root))
    path = drawn / "gds" / f"{name}.gds"
    boundary = shapes(path, name, layers["prBoundary.boundary"]).bbox()
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, cv.ROW_HEIGHT)
    assert boundary.width() % cv.SITE_WIDTH == 0
    nwell = shapes(path, name, layers["NWell.drawing"]).bbox()
    assert (nwell.bottom, nwell.top) == cv.NWELL
    assert (nwell.left, nwell.right) == (-cv.NWELL_OVERHANG, boundary.right + cv.NWELL_OVERHANG)
    metal = shapes(path, name, layers["Metal1.drawing"])
    for rail in (cv.VSS_RAIL, cv.VDD_RAIL):
        assert (db.Region(db.Box(0, rail[0], boundary.right, rail[1])) - metal).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_ties_run_under_both_rails(drawn, pdk_root, name):
    layers = kit.layers(kit.kit_root(pdk_root))
    path = drawn / "gds" / f"{name}.gds"
    width = shapes(path, name, layers["prBoundary.boundary"]).bbox().right
    active = shapes(path, name, layers["Activ.drawing"])
    contacts = shapes(path, name, layers["Cont.drawing"])
    for tie in (cv.SUBSTRATE_TIE, cv.WELL_TIE):
        strip = db.Region(db.Box(0, tie[0], width, tie[1]))
        assert (strip - active).is_empty()
        assert contacts.interacting(strip).count() == width // cv.SITE_WIDTH


def test_metal2_keeps_off_the_sides(drawn, pdk_root):
    layers = kit.layers(kit.kit_root(pdk_root))
    for name in NAMES:
        path = drawn / "gds" / f"{name}.gds"
        width = shapes(path, name, layers["prBoundary.boundary"]).bbox().right
        metal2 = shapes(path, name, layers["Metal2.drawing"]).bbox()
        assert metal2.empty() or (metal2.left >= 100 and metal2.right <= width - 100)


def test_unknown_cell_fails_without_gds(tmp_path, root, pdk_root, capsys):
    code = draw.main(["sw_nand9_1", "--rules", str(root / "rules/sg13g2.csv"), "--out", str(tmp_path), "--pdk-root", pdk_root])
    assert code == 1
    assert "unknown cell sw_nand9_1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_missing_rule_table_fails_without_gds(tmp_path, pdk_root, capsys):
    code = draw.main(["sw_dly_1", "--rules", str(tmp_path / "missing.csv"), "--out", str(tmp_path / "gds"), "--pdk-root", pdk_root])
    assert code == 1
    assert "missing.csv: rule table not found" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_garbled_rule_table_fails_without_gds(tmp_path, pdk_root, capsys):
    table = tmp_path / "table.csv"
    table.write_text("rule,value,unit,file,key\nM1.b,wide,um,f,k\n")
    code = draw.main(["sw_dly_1", "--rules", str(table), "--out", str(tmp_path / "gds"), "--pdk-root", pdk_root])
    assert code == 1
    assert "'wide'" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_table_without_a_needed_rule_fails(tmp_path, root, pdk_root, capsys):
    table = tmp_path / "table.csv"
    table.write_text("".join(line for line in (root / "rules/sg13g2.csv").read_text().splitlines(True)
                             if not line.startswith("Cnt.f,")))
    code = draw.main(["sw_celem2_1", "--rules", str(table), "--out", str(tmp_path / "gds"), "--pdk-root", pdk_root])
    assert code == 1
    assert "no rule Cnt.f" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_kit_root_that_does_not_exist_fails(tmp_path, root, capsys):
    code = draw.main(["sw_dly_1", "--rules", str(root / "rules/sg13g2.csv"), "--out", str(tmp_path / "gds"), "--pdk-root", "nokit"])
    assert code == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_device_too_wide_for_row_is_refused(table):
    from swarm_tally.layout import Diff, Gate, Stacks, nmos_bottom, nmos_limit
    too_wide = nmos_limit(table) - nmos_bottom(table) + 5
    with pytest.raises(FlowError, match="NMOS of gate A is too wide"):
        Stacks("wide", table, [[Diff("VSS", "VDD"), Gate("A", too_wide, 500), Diff("Y", "Y")]], cv.SITE_WIDTH)
    Stacks("wide", table, [[Diff("VSS", "VDD"), Gate("A", too_wide - 5, 500), Diff("Y", "Y")]], cv.SITE_WIDTH)


def test_split_gate_pads_need_room_between_the_levels(table):
    from swarm_tally.layout import Diff, Gate, Stacks

    def island(wide):
        return [[Diff("VSS", "VDD"), Gate("A", wide, 1120), Diff("Y", "Y"), Gate("B", 300, 300, net_p="C"),
                 Diff("Z", "Z")]]

    # 790 nm of NMOS lifts the lower level to 470 nm below the upper one, 10 nm short of the pads' 480 nm
    with pytest.raises(FlowError, match="split gate"):
        Stacks("split", table, island(790), cv.SITE_WIDTH)
    Stacks("split", table, island(780), cv.SITE_WIDTH)
