"""Verilog and datasheet generator tests"""

import json
import re

import pytest

from conftest import ROOT, single_line, stops
from lutra import views
from lutra.characterise import liberty
from test_characterise import CASES, latch_library, latch_result, result_of, written

CELL = "lutra_buf_x1"
PORTS = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]


def fails(call):
    return stops(views.ViewError, call)


def specify(text):
    """Specify delays of a model: (input, output) -> (rise, fall)."""
    found = re.findall(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", text, re.M)
    return {(source, pin): (float(rise), float(fall)) for source, pin, rise, fall in found}


def model_of(path):
    slews, loads = views.grid_of(path)
    return views.verilog(CELL, PORTS, liberty.read(path)[CELL], slews, loads)


# Verilog
def test_verilog_nominal_point(tmp_path):
    result = result_of()
    print("check: the model of a written library carries cell_rise then cell_fall at 10 ps, 10 fF, "
          "which is row 1, column 0 of the 3 x 2 grid")
    model = model_of(written(tmp_path, result))
    delays = specify(model)
    for pin in ("Y", "Y_N"):
        rise = result["arcs"][pin]["rise"]["delay_ps"][1][0]
        fall = result["arcs"][pin]["fall"]["delay_ps"][1][0]
        print(f"  {pin}: rise {rise:.2f} ps, fall {fall:.2f} ps")
        assert delays[("A", pin)] == (rise, fall)
    assert delays == {("A", "Y"): (3.5, 5.5), ("A", "Y_N"): (3.6, 5.6)}


def test_verilog_hand_written_case():
    print("check: the hand-written case gives (A => Y) = (3.20, 5.20) and (A => Y_N) = (3.60, 5.60)")
    model = model_of(CASES / "small.lib")
    assert "    (A => Y) = (3.20, 5.20);" in model.splitlines()
    assert "    (A => Y_N) = (3.60, 5.60);" in model.splitlines()


def test_verilog_logic(tmp_path):
    print("check: Y follows A and Y_N its inverse, each unknown while A and A_N are equal")
    lines = model_of(written(tmp_path)).splitlines()
    assert "  assign Y = (A ^ A_N) ? A : 1'bx;" in lines
    assert "  assign Y_N = (A ^ A_N) ? ~A : 1'bx;" in lines
    assert "  input A, A_N, VB;" in lines and "  output Y, Y_N;" in lines


@pytest.mark.parametrize("function", ["A_N", "!A_N", "B", "A & A_N", ""])
def test_verilog_wrong_function(tmp_path, function):
    print(f"check: function {function!r} of a pin related to A fails")
    result = result_of()
    result["arcs"]["Y"]["function"] = function
    path = written(tmp_path, result)
    assert "is not the related pin or its inverse" in fails(lambda: model_of(path))


def test_verilog_no_nominal_point(tmp_path):
    print("check: a grid without 10 ps and 10 fF gives no specify delay")
    result = result_of()
    result["loads_ff"] = [5.0, 20.0]
    path = written(tmp_path, result)
    assert "no point at 10 ps, 10 fF" in fails(lambda: model_of(path))


def test_verilog_committed():
    print("check: the committed models are what the generator writes from the committed typical library")
    library = ROOT / "lib" / "lutra_tt.lib"
    for cell, found in liberty.read_library(library).items():
        ports = views.ports_of(ROOT / "cells" / f"{cell}.spice", cell)
        assert views.model_of(cell, ports, found, library) == (ROOT / "verilog" / f"{cell}.v").read_text()


# datasheet
def results_of(supply=None):
    typical, slow = result_of(supply), result_of(supply)
    slow.update(corner="slow", vdd=3.42, temp=85.0)
    slow["rate"] = dict(slow["rate"], largest_ghz=25.0)
    return {"tt": typical, "slow": slow}


def row(text, label):
    """Values of one datasheet row."""
    for line in text.splitlines():
        if line.startswith(label + "  "):
            return re.split(r"\s{2,}", line[len(label):].strip())
    raise AssertionError(f"no row {label!r}")


@pytest.mark.parametrize("supply", [{"!A": 1.25, "A": 1.0}, {"!A": 1.0, "A": 1.25},
                                    {"A": 1.25, "!A": 1.0}])
def test_datasheet_supply(supply):
    print(f"check: supply {supply} gives the larger state, 1.250 mA")
    text = views.datasheet(CELL, results_of(supply))
    assert row(text, "supply current (mA)") == ["1.250", "1.250"]


def test_datasheet_rows():
    print("check: the datasheet takes delays and slews at 10 ps, 10 fF, each in its own row, and the "
          "mean input capacitance")
    text = views.datasheet(CELL, results_of())
    assert "tt (3.6 V, 27 C)" in text and "slow (3.42 V, 85 C)" in text
    assert row(text, "A to Y delay, Y rise (ps)") == ["3.50", "3.50"]
    assert row(text, "A to Y delay, Y fall (ps)") == ["5.50", "5.50"]
    assert row(text, "A to Y_N delay, Y_N rise (ps)") == ["3.60", "3.60"]
    assert row(text, "Y_N fall slew (ps)") == ["4.60", "4.60"]
    assert row(text, "Y swing (mV)") == ["299", "299"]
    assert row(text, "Y_N swing (mV)") == ["301", "301"]
    assert row(text, "differential crossing after A rises (ps)") == ["5.50", "5.50"]
    assert row(text, "differential crossing after A falls (ps)") == ["5.25", "5.25"]
    assert row(text, "A capacitance (fF)") == ["10.40", "10.40"]
    assert row(text, "A_N capacitance (fF)") == ["10.90", "10.90"]
    assert row(text, "largest clock frequency (GHz)") == ["40", "25"]


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_datasheet_lacks_corner(corner):
    print(f"check: results without {corner} give no datasheet")
    results = results_of()
    del results[corner]
    assert "lack a corner" in fails(lambda: views.datasheet(CELL, results))


def test_datasheet_unknown_cell():
    print("check: a cell without a description gives no datasheet")
    assert "no description of lutra_nocell" in fails(lambda: views.datasheet("lutra_nocell", results_of()))


@pytest.mark.parametrize("figure", ["swing_mv", "rate", "supply_ma"])
def test_datasheet_lacks_figure(figure):
    print(f"check: results without {figure} fail with the generator's own error")
    results = results_of()
    del results["slow"][figure]
    assert figure in fails(lambda: views.datasheet(CELL, results))


# command line
def run_views(tmp_path, capsys, library=None, results=None):
    if library is None:
        library = written(tmp_path)
    if results is None:
        results = tmp_path / "results.json"
        results.write_text(json.dumps({CELL: results_of()}))
    argv = ["--lib", str(library), "--results", str(results), "--schematics", str(ROOT / "cells"),
            "--verilog", str(tmp_path / "verilog"), "--datasheets", str(tmp_path / "datasheets")]
    status = views.main(argv)
    captured = capsys.readouterr()
    print(f"  exit {status}: {(captured.out + captured.err).strip()}")
    return status, captured.err


def failed(tmp_path, capsys, **inputs):
    status, error = run_views(tmp_path, capsys, **inputs)
    assert status == 2 and single_line(error) and error.startswith("error: ")
    assert not (tmp_path / "verilog").exists() and not (tmp_path / "datasheets").exists()
    return error


def test_main_writes_views(tmp_path, capsys):
    print("check: the command writes the model and the datasheet of the one cell in the library")
    status, _ = run_views(tmp_path, capsys)
    assert status == 0
    model = (tmp_path / "verilog" / f"{CELL}.v").read_text()
    assert specify(model) == {("A", "Y"): (3.5, 5.5), ("A", "Y_N"): (3.6, 5.6)}
    assert "module lutra_buf_x1 (A, A_N, Y, Y_N, VB, VCC, VEE);" in model
    sheet = (tmp_path / "datasheets" / f"{CELL}.rst").read_text()
    assert row(sheet, "supply current (mA)") == ["1.250", "1.250"]


def test_main_missing_results(tmp_path, capsys):
    print("check: missing results fail")
    assert "no results" in failed(tmp_path, capsys, results=tmp_path / "none.json")


def test_main_garbled_results(tmp_path, capsys):
    print("check: results that are not JSON fail")
    assert "results_garbled.json" in failed(tmp_path, capsys, results=CASES / "results_garbled.json")


def test_main_results_lack_corner(tmp_path, capsys):
    print("check: results without the slow corner fail")
    results = tmp_path / "results.json"
    data = {CELL: results_of()}
    del data[CELL]["slow"]
    results.write_text(json.dumps(data))
    assert "lack a corner" in failed(tmp_path, capsys, results=results)


def test_main_results_lack_cell(tmp_path, capsys):
    print("check: results without the library's cell fail")
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"lutra_buf_x2": results_of()}))
    assert "no results for lutra_buf_x1" in failed(tmp_path, capsys, results=results)


def test_main_results_lack_figure(tmp_path, capsys):
    print("check: results without a figure fail with a one-line error")
    results = tmp_path / "results.json"
    data = {CELL: results_of()}
    del data[CELL]["tt"]["crossing_ps"]
    results.write_text(json.dumps(data))
    assert "crossing_ps" in failed(tmp_path, capsys, results=results)


def test_main_missing_library(tmp_path, capsys):
    print("check: a missing typical library fails")
    assert "none.lib" in failed(tmp_path, capsys, library=tmp_path / "none.lib")


def test_main_garbled_library(tmp_path, capsys):
    print("check: a library whose table holds a word fails")
    library = tmp_path / "garbled.lib"
    library.write_text((CASES / "small.lib").read_text().replace('"3.2, 4.2"', '"3.2, fast"'))
    assert "not a number" in failed(tmp_path, capsys, library=library)


# latches
LATCH_CELL = "lutra_latch_ecl"
LATCH_PORTS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
CHECK = re.compile(r"^\s*\$setuphold\((\w+) (\w+), (\w+) (\w+), ([-0-9.]+), ([-0-9.]+)\);$", re.M)


def latch_model(path, ports=LATCH_PORTS):
    return views.model_of(LATCH_CELL, ports, liberty.read_library(path)[LATCH_CELL], path)


def test_latch_verilog_hand_written_case():
    print("check: the latch case gives each arc's delays at 10 ps and 10 fF and each setup and hold at 10 ps "
          "on both pins, all from the last row and column of its 2 x 2 tables")
    model = latch_model(CASES / "latch.lib")
    assert specify(model) == {("CLK", "Q"): (4.90, 6.90), ("D", "Q"): (5.90, 5.00), ("CLK", "Q_N"): (5.00, 7.00),
                              ("D", "Q_N"): (5.40, 5.60)}
    checks = {(edge, data): (float(setup_value), float(hold_value))
              for _, _, edge, data, setup_value, hold_value in CHECK.findall(model)}
    assert checks == {("posedge", "D"): (1.5, 2.0), ("negedge", "D"): (1.6, 2.1)}
    assert {found[:2] for found in CHECK.findall(model)} == {("negedge", "CLK")}


def test_latch_verilog_logic():
    print("check: the latch stores D while CLK is high and CLK_N low, Q is the state and Q_N its inverse")
    lines = latch_model(CASES / "latch.lib").splitlines()
    for line in ("  input D, D_N, CLK, CLK_N, VB;", "  output Q, Q_N;", "  reg IQ;",
                 "  always @(D or D_N or CLK or CLK_N)", "    if (CLK && !CLK_N)",
                 "      IQ = (D ^ D_N) ? D : 1'bx;", "  assign Q = IQ;", "  assign Q_N = ~IQ;"):
        assert line in lines, line


def test_latch_verilog_written_library(tmp_path):
    result = latch_result()
    print("check: the model of a written latch library carries the tables' values at the nominal points")
    model = latch_model(latch_library(tmp_path, result))
    delays = specify(model)
    for pin in ("Q", "Q_N"):
        for arc in result["arcs"][pin]:
            assert delays[(arc["related"], pin)] == (round(arc["rise"]["delay_ps"][2][2], 2),
                                                     round(arc["fall"]["delay_ps"][2][2], 2))
    setup_rows, hold_rows = (result["constraints"][kind] for kind in ("setup_falling", "hold_falling"))
    checks = {edge: (float(setup_value), float(hold_value)) for _, _, edge, _, setup_value, hold_value in
              CHECK.findall(model)}
    assert checks == {"posedge": (setup_rows["rise"][1][1], hold_rows["rise"][1][1]),
                      "negedge": (setup_rows["fall"][1][1], hold_rows["fall"][1][1])}


@pytest.mark.parametrize("old, new, words", [
    ('function : "IQN";', 'function : "IQ2";', "is not IQ or IQN"),
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "lacks a setup or hold"),
    ('constrained_pin_transition;\n    index_1 ("5, 10");', 'constrained_pin_transition;\n    index_1 ("5, 20");',
     "no point at 10 ps on both pins"),
])
def test_latch_verilog_garbled(tmp_path, old, new, words):
    print(f"check: the latch case with {old.strip()!r} changed to {new.strip()!r} fails with '{words}'")
    text = (CASES / "latch.lib").read_text()
    assert old in text, old
    path = tmp_path / "latch.lib"
    path.write_text(text.replace(old, new, 1))
    assert words in fails(lambda: latch_model(path))


def test_latch_verilog_no_complement():
    print("check: a latch without its complement clock pin fails")
    ports = [port for port in LATCH_PORTS if port != "CLK_N"]
    assert "has no complement CLK_N" in fails(lambda: latch_model(CASES / "latch.lib", ports))


def latch_results():
    typical, slow = latch_result(), latch_result()
    slow.update(corner="slow", vdd=3.42, temp=85.0, output_levels_v={"Q": [3.22, 3.32], "Q_N": [3.22, 3.32]})
    return {"tt": typical, "slow": slow}


def test_latch_datasheet_hold_level():
    print("check: the datasheet gives the level that an output must not cross while it stands, 0.15 V under VCC")
    assert "neither output ever crosses VCC - 0.15 V" in views.datasheet(LATCH_CELL, latch_results())


@pytest.mark.parametrize("corner, levels, words", [
    ("tt", {"Q": [3.4, 3.5], "Q_N": [3.41, 3.5]}, "Q and Q_N have different logic levels"),
    ("slow", {"Q": [3.23, 3.33], "Q_N": [3.23, 3.33]}, "moves against VCC between corners")])
def test_latch_datasheet_hold_level_differs(corner, levels, words):
    print(f"check: output levels that differ between Q and Q_N, or move against VCC between corners, fail")
    results = latch_results()
    results[corner]["output_levels_v"] = levels
    assert words in fails(lambda: views.datasheet(LATCH_CELL, results))


def test_latch_datasheet_rows():
    result = latch_result()
    print("check: the latch datasheet gives each arc at 10 ps and 10 fF, setup and hold at 10 ps on both "
          "pins, the clock level, the capacitances and the largest clock amplitude")
    text = views.datasheet(LATCH_CELL, latch_results())
    clock = {arc["related"]: arc for arc in result["arcs"]["Q"]}
    assert row(text, "CLK to Q delay, Q rise (ps)") == [f"{clock['CLK']['rise']['delay_ps'][2][2]:.2f}"] * 2
    assert row(text, "D to Q delay, Q fall (ps)") == [f"{clock['D']['fall']['delay_ps'][2][2]:.2f}"] * 2
    assert row(text, "setup, D rise (ps)") == [f"{result['constraints']['setup_falling']['rise'][1][1]:+.2f}"] * 2
    assert row(text, "hold, D fall (ps)") == [f"{result['constraints']['hold_falling']['fall'][1][1]:+.2f}"] * 2
    assert row(text, "setup with 10 fF, D rise (ps)") == ["+10.61", "+10.61"]
    assert row(text, "hold with 10 fF, D fall (ps)") == ["-10.11", "-10.11"]
    assert row(text, "CLK high level (V)") == ["2.755", "2.755"]
    assert row(text, "CLK_N capacitance (fF)") == ["14.00", "14.00"]
    assert row(text, "supply current (mA)") == ["1.511", "1.511"]
    assert row(text, "held swing, D against the held value (mV)") == ["290", "290"]
    assert row(text, "largest clock amplitude (mV, single-ended)") == ["400", "400"]
    assert "CLK    input      L1" in text


def test_latch_datasheet_kind():
    print("check: gate results for a latch, and latch results for a gate, give no datasheet")
    assert "not those of a latch" in fails(lambda: views.datasheet(LATCH_CELL, results_of()))
    assert "not those of a gate" in fails(lambda: views.datasheet(CELL, latch_results()))


@pytest.mark.parametrize("figure", ["constraints", "crossing_ps", "capacitance_ff", "held_swing_mv"])
def test_latch_datasheet_lacks_figure(figure):
    print(f"check: latch results without {figure} fail with the generator's own error")
    results = latch_results()
    del results["tt"][figure]
    assert figure in fails(lambda: views.datasheet(LATCH_CELL, results))


def test_main_writes_latch_views(tmp_path, capsys):
    print("check: the command writes the latch's model and datasheet")
    results = tmp_path / "results.json"
    results.write_text(json.dumps({LATCH_CELL: latch_results()}))
    status, _ = run_views(tmp_path, capsys, library=latch_library(tmp_path), results=results)
    assert status == 0
    model = (tmp_path / "verilog" / f"{LATCH_CELL}.v").read_text()
    assert "module lutra_latch_ecl (D, D_N, CLK, CLK_N, Q, Q_N, VB, VCC, VEE);" in model
    assert len(CHECK.findall(model)) == 2
    assert "lutra_latch_ecl datasheet" in (tmp_path / "datasheets" / f"{LATCH_CELL}.rst").read_text()


@pytest.mark.parametrize("supply", [{"CLK & D": 1.52, "!CLK & D": 1.49}, {"!CLK & D": 1.52, "CLK & D": 1.49},
                                    {"CLK & D": 1.49, "!CLK & D": 1.52}])
def test_latch_datasheet_supply(supply):
    print(f"check: latch supply {supply} gives the larger state, 1.520 mA")
    results = latch_results()
    for result in results.values():
        result["supply_ma"] = dict(supply)
    assert row(views.datasheet(LATCH_CELL, results), "supply current (mA)") == ["1.520", "1.520"]
