"""Rule table in the placement and routing solvers"""

import pytest

from conftest import ROOT
from lutra import build, rules
from lutra.slices import SLICES


def drawn(name, table):
    """The placed origins, the routed nets and the width of one slice."""
    layout, cell, width, pins, spec, report = build.generate(name, table=table)
    return width, report["nets"], {device.name: device.box for device in spec.devices}


# a raised rule reaches the solvers
@pytest.mark.parametrize("case, solver", [
    ("rules_extb_b_raised.json", "placement"),
    ("rules_mn_b_raised.json", "routing"),
])
def test_raised_rule_changes_layout(cases, case, solver, built):
    print(f"check: {case} changes the {solver} of lutra_buf_x1, so the solver reads the table it is given")
    kit = built.generated["lutra_buf_x1"]
    layout, cell, width, pins, spec, report = build.generate("lutra_buf_x1", table=rules.load(path=cases / case))
    before = {device.name: device.box for device in kit[4].devices}
    after = {device.name: device.box for device in spec.devices}
    changed = before != after or report["nets"] != kit[5]["nets"] or width != kit[2]
    print(f"  width {kit[2]} um against {width} um, nets changed: {report['nets'] != kit[5]['nets']}")
    assert changed


def test_rule_past_margin_stops_build(cases, tmp_path, capsys):
    print("check: the CLI given a table with Mn_e past the pair gap exits 2 naming the rule and writes no GDS")
    status = build.main(["lutra_buf_x1", "--out", str(tmp_path), "--rules", str(cases / "rules_mn_e_past_pair_gap.json")])
    error = capsys.readouterr().err
    print(f"  stderr: {error.strip()}")
    assert status == 2
    assert error.startswith("error: rule Mn_e (") and len(error.strip().splitlines()) == 1
    assert not list(tmp_path.rglob("*.gds"))


# the kit's own table gives the committed views
@pytest.mark.parametrize("name", list(SLICES))
def test_kit_table_gives_committed_lef(name, built):
    print(f"check: {name} built with the kit's rule table gives the committed lef/{name}.lef")
    assert built.lef(name).read_text() == (ROOT / "lef" / f"{name}.lef").read_text()
