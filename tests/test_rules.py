"""The rule table holds the kit's values, and the template refuses a table that lies."""
import json

import pytest
import yaml

from apportion import kit
from apportion.template import RULES_FILE, make_template, template

KIT_JSON = kit.KLAYOUT_TECH / "drc/rule_decks/sg13g2_tech_default.json"


def kit_rules():
    return json.loads(KIT_JSON.read_text())["drc_rules"]


def differences(table, kit):
    """Rule name -> (our value, kit value) where the table disagrees with the kit."""
    return {name: (e["value"], kit.get(e["key"])) for name, e in table.items()
            if kit.get(e["key"]) != e["value"]}


def test_every_kit_value_is_the_kits():
    table = yaml.safe_load(RULES_FILE.read_text())["kit"]
    wrong = differences(table, kit_rules())
    assert not wrong, f"rules.yaml differs from the kit's rule deck: {wrong}"
    assert len(table) >= 30


def test_recorded_edges_derive_from_the_rules():
    tpl = template()
    assert tpl.height == pytest.approx(12 * tpl.t["m1_pitch"])
    for name, value in tpl.derived_edges().items():
        assert tpl.e[name] == pytest.approx(value), name


def test_a_changed_rule_value_is_caught(tmp_path):
    data = yaml.safe_load(RULES_FILE.read_text())
    data["kit"]["NW.f"]["value"] = 0.20          # the template's NWell edge moves with it
    bad = tmp_path / "rules.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(ValueError, match="nwell_bottom"):
        make_template(bad)


def test_a_kit_value_typed_wrong_is_caught():
    table = yaml.safe_load(RULES_FILE.read_text())["kit"]
    table["pSD.b"]["value"] = 0.30
    assert differences(table, kit_rules()) == {"pSD.b": (0.30, 0.31)}


MAXIMAL = KIT_JSON.parent / "sg13g2_maximal.drc"


def test_maximal_rules_are_the_decks():
    import re
    text = MAXIMAL.read_text()
    table = yaml.safe_load(RULES_FILE.read_text())["maximal"]
    for name, entry in table.items():
        found = re.search(r'output\("%s", "[^"]*= ([0-9.]+)"\)' % re.escape(name), text)
        assert found, name
        assert float(found.group(1)) == entry["value"], name
