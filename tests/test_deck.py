import pytest

from swarm_tally import FlowError, kit, rules

JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"


def table_of(tmp_path, *rows):
    path = tmp_path / "table.csv"
    path.write_text("rule,value,unit,file,key\n" + "".join(f"{row}\n" for row in rows))
    return rules.load(path)


def test_real_table_agrees_with_kit(table, pdk_root):
    assert kit.compare_table(table, kit.kit_root(pdk_root)) == []


def test_every_row_is_read_from_the_json_or_stated_in_the_deck(table):
    for row in table:
        assert row.file in (JSON, MAXIMAL), row.name


@pytest.mark.parametrize("value", ["0.185", "0.175"])
def test_value_just_past_kit_fails(tmp_path, pdk_root, value):
    problems = kit.compare_table(table_of(tmp_path, f"M1.b,{value},um,{JSON},M1_b"), kit.kit_root(pdk_root))
    assert problems == [f"M1.b: table has {float(value)}, {JSON} M1_b has 0.18"]


def test_value_stated_only_in_maximal_deck_checked(tmp_path, pdk_root):
    root = kit.kit_root(pdk_root)
    assert kit.compare_table(table_of(tmp_path, f"M2.c1,0.05,um,{MAXIMAL},M2.c1"), root) == []
    problems = kit.compare_table(table_of(tmp_path, f"M2.c1,0.055,um,{MAXIMAL},M2.c1"), root)
    assert problems and "0.055" in problems[0]


def test_rule_the_deck_lacks_fails(tmp_path, pdk_root):
    problems = kit.compare_table(table_of(tmp_path, f"M1.zz,0.18,um,{JSON},M1_b"), kit.kit_root(pdk_root))
    assert problems == ["M1.zz: the kit's deck has no such rule"]


def test_wrong_key_fails(tmp_path, pdk_root):
    problems = kit.compare_table(table_of(tmp_path, f"M1.b,0.16,um,{JSON},M1_a"), kit.kit_root(pdk_root))
    assert problems and "reads M1_b, not M1_a" in problems[0]


def test_wrong_source_file_fails(tmp_path, pdk_root):
    problems = kit.compare_table(table_of(tmp_path, "M1.b,0.18,um,libs.tech/klayout/tech/sg13g2.lyp,M1_b"),
                                 kit.kit_root(pdk_root))
    assert problems and "is not where the deck takes it from" in problems[0]


def test_garbled_table_fails_in_command(tmp_path, pdk_root, capsys):
    path = tmp_path / "table.csv"
    path.write_text("rule,value,unit,file,key\nM1.b,0.18\n")
    assert kit.main([str(path), "--pdk-root", pdk_root]) == 1
    assert "expected 5 fields" in capsys.readouterr().err


def test_command_passes_on_real_table(root, pdk_root, capsys):
    assert kit.main([str(root / "rules" / "sg13g2.csv"), "--pdk-root", pdk_root]) == 0
    assert "agree with the kit's deck" in capsys.readouterr().out


def test_kit_root_nokit_fails():
    with pytest.raises(FlowError, match="nokit"):
        kit.kit_root("nokit")


def test_garbled_deck_json_fails(tmp_path, pdk_root):
    fake = tmp_path / "ihp-sg13g2"
    (fake / "libs.tech/klayout/tech/drc/rule_decks").mkdir(parents=True)
    (fake / JSON).write_text("{not json")
    with pytest.raises(FlowError, match="unreadable"):
        kit.deck_values(fake)


def test_layers_come_from_the_kit(pdk_root):
    layers = kit.layers(kit.kit_root(pdk_root))
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["Metal1.pin"] == (8, 2)
