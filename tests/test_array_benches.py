"""Abutment array bench tests"""

import importlib.util
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, failed_main, set_value, stops
from test_benches import MIRROR, VBE, rsil

spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches/array/array.py")
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)

CONFIG = tomllib.loads((ROOT / "signoff/lutra.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}


@pytest.fixture(scope="module")
def logs(cases):
    folder = cases / "benches"
    return {kind: (folder / f"array_{kind}_run.txt").read_text() for kind in array.KINDS}


def limit(row, bound="max"):
    value = ROWS[row][bound]
    print(f"  {row}: {bound} {value} {ROWS[row]['unit']}")
    return value


def dropped(text, state, name):
    """Remove one printed value from the block of one state marker."""
    head, marker, rest = text.partition(f"state {state}\n")
    pattern = re.compile(rf"^{re.escape(name)} = .*\n", re.M)
    assert marker and pattern.search(rest), f"no {name} in state {state}"
    return head + marker + pattern.sub("", rest, count=1)


def edited(text, edits):
    for state, name, value in edits:
        text = set_value(text, state, name, value)
    return text


# benches and rows
def test_every_array_has_a_bench_with_rows():
    print("check: every array [[cell]] names a [[bench]] whose deck instantiates the array and has own rows, "
          "unless signoff/pending holds its bench open")
    benches = {bench["name"]: bench for bench in CONFIG["bench"]}
    pending = (ROOT / "signoff/pending").read_text()
    held = {cell["name"] for cell in CONFIG["cell"] if cell["name"].endswith("_array")
            and re.search(rf"^lutra:logic:{cell['name']}/bench\s", pending, re.M)}
    arrays = [cell for cell in CONFIG["cell"] if cell["name"].endswith("_array") and cell["name"] not in held]
    print(f"  held open: {', '.join(sorted(held))}")
    assert len(arrays) == 11
    assert held == {"lutra_div2_ecl_array", "lutra_div2_e2cl_array"}
    assert not any(cell["bench"] in benches for cell in CONFIG["cell"] if cell["name"] in held)
    for cell in arrays:
        bench = benches[cell["bench"]]
        deck = (ROOT / bench["deck"]).read_text()
        assert re.search(rf"^XDUT .* {cell['name']}$", deck, re.M), f"{bench['deck']} has no {cell['name']}"
        rows = [row for row in CONFIG["spec"] if row["figure"].startswith(f"{bench['name']}.")]
        print(f"  {cell['name']}: bench {bench['name']}, rows {', '.join(row['name'] for row in rows)}")
        assert rows and not any(row.get("stretch") for row in rows)


# signal arrays
def test_cml_from_log(logs):
    print("check: the case gives least swing 298 mV, level 2 mV, joined 1 mV, share 0.446 %, supply 0.5 %")
    values = array.figures(logs["cml"], "cml")
    assert values == pytest.approx({
        "swing_min_mv": 298.0, "level_error_mv": 2.0, "joined_error_mv": 1.0,
        "share_error_pct": 100 * (0.300 / (0.896 / 3) - 1), "supply_error_pct": 0.5, "supply_ma": 3.015,
    })


def test_follower_from_log(logs):
    print("check: a follower array has no share figure, and its supply is judged in phase only")
    values = array.figures(logs["follower"], "follower")
    assert "share_error_pct" not in values
    assert values == pytest.approx({
        "swing_min_mv": 298.0, "level_error_mv": 2.0, "joined_error_mv": 1.0,
        "supply_error_pct": 0.5, "supply_ma": 6.03,
    })


def test_latch_outputs_by_net(logs):
    print("check: with --net q the script reads q0, xdut.q1 and q")
    text = re.sub(r"v\(y", "v(q", logs["cml"]).replace("v(xdut.y1", "v(xdut.q1")
    assert array.figures(text, "cml", net="q") == array.figures(logs["cml"], "cml")
    stops(array.ArrayError, lambda: array.figures(text, "cml"))


@pytest.mark.parametrize("low, inside", [(3.351, False), (3.349, True), (3.239, False), (3.241, True)])
def test_swing_just_past_its_limits(logs, low, inside):
    swing = 3.6 - low
    print(f"check: every output swinging {1e3 * swing:.0f} mV is {'inside' if inside else 'outside'} the row")
    edits = []
    for state, high_first in (("hh", True), ("ll", False)):
        pair = (3.6, low) if high_first else (low, 3.6)
        for name, value in zip(("v(y0)", "v(y0_n)", "v(xdut.y1)", "v(xdut.y1_n)", "v(y)", "v(y_n)"), pair * 3):
            edits.append((state, name, value))
    values = array.figures(edited(logs["cml"], edits), "cml")
    assert values["swing_min_mv"] == pytest.approx(1e3 * swing)
    met = limit("buf_x1_array_swing", "min") <= values["swing_min_mv"] <= limit("buf_x1_array_swing", "max")
    assert met == inside


@pytest.mark.parametrize("name, value", [("v(y0)", 3.2969), ("v(xdut.y1_n)", 3.6031)])
def test_level_just_past_its_limit(logs, name, value):
    print(f"check: {name} 3.1 mV off the lone slice in state ll fails the level row")
    values = array.figures(set_value(logs["cml"], "ll", name, value), "cml")
    assert values["level_error_mv"] == pytest.approx(3.1)
    assert values["level_error_mv"] > limit("buf_x1_array_level")


@pytest.mark.parametrize("left, joined, worst", [(3.3005, 3.601, 1.0), (3.301, 3.6005, 1.0)])
def test_level_takes_the_worst_output_in_both_orders(logs, left, joined, worst):
    print(f"check: Y0 at {left} V and Y1_N at {joined} V in state ll give a level error of {worst} mV")
    text = edited(logs["cml"], [("hh", "v(y0_n)", 3.3), ("ll", "v(y0)", left), ("hl", "v(y0_n)", 3.3),
                                ("lh", "v(y0)", 3.3), ("ll", "v(xdut.y1_n)", joined), ("hh", "v(xdut.y1)", 3.6)])
    assert array.figures(text, "cml")["level_error_mv"] == pytest.approx(worst)


def test_level_of_joined_outputs_is_not_judged_when_opposed(logs):
    print("check: the joined outputs at mid level while opposed are no level error")
    text = edited(logs["cml"], [("hl", "v(xdut.y1)", 3.45), ("hl", "v(xdut.y1_n)", 3.45)])
    assert array.figures(text, "cml")["level_error_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(3.4531, 3.451), (3.451, 3.4531)])
def test_joined_takes_the_worst_state_in_both_orders(logs, first, second):
    print(f"check: joined Y1 at {first} V in hl and at {second} V in lh give 3.1 mV, past the row")
    text = edited(logs["cml"], [("hl", "v(xdut.y1)", first), ("lh", "v(xdut.y1_n)", second)])
    values = array.figures(text, "cml")
    assert values["joined_error_mv"] == pytest.approx(3.1)
    assert values["joined_error_mv"] > limit("buf_x1_array_joined")


def balanced(logs):
    """The CML case with every slice swinging exactly 300 mV."""
    return edited(logs["cml"], [("hh", "v(y0_n)", 3.3), ("hl", "v(y0_n)", 3.3), ("ll", "v(y0)", 3.3),
                                ("lh", "v(y0)", 3.3), ("hh", "v(xdut.y1)", 3.6), ("ll", "v(xdut.y1_n)", 3.6),
                                ("hl", "v(xdut.y1)", 3.45), ("lh", "v(xdut.y1_n)", 3.45)])


def test_balanced_slices_have_no_share_error(logs):
    print("check: three slices of 300 mV each give a share error of 0")
    assert array.figures(balanced(logs), "cml")["share_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("apart, slice_name", [(0.00335, "middle"), (-0.00335, "right")])
def test_share_just_past_its_limit_for_either_slice(logs, apart, slice_name):
    print(f"check: the {slice_name} slice 3.35 mV stronger when opposed is 1.1 % over a third, past the row")
    text = edited(balanced(logs), [("hl", "v(xdut.y1)", 3.45 + apart / 2), ("hl", "v(xdut.y1_n)", 3.45 - apart / 2)])
    values = array.figures(text, "cml")
    own = 0.300 + apart if slice_name == "middle" else 0.300 - apart
    assert own > 0.3
    assert values["share_error_pct"] == pytest.approx(100 * (own / 0.9 - 1 / 3) * 3, rel=1e-6)
    assert values["share_error_pct"] > limit("buf_x1_array_share")


def test_share_takes_the_low_inputs_too(logs):
    print("check: a left slice 3.3 mV short with its inputs low gives 0.73 %, and with them high too")
    low = array.figures(edited(balanced(logs), [("ll", "v(y0)", 3.3033), ("lh", "v(y0)", 3.3033)]), "cml")
    high = array.figures(edited(balanced(logs), [("hh", "v(y0_n)", 3.3033), ("hl", "v(y0_n)", 3.3033)]), "cml")
    assert low["share_error_pct"] == pytest.approx(high["share_error_pct"])
    assert low["share_error_pct"] == pytest.approx(100 * (1 - 0.2967 / (0.8967 / 3)))


@pytest.mark.parametrize("first, second", [(3.033e-3, 3.0e-3), (3.0e-3, 2.967e-3)])
def test_supply_just_past_its_limit_in_either_state(logs, first, second):
    print(f"check: supplies of {first} A in hh and {second} A in ll against 3 x 1 mA give 1.1 %, past the row")
    text = edited(logs["cml"], [("hh", "i(vsup)", first), ("ll", "i(vsup)", second)])
    values = array.figures(text, "cml")
    assert values["supply_error_pct"] == pytest.approx(1.1)
    assert values["supply_error_pct"] > limit("buf_x1_array_supply")
    assert values["supply_ma"] == pytest.approx(1e3 * max(first, second))


def test_follower_supply_is_not_judged_when_opposed(logs):
    print("check: the wired-OR followers draw 3 % more while opposed, which is no supply error")
    assert array.figures(logs["follower"], "follower")["supply_error_pct"] == pytest.approx(0.5)


def test_a_dead_left_slice_fails_swing_level_and_share(logs):
    print("check: a left slice that never switches fails swing, level and share")
    text = edited(balanced(logs), [("ll", "v(y0)", 3.6), ("ll", "v(y0_n)", 3.6), ("lh", "v(y0)", 3.6),
                                   ("lh", "v(y0_n)", 3.6), ("hh", "v(y0_n)", 3.6), ("hl", "v(y0_n)", 3.6)])
    values = array.figures(text, "cml")
    print(f"  {values}")
    assert values["swing_min_mv"] < limit("buf_x1_array_swing", "min")
    assert values["level_error_mv"] > limit("buf_x1_array_level")
    assert values["share_error_pct"] > limit("buf_x1_array_share")


@pytest.mark.parametrize("kind", ["cml", "follower"])
@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state lh\n", "state hx\n"), "no state lh"),
    (lambda text: dropped(text, "hh", "v(xdut.y1_n)"), "a missing joined output"),
    (lambda text: set_value(text, "hl", "v(y0)", "3.6e+0x"), "a value that is not a number"),
    (lambda text: set_value(text, "ll", "i(vsup)", "nan"), "a value of nan"),
    (lambda text: set_value(text, "hh", "i(vsup1)", "0"), "a lone slice that draws nothing"),
    (lambda text: text.replace("state ll\n", "state hh\n"), "a state printed twice"),
    (lambda text: "", "an empty log"),
])
def test_garbled_signal_log_fails(logs, tmp_path, capsys, kind, edit, what):
    print(f"check: a {kind} log with {what} stops")
    text = edit(logs[kind])
    stops(array.ArrayError, lambda: array.figures(text, kind))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(array, [kind, str(path)], capsys)


# a follower clocking a divider
def test_chain_from_log(logs):
    print("check: the case gives least swing 298 mV, level 1 mV, clock 1 mV, supply 0.2 % of 5.01 mA")
    assert array.figures(logs["chain"], "chain") == pytest.approx({
        "swing_min_mv": 298.0, "level_error_mv": 1.0, "clock_error_mv": 1.0, "supply_error_pct": 0.2,
        "supply_ma": 5.01})


def test_every_chain_row_reads_its_figure():
    print("check: each chain bench has a row for every figure that the script prints, with the array rows' limits")
    for stem in ("ef1_div2_ecl", "ef2_div2_e2cl"):
        bench = f"array_{stem}"
        rows = {ROWS[name]["figure"].split(".")[1]: ROWS[name] for name in ROWS
                if ROWS[name]["figure"].startswith(f"{bench}.")}
        print(f"  {bench}: {', '.join(sorted(rows))}")
        assert set(rows) == {"swing_min_mv", "level_error_mv", "clock_error_mv", "supply_error_pct"}
        assert (rows["swing_min_mv"]["min"], rows["swing_min_mv"]["max"]) == (250, 360)
        assert rows["level_error_mv"]["max"] == rows["clock_error_mv"]["max"] == 3
        assert rows["supply_error_pct"]["max"] == 1


@pytest.mark.parametrize("state, name, value, swing", [
    ("h1", "v(q)", 3.5489, 248.9), ("h0", "v(q_n)", 3.5489, 248.9),
    ("l1", "v(q)", 3.5489, 248.9), ("l0", "v(q_n)", 3.5529, 250.9)])
def test_chain_swing_past_its_limit_at_either_clock(logs, state, name, value, swing):
    print(f"check: {name} at {value} V in state {state} gives a least swing of {swing} mV")
    values = array.figures(set_value(logs["chain"], state, f"{name}[last]", value), "chain")
    assert values["swing_min_mv"] == pytest.approx(swing)
    met = limit("ef1_div2_ecl_array_swing", "min") <= values["swing_min_mv"]
    assert met == (swing >= 250)


@pytest.mark.parametrize("array_value, lone_value", [(3.3031, 3.3), (3.3, 3.3031)])
def test_chain_level_just_past_its_limit_in_both_orders(logs, array_value, lone_value):
    print(f"check: Q at {array_value} V against the lone Q at {lone_value} V in state l0 fails the level row")
    text = edited(logs["chain"], [("l0", "v(q)[last]", array_value), ("l0", "v(ql)[last]", lone_value)])
    values = array.figures(text, "chain")
    assert values["level_error_mv"] == pytest.approx(3.1)
    assert values["level_error_mv"] > limit("ef1_div2_ecl_array_level")


@pytest.mark.parametrize("state, name, value, error", [
    ("h1", "v(xdut.clk_n)[last]", 2.4559, 2.9), ("l0", "v(clkl)[last]", 2.4561, 3.1)])
def test_chain_clock_either_side_of_its_limit(logs, state, name, value, error):
    print(f"check: {name} at {value} V in state {state} gives a clock error of {error} mV")
    values = array.figures(set_value(logs["chain"], state, name, value), "chain")
    assert values["clock_error_mv"] == pytest.approx(error)
    assert (values["clock_error_mv"] > limit("ef1_div2_ecl_array_clock")) == (error > 3)


@pytest.mark.parametrize("first, second", [(5.0551e-3, 5.01e-3), (5.01e-3, 4.9449e-3)])
def test_chain_supply_just_past_its_limit_in_either_state(logs, first, second):
    print(f"check: supplies of {first} A in h1 and {second} A in l1 against the lone 5 mA give 1.1 %, past the row")
    text = edited(logs["chain"], [("h1", "i(vsup)[last]", first), ("l1", "i(vsup)[last]", second)])
    values = array.figures(text, "chain")
    assert values["supply_error_pct"] == pytest.approx(1.102, abs=1e-3)
    assert values["supply_error_pct"] > limit("ef1_div2_ecl_array_supply")


def test_a_chain_whose_divider_never_holds_fails(logs):
    print("check: a divider that falls back to one state whatever was set fails swing and level")
    text = edited(logs["chain"], [("h1", "v(q)[last]", 3.3), ("h1", "v(q_n)[last]", 3.6),
                                  ("l1", "v(q)[last]", 3.3), ("l1", "v(q_n)[last]", 3.6)])
    values = array.figures(text, "chain")
    print(f"  {values}")
    assert values["swing_min_mv"] < limit("ef1_div2_ecl_array_swing", "min")
    assert values["level_error_mv"] > limit("ef1_div2_ecl_array_level")


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state l1\n", "state lx\n"), "no state l1"),
    (lambda text: dropped(text, "h0", "v(xdut.clk)[last]"), "a missing clock at the joint"),
    (lambda text: set_value(text, "l0", "v(q)[last]", "3.3e+0x"), "a value that is not a number"),
    (lambda text: set_value(text, "h1", "i(vsup1)[last]", "0"), "a lone pair that draws nothing"),
    (lambda text: text.replace("state h1\n", "state h0\n"), "a state printed twice"),
    (lambda text: "", "an empty log"),
])
def test_garbled_chain_log_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a chain log with {what} stops")
    text = edit(logs["chain"])
    stops(array.ArrayError, lambda: array.figures(text, "chain"))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(array, ["chain", str(path)], capsys)


# tail array
def test_tail_from_log(logs):
    print("check: 1.004 mA on T0 and 1.996 mA on T against 1 mA give 0.4 % in share and against the lone tail")
    assert array.figures(logs["tail"], "tail") == pytest.approx(
        {"share_error_pct": 0.4, "tail_error_pct": 0.4, "array_ma": 3.0})


@pytest.mark.parametrize("left, pair", [(1.011e-3, 2.0e-3), (0.989e-3, 2.0e-3), (1.0e-3, 2.022e-3),
                                        (1.0e-3, 1.978e-3)])
def test_tail_just_past_its_limit_on_either_net(logs, left, pair):
    print(f"check: T0 at {left} A and T at {pair} A give 1.1 % against the lone tail, past the row")
    text = edited(logs["tail"], [("op", "i(vt0)", left), ("op", "i(vt)", pair)])
    values = array.figures(text, "tail")
    assert values["tail_error_pct"] == pytest.approx(1.1)
    assert values["tail_error_pct"] > limit("tail_array_current")


@pytest.mark.parametrize("left, pair, worst", [(1.033e-3, 2.0e-3, 2.2), (0.967e-3, 2.0e-3, 2.2)])
def test_tail_share_past_its_limit_in_both_senses(logs, left, pair, worst):
    print(f"check: T0 at {left} A beside T at {pair} A is {worst} % off a third, past the row")
    text = edited(logs["tail"], [("op", "i(vt0)", left), ("op", "i(vt)", pair)])
    share = array.figures(text, "tail")["share_error_pct"]
    assert share == pytest.approx(100 * abs(left / ((left + pair) / 3) - 1))
    assert share > limit("tail_array_share")


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state op\n", ""), "no marker"),
    (lambda text: dropped(text, "op", "i(vt)"), "no current on T"),
    (lambda text: set_value(text, "op", "i(vt0)", "1.0e-3mA"), "a value that is not a number"),
    (lambda text: set_value(text, "op", "i(vtl)", "0"), "a lone tail of zero"),
    (lambda text: set_value(text, "op", "i(vtl)", "-1e-3"), "a lone tail of the wrong sign"),
    (lambda text: edited(text, [("op", "i(vt0)", 0), ("op", "i(vt)", 0)]), "an array that carries nothing"),
])
def test_garbled_tail_log_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a tail array log with {what} stops")
    text = edit(logs["tail"])
    stops(array.ArrayError, lambda: array.figures(text, "tail"))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(array, ["tail", str(path)], capsys)


# bias array
def test_bias_from_log(logs):
    print("check: VB 0.5 mV off and one tail 0.2 % high give those figures, and the untrimmed supply")
    assert array.figures(logs["bias"], "bias") == pytest.approx(
        {"vb_error_mv": 0.5, "tail_error_pct": 0.2, "supply_error_pct": 0.0, "supply_ma": 3.39})


@pytest.mark.parametrize("up, down", [(1.0946, 0.997), (1.092, 0.9944)])
def test_vb_just_past_its_limit_at_either_trim(logs, up, down):
    print(f"check: VB at {up} V trimmed up and {down} V trimmed down is 2.6 mV off, past the row")
    text = edited(logs["bias"], [("up", "v(vb)", up), ("down", "v(vb)", down)])
    values = array.figures(text, "bias")
    assert values["vb_error_mv"] == pytest.approx(2.6)
    assert values["vb_error_mv"] > limit("bias_array_vb")


@pytest.mark.parametrize("edits", [
    [("up", "i(vt1)", 1.2132e-3)],
    [("down", "i(vt3)", 0.7912e-3)],
])
def test_bias_tail_just_past_its_limit_on_any_tail(logs, edits):
    print(f"check: {edits[0][1]} 1.1 % off the lone tail at trim {edits[0][0]} fails the row")
    values = array.figures(edited(logs["bias"], edits), "bias")
    assert values["tail_error_pct"] == pytest.approx(1.1)
    assert values["tail_error_pct"] > limit("bias_array_tail")


@pytest.mark.parametrize("state, current", [("up", 3.42729e-3), ("down", 3.35271e-3)])
def test_bias_supply_just_past_its_limit_at_either_trim(logs, state, current):
    print(f"check: an array supply of {current} A at trim {state} is 1.1 % off 3 x 1.13 mA, past the row")
    values = array.figures(set_value(logs["bias"], state, "i(vsup)", current), "bias")
    assert values["supply_error_pct"] == pytest.approx(1.1)
    assert values["supply_error_pct"] > limit("bias_array_supply")
    assert values["supply_ma"] == pytest.approx(3.39)


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state down\n", ""), "no trimmed-down state"),
    (lambda text: dropped(text, "up", "i(vt2)"), "a missing tail"),
    (lambda text: set_value(text, "0", "v(vb)", "1.045V"), "a value that is not a number"),
    (lambda text: set_value(text, "up", "i(vsup1)", "-1.13e-3"), "a lone supply of the wrong sign"),
    (lambda text: set_value(text, "down", "i(vtl)", "inf"), "an infinite lone tail"),
])
def test_garbled_bias_log_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a bias array log with {what} stops")
    text = edit(logs["bias"])
    stops(array.ArrayError, lambda: array.figures(text, "bias"))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(array, ["bias", str(path)], capsys)


# script
def test_unknown_kind_fails(logs):
    print("check: a kind that the script does not know stops")
    stops(array.ArrayError, lambda: array.figures(logs["cml"], "mux"))


def test_script_without_log_fails(tmp_path, capsys, monkeypatch):
    print("check: the array script stops without a log and without SIGNOFF_DIR")
    failed_main(array, ["cml", str(tmp_path / "run.log")], capsys)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    failed_main(array, ["cml"], capsys)


def test_script_reads_signoff_dir(logs, tmp_path, capsys, monkeypatch):
    print("check: run from signoff, the array script reads run.log in SIGNOFF_DIR and prints six figures")
    (tmp_path / "run.log").write_text(logs["cml"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert array.main(["cml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == ["swing_min_mv = 298.0000", "level_error_mv = 2.0000", "joined_error_mv = 1.0000",
                                "share_error_pct = 0.4464", "supply_error_pct = 0.5000", "supply_ma = 3.0150"]


# hand calculation
TOLERANCE = 0.05


def reference_resistor():
    """RREF of lutra_bias as its schematic lists the strips."""
    strips = re.findall(r"^XRREF\S* \S+ \S+ \S+ rsil w=(\S+)u l=(\S+)u$",
                        (ROOT / "cells/lutra_bias.spice").read_text(), re.M)
    assert len(strips) == 5, f"expected five RREF strips, found {len(strips)}"
    return sum(rsil(float(w), float(l)) for w, l in strips)


@pytest.fixture(scope="module")
def schematic_array(tmp_path_factory):
    """array_buf_x1 on the schematics at tt, 27 C, 3.6 V, run by signoff sim."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("sim")
    command = ["signoff", "sim", "signoff/lutra.toml", "array_buf_x1", "--schematic", "--corner", "tt",
               "--at", "temp=27", "--at", "vdd=3.6", "-j", "1", "--out", str(out)]
    print(f"\nrunning {' '.join(command)}")
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(process.stdout + process.stderr)
    assert process.returncode in (0, 1), f"signoff sim exited {process.returncode}"
    posts = list((out / "spec" / "array_buf_x1").glob("*/post.log"))
    assert len(posts) == 1, f"expected one run of array_buf_x1, found {len(posts)}"
    return {name: float(value) for name, value in (line.split(" = ") for line in posts[0].read_text().splitlines())}


def test_array_supply_by_hand(schematic_array):
    single_ma = 1e3 * MIRROR * VBE / reference_resistor()
    expected_ma = 3 * single_ma
    measured_ma = schematic_array["supply_ma"]
    print(f"check: lutra_buf_x1_array supply {measured_ma:.4f} mA against 3 x {single_ma:.4f} mA "
          f"= {expected_ma:.4f} mA by hand (RREF {reference_resistor():.1f} ohm)")
    assert measured_ma == pytest.approx(expected_ma, rel=TOLERANCE)
    assert schematic_array["supply_error_pct"] < 1
