"""Verilog and datasheet generator tests"""

import json
import re

import pytest

from conftest import ROOT, single_line, stops
from lutra import views
from lutra.characterise import liberty
from test_characterise import CASES, result_of, written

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
    slews, loads = views.grid_of(library)
    for cell, pins in liberty.read(library).items():
        ports = views.ports_of(ROOT / "cells" / f"{cell}.spice", cell)
        assert views.verilog(cell, ports, pins, slews, loads) == (ROOT / "verilog" / f"{cell}.v").read_text()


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
