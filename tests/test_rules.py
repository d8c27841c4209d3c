"""Rule table tests"""

import json

import pytest

from conftest import stops
from lutra import rules, template


def fails(call):
    return stops(rules.RuleError, call)


# kit table
def test_kit_table_loads(kit_table):
    print("check: the kit's rule table loads and holds M1_b, Mn_b, V1_a and Cnt_a")
    table = rules.load()
    for name in ("M1_b", "Mn_b", "V1_a", "Cnt_a"):
        assert table[name] == pytest.approx(float(kit_table[name]))
        assert table[name] > 0
    assert set(rules.NEEDED) <= set(table)


@pytest.mark.parametrize("name", rules.NEEDED)
def test_missing_rule_fails(name, kit_table, tmp_path):
    print(f"check: a rule file without {name} stops and names the rule")
    table = {key: value for key, value in kit_table.items() if key != name}
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": table}))
    message = fails(lambda: rules.load(path=path))
    assert f"rule {name} is missing" in message


# broken files and settings
@pytest.mark.parametrize("case", ["garbled_rules.json", "no_drc_rules.json", "drc_rules_list.json"])
def test_broken_file_fails(cases, case):
    print(f"check: {case} stops with a message that says it is not the kit's rule JSON")
    message = fails(lambda: rules.load(path=cases / case))
    assert message == f"rule file {cases / case} is not the kit's rule JSON"


def test_unreadable_file_fails(tmp_path):
    print("check: a rule file that does not exist stops and says it can't be read")
    message = fails(lambda: rules.load(path=tmp_path / "absent.json"))
    assert message.startswith(f"rule file {tmp_path / 'absent.json'} can't be read")


def test_unset_pdk_root_fails(monkeypatch):
    print("check: an unset PDK_ROOT stops")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("LUTRA_KIT", raising=False)
    message = fails(rules.load)
    assert "PDK_ROOT" in message


def test_other_kit_fails():
    print("check: a kit other than ihp-sg13g2 stops, names the kit and says it is not supported")
    message = fails(lambda: rules.load(kit="nokit"))
    assert message == "kit 'nokit' is not supported; lutra-slice is drawn for ihp-sg13g2"


# template margins above kit rules
@pytest.mark.parametrize("case, rule, margin", [
    ("rules_m1_e_past_ring_gap.json", "M1_e", "RING_RAIL_GAP"),
    ("rules_mn_e_past_pair_gap.json", "Mn_e", "PAIR_GAP"),
])
def test_rule_past_margin_fails(cases, case, rule, margin):
    print(f"check: {rule} raised just past the template's {margin} stops the load and names both")
    message = fails(lambda: rules.load(path=cases / case))
    assert message.startswith(f"rule {rule} (")
    assert f"wider than the template's {margin} (" in message


def test_kit_rules_clear_margins():
    print("check: every template margin stands clear of its rule in the kit's own table")
    table = rules.load()
    for margin, (size, rule, _) in template.MARGINS.items():
        print(f"  {margin} {size} um against {rule} {table[rule]} um")
        assert table[rule] <= size


# wide-metal space
@pytest.mark.parametrize("layer, key", [("Metal1", "M1"), ("Metal2", "Mn")])
def test_wide_space(layer, key):
    print(f"check: {layer} space switches to {key}_e just past {key}_e_w and {key}_e_cr, not at them")
    table = rules.load()
    limit_width, limit_run = table[f"{key}_e_w"], table[f"{key}_e_cr"]
    past_width, past_run = limit_width + 0.005, limit_run + 0.005
    assert table.space(layer, past_width, past_run) == table[f"{key}_e"]
    assert table.space(layer, limit_width, past_run) == table[f"{key}_b"]
    assert table.space(layer, past_width, limit_run) == table[f"{key}_b"]
    assert table.space(layer, limit_width, limit_run) == table[f"{key}_b"]
    assert table[f"{key}_e"] > table[f"{key}_b"]
