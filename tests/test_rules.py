import json

import pytest

from rulix.rules import RULES, RuleError, c4m_values, document, kit_key, kit_values, main, merge, read_kit_table

EXAMPLE_KEYS = (
    "Act.a Act.b Act.c Gat.a Gat.b Gat.c Gat.d Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f "
    "M1.a M1.b M1.c M1.c1 M1.d V1.a V1.b V1.c V1.c1 M2.a M2.b M2.c M2.c1 M2.d "
    "NW.a NW.b NW.c NW.d NW.f pSD.a pSD.b pSD.c pSD.d pSD.i pSD.k"
).split()

EXTRA_DECK = 'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at corners) = 0.05")\n'


def values(level=0.1):
    return {rule.name: level for rule in RULES}


def entry(table, name):
    return next(rule for rule in table["rules"] if rule["name"] == name)


def kit_table(level=0.1):
    return {kit_key(rule.name): level for rule in RULES}


def write(path, text):
    path.write_text(text)
    return path


def run(tmp_path, kit_json, deck_text=EXTRA_DECK):
    deck = write(tmp_path / "extra.drc", deck_text)
    out, doc = tmp_path / "rules.json", tmp_path / "rules.md"
    code = main(["--out", str(out), "--doc", str(doc), "--kit-json", str(kit_json), "--kit-deck", str(deck)])
    return code, out, doc


# MERGE

@pytest.mark.parametrize("c4m, kit, used, side", [
    (0.20, 0.18, 0.20, "c4m"),
    (0.18, 0.20, 0.20, "kit"),
    (0.18, 0.18, 0.18, "both"),
    (0.179, 0.18, 0.18, "kit"),
    (0.181, 0.18, 0.181, "c4m"),
])
def test_minimum_keeps_the_larger_value(c4m, kit, used, side):
    c4m_side, kit_side = values(), values()
    c4m_side["M1.b"], kit_side["M1.b"] = c4m, kit

    table = merge(c4m_side, kit_side)

    assert table["values"]["M1.b"] == used
    assert entry(table, "M1.b") == {"name": "M1.b", "layer": "Metal1", "what": "minimum space or notch",
                                    "c4m": c4m, "kit": kit, "value": used, "from": side}


@pytest.mark.parametrize("c4m, kit, used, side", [
    (0.3, 0.4, 0.3, "c4m"),
    (0.4, 0.3, 0.3, "kit"),
])
def test_wide_metal_width_keeps_the_smaller_value(c4m, kit, used, side):
    c4m_side, kit_side = values(), values()
    c4m_side["M1.e.w"], kit_side["M1.e.w"] = c4m, kit

    table = merge(c4m_side, kit_side)

    assert table["values"]["M1.e.w"] == used
    assert entry(table, "M1.e.w")["from"] == side


def test_table_has_the_shared_shape():
    table = merge(values(), values())

    assert table["generator"] == "rulix.rules"
    assert set(EXAMPLE_KEYS) <= set(table["values"])
    assert list(table["values"]) == [rule["name"] for rule in table["rules"]]


def test_rule_missing_from_c4m_stops():
    c4m_side = values()
    del c4m_side["M2.c1"]
    with pytest.raises(RuleError, match=r"^M2\.c1: missing from c4m"):
        merge(c4m_side, values())


def test_rule_missing_from_kit_stops():
    kit_side = values()
    del kit_side["NW.f"]
    with pytest.raises(RuleError, match=r"^NW\.f: missing from the kit"):
        merge(values(), kit_side)


def test_technology_without_rules_leaves_them_out():
    assert c4m_values({}) == {}
    with pytest.raises(RuleError, match=r"^Act\.a: missing from c4m"):
        merge(c4m_values({}), values())


# KIT VALUES

def test_kit_names():
    assert kit_key("M1.b") == "M1_b"
    assert kit_key("M2.c") == "Mn_c"
    assert kit_key("M1.e.w") == "M1_e_w"


def test_garbled_rule_json_stops(tmp_path):
    path = write(tmp_path / "kit.json", '{"drc_rules": {"M1_b": 0.18,\n')
    with pytest.raises(RuleError, match="kit.json: not JSON"):
        read_kit_table(path)


def test_json_without_drc_rules_stops(tmp_path):
    path = write(tmp_path / "kit.json", json.dumps({"rules": kit_table()}))
    with pytest.raises(RuleError, match="kit.json: no 'drc_rules'"):
        read_kit_table(path)


def test_missing_rule_json_stops(tmp_path):
    with pytest.raises(RuleError, match="absent.json"):
        read_kit_table(tmp_path / "absent.json")


def test_kit_value_that_is_not_a_number_stops(tmp_path):
    table = kit_table()
    table["M1_b"] = "No value"
    with pytest.raises(RuleError, match=r"^M1\.b: the kit's value 'No value' is not a number"):
        kit_values(table, write(tmp_path / "extra.drc", EXTRA_DECK))


def test_rule_absent_from_json_comes_from_extra_deck(tmp_path):
    table = kit_table()
    del table["Mn_c1"]

    found, from_deck = kit_values(table, write(tmp_path / "extra.drc", EXTRA_DECK))

    assert found["M2.c1"] == 0.05
    assert from_deck == ["M2.c1"]


def test_rule_absent_from_json_and_deck_stops(tmp_path):
    table = kit_table()
    del table["Mn_c1"]

    found, _ = kit_values(table, write(tmp_path / "extra.drc", ""))

    with pytest.raises(RuleError, match=r"^M2\.c1: missing from the kit"):
        merge(values(), found)


def test_missing_extra_deck_stops(tmp_path):
    table = kit_table()
    del table["Mn_c1"]
    with pytest.raises(RuleError, match="absent.drc"):
        kit_values(table, tmp_path / "absent.drc")


def test_extra_deck_rule_with_two_values_stops(tmp_path):
    table = kit_table()
    del table["Mn_c1"]
    deck = write(tmp_path / "extra.drc", EXTRA_DECK + EXTRA_DECK.replace("0.05", "0.06"))
    with pytest.raises(RuleError, match="M2.c1 has two values"):
        kit_values(table, deck)


# DOCUMENT

def test_document_lists_kit_stricter_rules():
    c4m_side, kit_side = values(), values()
    kit_side["M1.b"] = 0.2

    text = document(merge(c4m_side, kit_side), ["M2.c1"], "0.1.3")
    kit_section = text.split("## Kit stricter")[1].split("##")[0]

    assert text.splitlines()[0].startswith("Generated by rulix.rules")
    assert "| M1.b | Metal1 | minimum space or notch | 0.1 | 0.2 | 0.2 | kit |" in text
    assert "- M1.b (" in kit_section and "- M1.a (" not in kit_section
    assert "no value for M2.c1" in text


# COMMAND LINE

def test_cli_garbled_json_exits_with_one_line(tmp_path, capsys):
    kit_json = write(tmp_path / "kit.json", "{ drc_rules")

    code, out, doc = run(tmp_path, kit_json)

    error = capsys.readouterr().err
    assert code == 1
    assert len(error.strip().splitlines()) == 1 and "kit.json" in error
    assert not out.exists() and not doc.exists()


def test_cli_rule_missing_from_kit_names_it(tmp_path, capsys):
    table = kit_table()
    del table["M1_b"]
    kit_json = write(tmp_path / "kit.json", json.dumps({"drc_rules": table}))

    code, out, _ = run(tmp_path, kit_json)

    assert code == 1
    assert capsys.readouterr().err.strip() == "rulix.rules: M1.b: missing from the kit's DRC rules"
    assert not out.exists()


# INSTALLED C4M AND KIT

def test_installed_c4m_and_kit_give_metal1_space(tmp_path):
    out, doc = tmp_path / "rules.json", tmp_path / "doc" / "rules.md"

    assert main(["--out", str(out), "--doc", str(doc)]) == 0

    table = json.loads(out.read_text())
    assert table["values"]["M1.b"] == 0.18
    assert entry(table, "M1.b")["from"] == "both"
    assert set(EXAMPLE_KEYS) <= set(table["values"])
    assert doc.read_text().splitlines()[0].startswith("Generated by rulix.rules")


def test_installed_c4m_properties_map_by_meaning():
    from c4m.pdk.ihpsg13g2 import tech

    found = c4m_values(tech.primitives)

    assert found["NW.e"] == 0.03
    assert found["NW.f"] == 0.24
    assert found["M2.c"] == 0.005 and found["M2.c1"] == 0.05
