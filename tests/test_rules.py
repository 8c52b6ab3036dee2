import pytest

from swarm_tally import FlowError, rules

HEADER = "rule,value,unit,file,key\n"
ROW = "M1.b,0.18,um,libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json,M1_b\n"


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_real_table_loads(table):
    assert len(table) > 20
    assert table.nm("M1.b") == 180
    assert table["M1.b"].key == "M1_b"


def test_missing_file_names_it(tmp_path):
    with pytest.raises(FlowError, match="nothere.csv: rule table not found"):
        rules.load(tmp_path / "nothere.csv")


@pytest.mark.parametrize("text, message", [
    ("", "empty rule table"),
    ("rule,value\n" + ROW, "header must be"),
    (HEADER + "M1.b,0.18,um\n", "expected 5 fields, found 3"),
    (HEADER + ROW.replace("0.18", "wide"), "value 'wide' of M1.b is not a number"),
    (HEADER + ROW.replace("0.18", "-0.18"), "negative"),
    (HEADER + ROW.replace(",um,", ",mil,"), "unknown unit 'mil' of M1.b"),
    (HEADER + ROW + ROW, "rule M1.b given twice"),
    (HEADER + ",0.18,um,file,key\n", "empty rule name"),
    (HEADER, "no rules"),
])
def test_bad_tables_fail(tmp_path, text, message):
    with pytest.raises(FlowError, match=message):
        rules.load(write(tmp_path, text))


def test_garbled_row_gives_line(tmp_path):
    with pytest.raises(FlowError, match=r"table.csv:3:"):
        rules.load(write(tmp_path, HEADER + ROW + "M1.a;0.16;um\n"))


def test_unknown_rule_named(table):
    with pytest.raises(FlowError, match="no rule Xyz.q"):
        table.nm("Xyz.q")


def test_area_unit_converts(tmp_path):
    table = rules.load(write(tmp_path, HEADER + "Gat.e,0.09,um2,f,Gat_e\n"))
    assert table.nm("Gat.e") == 90000
