"""Solver status tests"""

import klayout.db as db
import pytest

from conftest import single_line
from lutra import build, rules
from lutra.place import place
from lutra.route import route
from lutra.slice import Part, Slice
from lutra.slices import SLICES
from lutra.solve import SolverError

STATUSES = ("UNKNOWN", "MODEL_INVALID", "FEASIBLE", "INFEASIBLE", "OPTIMAL")


def status_of(error):
    message = str(error)
    print(f"  stopped with: {message}")
    assert single_line(message)
    assert ": solver status " in message
    return message.rsplit(" ", 1)[-1]


def made(name):
    spec = SLICES[name]()
    spec.build(db.Layout(), rules.load())
    return spec


# infeasible placement
def test_infeasible_placement():
    print("check: two parts that both mirror a third clash, and placement stops INFEASIBLE naming the cell")

    # Q2 and Q3 both mirror Q1 about the stack's centre line, so they would stand on one spot
    parts = [
        Part("Q1", "npn13G2", {"Nx": 1}, {"B": "A", "C": "Y_N", "E": "S"}, 1.0),
        Part("Q2", "npn13G2", {"Nx": 1}, {"B": "A_N", "C": "Y", "E": "S"}, 1.0, mirror=True),
        Part("Q3", "npn13G2", {"Nx": 1}, {"B": "B", "C": "Z", "E": "S"}, 1.0, mirror=True),
    ]
    spec = Slice("lutra_clash", parts, [[["Q1", "Q2", "Q3"]]], mirrored=[("Q1", "Q2"), ("Q1", "Q3")])
    table = rules.load()
    spec.build(db.Layout(), table)
    with pytest.raises(SolverError) as caught:
        place(spec, table)
    assert status_of(caught.value) == "INFEASIBLE"
    assert "lutra_clash" in str(caught.value)


# time-outs
def test_placement_time_out():
    print("check: placement of lutra_buf_x2 with a limit of 1e-9 stops with a status other than OPTIMAL")
    spec = made("lutra_buf_x2")
    with pytest.raises(SolverError) as caught:
        place(spec, rules.load(), seed=1, limit=1e-9)
    status = status_of(caught.value)
    assert status in STATUSES and status != "OPTIMAL"
    assert "placement of lutra_buf_x2" in str(caught.value)


def test_routing_time_out():
    print("check: routing of lutra_buf_x2 with a limit of 1e-9 stops with a status other than OPTIMAL")
    spec = made("lutra_buf_x2")
    table = rules.load()
    width, origins = place(spec, table)
    with pytest.raises(SolverError) as caught:
        route(spec, table, width, origins, seed=1, limit=1e-9)
    status = status_of(caught.value)
    assert status in STATUSES and status != "OPTIMAL"
    assert "routing of lutra_buf_x2" in str(caught.value)


def test_cli_time_out(tmp_path, capsys):
    print("check: the CLI with --limit 1e-9 exits 2 with one error line and writes no GDS")
    status = build.main(["lutra_buf_x2", "--out", str(tmp_path), "--limit", "1e-9"])
    error = capsys.readouterr().err
    print(f"  stderr: {error.strip()}")
    assert status == 2
    assert single_line(error)
    assert error.startswith("error: ") and "lutra_buf_x2" in error and "OPTIMAL" not in error
    assert not (tmp_path / "gds" / "lutra_buf_x2.gds").exists()
    assert not list(tmp_path.rglob("*.part"))
