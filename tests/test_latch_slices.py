"""Latch slice tests"""

import klayout.db as db
import pytest

from lutra import rules, template
from lutra.place import place
from lutra.route import Router
from lutra.slice import Part, Slice
from lutra.solve import SolverError

WIDE_LOAD = {"w": 1.05, "l": 6.37, "strips": 4}


@pytest.fixture(scope="module")
def table():
    return rules.load()


# placement of a pair under wide loads
def loaded_pair(apart):
    parts = [
        Part("Q1", "npn13G2", {"Nx": 1}, {"B": "A", "C": "Y_N", "E": "S"}, 1.7),
        Part("Q2", "npn13G2", {"Nx": 1}, {"B": "A_N", "C": "Y", "E": "S"}, 1.7, mirror=True, apart=apart),
        Part("RL1", "rsil", dict(WIDE_LOAD), {"PLUS": "VCC", "MINUS": "Y_N"}, 1.7, mirror=True, above="Q1"),
        Part("RL2", "rsil", dict(WIDE_LOAD), {"PLUS": "VCC", "MINUS": "Y"}, 1.7, above="Q2"),
    ]
    return Slice("lutra_loaded", parts, [[["Q1", "Q2"], ["RL1", "RL2"]]],
                 mirrored=[("Q1", "Q2"), ("RL1", "RL2")], inputs=["A", "A_N"], outputs=["Y", "Y_N"])


def placed_boxes(spec, table):
    spec.build(db.Layout(), table)
    width, origins = place(spec, table)
    return {device.name: spec.box(device).moved(*origins[device.name]) for device in spec.devices}


def test_wide_loads_over_abutting_pair_stop(table):
    print("check: two 1.05 um rsil loads over an abutting Nx = 1 pair can't keep their gap, and placement stops")
    spec = loaded_pair(apart=False)
    spec.build(db.Layout(), table)
    with pytest.raises(SolverError) as caught:
        place(spec, table)
    print(f"  stopped with: {caught.value}")
    assert "INFEASIBLE" in str(caught.value)


def test_pair_set_apart_under_wide_loads(table):
    print("check: with the second transistor set apart, the pair and its loads keep the kit's gaps")
    boxes = placed_boxes(loaded_pair(apart=True), table)
    pair_gap = boxes["Q2"].left - boxes["Q1"].right
    load_gap = boxes["RL2"].left - boxes["RL1"].right
    print(f"  Q1 to Q2 {pair_gap:.3f} um (pSD.b {table['pSD_b']}), RL1 to RL2 {load_gap:.3f} um "
          f"(rsil gap {table.gap('rsil', 'rsil')})")
    assert pair_gap >= table["pSD_b"] - 1e-9
    assert load_gap >= table.gap("rsil", "rsil") - 1e-9
    for load, under in (("RL1", "Q1"), ("RL2", "Q2")):
        assert boxes[load].center().x == pytest.approx(boxes[under].center().x, abs=template.GRID)


def narrow_loads(spec):
    for part in spec.parts:
        if part.kind == "rsil":
            part.size = {"w": 0.7, "l": 6.41, "strips": 4}
            part.current = 1.0
    return spec


def test_pair_abuts_unless_set_apart(table):
    print("check: an Nx = 1 pair with narrow loads abuts when neither half is set apart")
    boxes = placed_boxes(narrow_loads(loaded_pair(apart=False)), table)
    print(f"  Q1 right {boxes['Q1'].right:.3f} um, Q2 left {boxes['Q2'].left:.3f} um")
    assert boxes["Q2"].left == pytest.approx(boxes["Q1"].right, abs=1e-9)


def test_pair_set_apart_keeps_psd_space(table):
    print("check: a half set apart never stands closer than pSD.b, even where its loads would allow it")
    boxes = placed_boxes(narrow_loads(loaded_pair(apart=True)), table)
    gap = boxes["Q2"].left - boxes["Q1"].right
    print(f"  Q1 to Q2 {gap:.3f} um, pSD.b {table['pSD_b']} um")
    assert gap == pytest.approx(table["pSD_b"], abs=1e-9)


# lanes
def test_lane_given_per_port():
    print("check: a port named in lanes crosses its edge there, the others on the template's lanes")
    spec = Slice("lutra_lanes", [], inputs=["A", "A_N", "B", "B_N"], outputs=["Y", "Y_N"],
                 lanes={"B": 21.6, "B_N": 23.04})
    heights = {net: spec.lane_y(net) for net in spec.inputs + spec.outputs}
    print(f"  {heights}")
    assert heights == {"A": template.LANE_P, "A_N": template.LANE_N, "B": 21.6, "B_N": 23.04,
                       "Y": template.LANE_P, "Y_N": template.LANE_N}


# stubs of a pair with no lane
def follower_pair(table):
    """A pair whose bases hang from followers at the right edge, with hand-set origins."""
    parts = [
        Part("Q1", "npn13G2", {"Nx": 1}, {"B": "MF", "C": "Y_N", "E": "S"}, 1.0),
        Part("Q2", "npn13G2", {"Nx": 1}, {"B": "MF_N", "C": "Y", "E": "S"}, 1.0, mirror=True),
        Part("QF1", "npn13G2", {"Nx": 2}, {"B": "A", "C": "VCC", "E": "MF"}, 1.0),
        Part("QF2", "npn13G2", {"Nx": 2}, {"B": "A_N", "C": "VCC", "E": "MF_N"}, 1.0, mirror=True),
    ]
    spec = Slice("lutra_followed", parts, [[["Q1", "Q2"]], [["QF1", "QF2"]]], pairs=[("MF", "MF_N")],
                 mirrored=[("Q1", "Q2"), ("QF1", "QF2")])
    spec.build(db.Layout(), table)
    origins = {"Q1": (6.0, 20.0), "Q2": (12.7, 20.0), "QF1": (33.0, 30.0), "QF2": (43.4, 30.0)}
    return Router(spec, table, 49.92, origins)


def test_stub_at_left_end(table):
    print("check: a pair with no lane whose stub can't fit at its right end takes it at its left end")
    router = follower_pair(table)
    reversed_tracks = 0
    for track in router.tracks("MF"):
        forward = router.pair_option("MF", "MF_N", track)
        backward = router.pair_option("MF", "MF_N", track, reverse=True)
        assert backward is not None
        short = min(backward.nets, key=lambda net: backward.length[net] - backward.stub[net])
        stub = backward.shapes[-1]
        leftmost = min(point.x for point in router.terminals[short])
        assert backward.length["MF"] == backward.length["MF_N"]
        assert stub[1] == short and stub[4] <= leftmost
        if forward is None:
            reversed_tracks += 1
    print(f"  {reversed_tracks} of {len(router.tracks('MF'))} tracks need the stub at the left end")
    assert reversed_tracks > 0
