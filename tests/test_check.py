"""Layout checker tests"""

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, patched_builds, xor_area
from lutra import rules, template
from lutra.check import CheckError, check_slice, kit
from lutra.check.__main__ import main
from lutra.slice import Drawing, draw_frame

WIDTH = 11.52
FAULT = ROOT / "tests" / "faults" / "mirror_symmetry_dropped.patch"


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def figures():
    return kit.load()


# test slices
def npn(layout, nx=1):
    """A stand-in for the kit's npn13G2 with its labels and pins, so that no PCell library is needed.

    Its pSD stands off centre, so that a copy in the same orientation is no mirror image.
    """
    cell = layout.create_cell(f"npn_stub_{nx}")
    shapes = {name: cell.shapes(layout.layer(*template.LAYERS[name]))
              for name in ("Metal1", "Metal1.pin", "Metal2", "Metal2.pin", "pSD", "TEXT")}
    for name, box in (("B", db.DBox(-1.0, -1.3, 1.0, -1.0)), ("C", db.DBox(-1.0, 1.0, 1.0, 1.3))):
        shapes["Metal1"].insert(box)
        shapes["Metal1.pin"].insert(box)
        shapes["TEXT"].insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    emitter = db.DBox(-0.7, -0.3, 0.7, 0.3)
    shapes["Metal2"].insert(emitter)
    shapes["Metal2.pin"].insert(emitter)
    shapes["TEXT"].insert(db.DText("E", db.DTrans(0, 0)))
    shapes["pSD"].insert(db.DBox(-1.6, -1.6, 2.0, 1.6))
    shapes["TEXT"].insert(db.DText("npn13G2", db.DTrans(0, 1.5)))
    shapes["TEXT"].insert(db.DText(f"Ae={nx}*1*0.07*0.90", db.DTrans(-1.0, -1.5)))
    return cell


class Sketch:
    """A slice drawn by a test: the template frame, and devices, wires and lanes added one by one."""

    def __init__(self, name="lutra_test", width=WIDTH):
        self.name, self.width = name, width
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.drawing = Drawing(self.layout, name, width)
        draw_frame(self.drawing)
        self.parts, self.ports, self.cells = [], {}, {}
        self.stacks, self.pairs, self.mirrored = [], [], []
        for port in ("VB", "VCC", "VEE"):
            self.ports[port] = {"current_ma": 0.0}

    def box(self, layer, left, bottom, right, top):
        self.drawing.cell.shapes(self.layout.layer(*template.LAYERS[layer])).insert(
            db.DBox(left, bottom, right, top))

    def device(self, name, x, y, nets, currents, mirror=False, nx=1):
        """An npn stand-in at (x, y), mirrored about its own centre line when asked."""
        if nx not in self.cells:
            self.cells[nx] = npn(self.layout, nx)
        trans = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
        self.drawing.cell.insert(db.DCellInstArray(self.cells[nx].cell_index(), trans))
        terminals = {terminal: {"net": nets[terminal], "current_ma": currents.get(terminal, 0.0)}
                     for terminal in ("B", "C", "E")}
        self.parts.append({"name": name, "kind": "npn13G2", "size": {"Nx": nx},
                           "current_ma": max(currents.values(), default=0.0), "terminals": terminals})

    def lane(self, net, edge, lane, length, current=0.05, width=0.4):
        """A port on its lane from one side edge, with its pin in the edge band."""
        left = 0 if edge == "left" else self.width - length
        self.box("Metal3", left, lane - width / 2, left + length, lane + width / 2)
        start = 0 if edge == "left" else self.width - template.EDGE_BAND
        self.drawing.pin(net, "Metal3", start, lane - width / 2, start + template.EDGE_BAND, lane + width / 2)
        self.ports[net] = {"current_ma": current, "edge": edge, "lane_um": lane}

    def description(self):
        return {"cell": self.name, "ports": self.ports, "parts": self.parts, "stacks": self.stacks,
                "pairs": self.pairs, "mirrored": self.mirrored}

    def write(self, folder):
        gds = Path(folder) / "gds" / f"{self.name}.gds"
        nets = Path(folder) / "nets" / f"{self.name}.json"
        gds.parent.mkdir(parents=True, exist_ok=True)
        nets.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        nets.write_text(json.dumps(self.description()))
        return gds, nets


def run(sketch, folder, table, figures, checks=None):
    """Findings of one sketch, each printed; checks narrows them to some kinds."""
    gds, nets = sketch.write(folder)
    findings, line = check_slice(sketch.name, gds, nets, table, figures)
    for finding in findings:
        print(f"  {finding.line(sketch.name)}")
    print(f"  {line}")
    kept = [finding for finding in findings if checks is None or finding.check in checks]
    return kept, line


def labelled(findings):
    return [f"{finding.check} {finding.subject}: {finding.text}" for finding in findings]


# the template frame alone
def test_empty_frame_is_clean(tmp_path, table, figures):
    print("check: an empty slice of rails, ring and VB has no finding")
    findings, line = run(Sketch(), tmp_path, table, figures)
    assert findings == []
    assert "0 findings" in line


# width and space
@pytest.mark.parametrize("layer, width, fails", [
    ("Metal1", 0.16, False), ("Metal1", 0.155, True),
    ("Metal2", 0.20, False), ("Metal2", 0.195, True),
    ("Metal3", 0.20, False), ("Metal3", 0.195, True),
])
def test_width(tmp_path, table, figures, layer, width, fails):
    print(f"check: a {width} um wire on {layer} {'fails' if fails else 'passes'} the width rule")
    sketch = Sketch()
    sketch.box(layer, 4.0, 20.0, 4.0 + width, 24.0)
    findings, _ = run(sketch, tmp_path, table, figures, {"width"})
    assert bool(findings) == fails
    if fails:
        assert f"{width:.3f} um" in findings[0].text and findings[0].subject.startswith(layer)


@pytest.mark.parametrize("layer, gap, fails", [
    ("Metal1", 0.18, False), ("Metal1", 0.175, True),
    ("Metal2", 0.21, False), ("Metal2", 0.205, True),
    ("Metal3", 0.21, False), ("Metal3", 0.205, True),
])
def test_space_of_two_wires(tmp_path, table, figures, layer, gap, fails):
    print(f"check: two narrow {layer} wires {gap} um apart {'fail' if fails else 'pass'}")
    sketch = Sketch()
    sketch.box(layer, 4.0, 20.0, 4.2, 24.0)
    sketch.box(layer, 4.2 + gap, 20.0, 4.4 + gap, 24.0)
    findings, _ = run(sketch, tmp_path, table, figures, {"space"})
    assert bool(findings) == fails


@pytest.mark.parametrize("gap, fails", [(0.21, False), (0.205, True)])
def test_space_within_one_net(tmp_path, table, figures, gap, fails):
    print(f"check: two fingers of one Metal2 shape, {gap} um apart and never merged, "
          f"{'fail' if fails else 'pass'}")
    sketch = Sketch()
    sketch.box("Metal2", 4.0, 20.0, 4.2, 24.0)
    sketch.box("Metal2", 4.2 + gap, 20.0, 4.4 + gap, 24.0)
    sketch.box("Metal2", 4.0, 24.0, 4.4 + gap, 24.2)
    findings, _ = run(sketch, tmp_path, table, figures, {"space"})
    assert bool(findings) == fails


@pytest.mark.parametrize("gap, run_length, fails", [
    (0.24, 2.0, False), (0.235, 2.0, True), (0.235, 1.0, False), (0.235, 1.01, True),
])
def test_space_beside_wide_metal(tmp_path, table, figures, gap, run_length, fails):
    print(f"check: a Metal3 wire {gap} um beside a 0.80 um wire over {run_length} um "
          f"{'fails' if fails else 'passes'} the wide-metal rule")
    sketch = Sketch()
    sketch.box("Metal3", 3.0, 20.0, 3.8, 24.0)
    sketch.box("Metal3", 3.8 + gap, 21.0, 4.1 + gap, 21.0 + run_length)
    findings, _ = run(sketch, tmp_path, table, figures, {"space"})
    assert bool(findings) == fails
    if fails:
        assert "wide metal" in findings[0].text


# via cuts
def via_case(sketch, size=0.19, endcap=0.05, side=0.005, x=5.0, y=20.0):
    """One Via2 with its Metal2 and Metal3: endcap enclosure left and right, side enclosure below and above."""
    half = size / 2
    for layer in ("Metal2", "Metal3"):
        sketch.box(layer, x - half - endcap, y - half - side, x + half + endcap, y + half + side)
    sketch.box("Via2", x - half, y - half, x + half, y + half)


@pytest.mark.parametrize("endcap, side, fails", [
    (0.05, 0.005, False), (0.045, 0.005, True), (0.05, 0.004, True),
])
def test_via_enclosure(tmp_path, table, figures, endcap, side, fails):
    print(f"check: a Via2 with endcap {endcap} um and side {side} um {'fails' if fails else 'passes'}")
    sketch = Sketch()
    via_case(sketch, endcap=endcap, side=side)
    findings, _ = run(sketch, tmp_path, table, figures, {"via"})
    assert bool(findings) == fails
    if fails:
        assert all("enclosure" in finding.text for finding in findings)


@pytest.mark.parametrize("size, fails", [(0.19, False), (0.195, True), (0.185, True)])
def test_via_size(tmp_path, table, figures, size, fails):
    print(f"check: a {size} um Via2 {'fails' if fails else 'passes'} the exact-size rule")
    sketch = Sketch()
    via_case(sketch, size=size)
    findings = [finding for finding in run(sketch, tmp_path, table, figures, {"via"})[0] if "square" in finding.text]
    assert bool(findings) == fails


@pytest.mark.parametrize("gap, fails", [(0.22, False), (0.215, True)])
def test_via_space(tmp_path, table, figures, gap, fails):
    print(f"check: two Via2 cuts {gap} um apart {'fail' if fails else 'pass'}")
    sketch = Sketch()
    for layer in ("Metal2", "Metal3"):
        sketch.box(layer, 4.0, 19.0, 6.0, 21.0)
    sketch.box("Via2", 4.5, 19.905, 4.69, 20.095)
    sketch.box("Via2", 4.69 + gap, 19.905, 4.88 + gap, 20.095)
    findings, _ = run(sketch, tmp_path, table, figures, {"via"})
    assert bool(findings) == fails


# edge band
@pytest.mark.parametrize("edge, inset, fails", [
    ("left", 1.44, False), ("left", 1.435, True), ("right", 1.44, False), ("right", 1.435, True),
])
def test_edge_band(tmp_path, table, figures, edge, inset, fails):
    print(f"check: a Metal2 wire {inset} um from the {edge} edge {'fails' if fails else 'passes'}")
    sketch = Sketch()
    left = inset if edge == "left" else WIDTH - inset - 0.4
    sketch.box("Metal2", left, 20.0, left + 0.4, 24.0)
    findings, _ = run(sketch, tmp_path, table, figures, {"edge"})
    assert bool(findings) == fails
    if fails:
        assert f"of the {edge} edge" in findings[0].text


def test_edge_band_lanes(tmp_path, table, figures):
    print("check: an input lane passes at the left edge, and the same lane fails at the right edge")
    sketch = Sketch()
    sketch.lane("A", "left", template.LANE_P, 3.0)
    sketch.box("Metal3", WIDTH - 3.0, template.LANE_N - 0.2, WIDTH, template.LANE_N + 0.2)
    findings, _ = run(sketch, tmp_path, table, figures, {"edge"})
    assert len(findings) == 1
    assert "right edge" in findings[0].text and findings[0].y == pytest.approx(template.LANE_N)


# symmetry
def pair(sketch, first, second, axis, y, nx=1, shift=0.0, rise=0.0, mirror=True):
    """Two stand-ins side by side, mirror images about axis; shift moves the second right, rise up."""
    def nets(name):
        return {"B": f"{name}_b", "C": f"{name}_c", "E": f"{name}_e"}

    sketch.device(first, axis - 2.2, y, nets(first), {}, nx=nx)
    sketch.device(second, axis + 2.2 + shift, y + rise, nets(second), {}, mirror=mirror, nx=nx)
    sketch.mirrored.append([first, second])


@pytest.mark.parametrize("rise, fails", [(0.001, False), (0.002, True), (-0.001, False), (-0.002, True)])
def test_symmetry_height(tmp_path, table, figures, rise, fails):
    print(f"check: a mirrored pair whose second half stands {rise:+} um higher {'fails' if fails else 'passes'}")
    sketch = Sketch()
    pair(sketch, "Q1", "Q2", 5.76, 20.0, rise=rise)
    sketch.stacks = [[["Q1", "Q2"]]]
    findings, _ = run(sketch, tmp_path, table, figures, {"symmetry"})
    assert bool(findings) == fails


@pytest.mark.parametrize("shift, fails", [(0.002, False), (0.003, True), (-0.002, False), (-0.003, True)])
def test_symmetry_axis_of_a_stack(tmp_path, table, figures, shift, fails):
    print(f"check: two mirrored pairs of one stack whose axes differ by {shift / 2:+} um "
          f"{'fail' if fails else 'pass'}")
    sketch = Sketch()
    pair(sketch, "Q1", "Q2", 5.76, 15.0, nx=1)
    pair(sketch, "Q3", "Q4", 5.76, 25.0, nx=2, shift=shift)
    sketch.stacks = [[["Q1", "Q2"], ["Q3", "Q4"]]]
    findings, _ = run(sketch, tmp_path, table, figures, {"symmetry"})
    assert bool(findings) == fails
    if fails:
        assert "axis" in findings[0].text


def test_symmetry_pairs_of_two_stacks(tmp_path, table, figures):
    print("check: mirrored pairs of two different stacks may stand on different axes")
    sketch = Sketch(width=23.04)
    pair(sketch, "Q1", "Q2", 5.76, 20.0, nx=1)
    pair(sketch, "Q3", "Q4", 16.32, 20.0, nx=2)
    sketch.stacks = [[["Q1", "Q2"]], [["Q3", "Q4"]]]
    findings, _ = run(sketch, tmp_path, table, figures, {"symmetry"})
    assert findings == []


def test_symmetry_same_orientation(tmp_path, table, figures):
    print("check: two halves drawn in the same orientation are no mirror images")
    sketch = Sketch()
    pair(sketch, "Q1", "Q2", 5.76, 20.0, mirror=False)
    sketch.stacks = [[["Q1", "Q2"]]]
    findings, _ = run(sketch, tmp_path, table, figures, {"symmetry"})
    assert len(findings) == 1 and "not mirror images" in findings[0].text


@pytest.mark.parametrize("rises", [(0.0, 0.003), (0.003, 0.0)])
def test_symmetry_largest_offset(tmp_path, table, figures, rises):
    print(f"check: the summary names the largest offset of two pairs, given as {rises}")
    sketch = Sketch(width=23.04)
    pair(sketch, "Q1", "Q2", 5.76, 20.0, nx=1, rise=rises[0])
    pair(sketch, "Q3", "Q4", 16.32, 20.0, nx=2, rise=rises[1])
    sketch.stacks = [[["Q1", "Q2"]], [["Q3", "Q4"]]]
    findings, line = run(sketch, tmp_path, table, figures, {"symmetry"})
    assert len(findings) == 1
    assert "largest mirror offset 0.0030 um" in line


# length matching
def lanes(sketch, lengths, edge="left", names=("A", "A_N")):
    for name, lane, length in zip(names, (template.LANE_P, template.LANE_N), lengths):
        sketch.lane(name, edge, lane, length)
    sketch.pairs.append(list(names))


@pytest.mark.parametrize("extra, fails", [(0.005, False), (0.006, True), (-0.005, False), (-0.006, True)])
def test_length_mismatch(tmp_path, table, figures, extra, fails):
    print(f"check: a pair whose N net is {extra:+} um longer {'fails' if fails else 'passes'}")
    sketch = Sketch()
    lanes(sketch, (4.0, 4.0 + extra))
    findings, _ = run(sketch, tmp_path, table, figures, {"length"})
    assert bool(findings) == fails
    if fails:
        assert f"mismatch {-extra:+.3f} um" in findings[0].text


def test_length_by_hand(tmp_path, table, figures):
    print("check: a lane with a column and a stub measures as counted by hand")
    sketch = Sketch()
    lanes(sketch, (4.0, 6.0))

    # A: lane 4.0 um, a 0.4 um Metal2 column from it 3.0 um down with a Via2 at each end of a
    # 0.4 um track that runs on 2.5 um to the right
    top, bottom = template.LANE_P, template.LANE_P - 3.0
    sketch.box("Metal2", 3.6, bottom - 0.2, 4.0, top + 0.2)
    sketch.box("Metal3", 3.6, bottom - 0.2, 6.3, bottom + 0.2)
    for y in (top, bottom):
        sketch.box("Via2", 3.705, y - 0.095, 3.895, y + 0.095)
    findings, _ = run(sketch, tmp_path, table, figures, {"length"})

    # lane: edge to the via at x 3.8; column 3.0; track from 3.8 to 6.3 less half its width
    by_hand = 3.8 + 3.0 + (6.3 - 0.2 - 3.8)
    # A_N: a lane of 6.0 um with no joint but its pin, to half its width from the end
    other = 6.0 - 0.2
    print(f"  by hand: A {by_hand:.3f} um, A_N {other:.3f} um")
    assert len(findings) == 1
    assert f"A {by_hand:.3f} um, A_N {other:.3f} um" in findings[0].text


def straight(sketch, total, y=26.56):
    """A_N on its lane, down a column at x 2.0 to a track at height y that runs on to make the total."""
    top = template.LANE_N
    sketch.lane("A_N", "left", top, 2.2)
    sketch.box("Metal2", 1.8, y - 0.2, 2.2, top + 0.2)
    for height in (top, y):
        sketch.box("Via2", 1.905, height - 0.095, 2.095, height + 0.095)
    run = total - 2.0 - (top - y)
    sketch.box("Metal3", 1.8, y - 0.2, 2.0 + run + 0.2, y + 0.2)


@pytest.mark.parametrize("short, fails", [(0.0, False), (0.005, False), (0.006, True)])
def test_length_loop(tmp_path, table, figures, short, fails):
    print(f"check: a net whose two columns meet on a plate below and each reach the track through their own "
          f"cut, against a straight net {short} um shorter, {'fails' if fails else 'passes'}")
    sketch = Sketch()
    sketch.lane("A", "left", template.LANE_P, 4.0)
    sketch.pairs.append(["A", "A_N"])

    # A: lane to x 3.8, 3.0 um down to a track at 30.12, and from it two columns 2.0 um down to a plate
    track, plate = template.LANE_P - 3.0, template.LANE_P - 5.0
    sketch.box("Metal2", 3.6, track - 0.2, 4.0, template.LANE_P + 0.2)
    sketch.box("Metal3", 3.6, track - 0.2, 7.4, track + 0.2)
    for x in (5.0, 7.0):
        sketch.box("Metal2", x - 0.2, plate - 0.2, x + 0.2, track + 0.2)
    sketch.box("Metal2", 4.8, plate - 0.2, 7.2, plate + 0.2)
    for x, y in ((3.8, template.LANE_P), (3.8, track), (5.0, track), (7.0, track)):
        sketch.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # lane, column, track to the far column and on to half its width from its end, both columns, plate
    by_hand = 3.8 + 3.0 + (7.0 - 3.8) + (7.4 - 0.2 - 7.0) + 2.0 + 2.0 + 2.0
    straight(sketch, by_hand - short)
    print(f"  by hand: A {by_hand:.3f} um, A_N {by_hand - short:.3f} um")
    findings, line = run(sketch, tmp_path, table, figures, {"length"})
    assert bool(findings) == fails
    if fails:
        assert f"A {by_hand:.3f} um, A_N {by_hand - short:.3f} um" in findings[0].text
    else:
        assert f"largest length mismatch {short:+.3f} um on A/A_N" in line


def test_length_touching_columns(tmp_path, table, figures):
    print("check: two columns of one net that touch side by side join at no length")
    sketch = Sketch()
    sketch.lane("A", "left", template.LANE_P, 4.0)
    sketch.pairs.append(["A", "A_N"])

    # A: lane to x 3.8 and 3.0 um down; a second column 0.39 um to the right overlaps its foot and
    # runs 2.0 um further down to a track that runs on 5.0 um
    middle, bottom = template.LANE_P - 3.0, template.LANE_P - 5.0
    sketch.box("Metal2", 3.6, middle - 0.2, 4.0, template.LANE_P + 0.2)
    sketch.box("Metal2", 3.99, bottom - 0.2, 4.39, middle + 0.2)
    sketch.box("Metal3", 3.99, bottom - 0.2, 4.19 + 5.0 + 0.2, bottom + 0.2)
    for x, y in ((3.8, template.LANE_P), (4.19, bottom)):
        sketch.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    by_hand = 3.8 + 3.0 + 2.0 + 5.0
    straight(sketch, by_hand)
    print(f"  by hand: A and A_N {by_hand:.3f} um")
    findings, line = run(sketch, tmp_path, table, figures, {"length"})
    assert findings == []
    assert "largest length mismatch +0.000 um on A/A_N" in line


@pytest.mark.parametrize("order", [(0.01, 0.02), (0.02, 0.01)])
def test_length_largest_mismatch(tmp_path, table, figures, order):
    print(f"check: the summary names the larger mismatch of two pairs, given as {order}")
    sketch = Sketch()
    lanes(sketch, (4.0, 4.0 + order[0]), "left", ("A", "A_N"))
    lanes(sketch, (4.0, 4.0 + order[1]), "right", ("Y", "Y_N"))
    findings, line = run(sketch, tmp_path, table, figures, {"length"})
    assert len(findings) == 2
    worst = "A/A_N" if order[0] > order[1] else "Y/Y_N"
    assert f"largest length mismatch -0.020 um on {worst}" in line


# current density
def emitters(sketch, name, y, currents, width, x=(2.5, 5.5, 8.5)):
    """Stand-ins whose emitters share one Metal2 wire of the given width, each with its own current."""
    for index, (current, at) in enumerate(zip(currents, x)):
        nets = {"B": f"{name}{index}_b", "C": f"{name}{index}_c", "E": name}
        sketch.device(f"{name}{index}", at, y, nets, {"E": current})
    sketch.box("Metal2", x[0], y - width / 2, x[len(currents) - 1], y + width / 2)


@pytest.mark.parametrize("width, fails", [(0.5, False), (0.495, True)])
def test_wire_current(tmp_path, table, figures, width, fails):
    print(f"check: 1.0 mA on a {width} um Metal2 wire {'fails' if fails else 'passes'} JMAX (2 mA/um)")
    sketch = Sketch()
    emitters(sketch, "S", 20.0, (2.0, 1.0), width)
    findings, _ = run(sketch, tmp_path, table, figures, {"current"})
    assert bool(findings) == fails


def test_wire_current_by_hand(tmp_path, table, figures):
    print("check: the current across each part of a wire is the smaller sum of the two sides, as by hand")
    sketch = Sketch()

    # 1.0 mA, 0.3 mA and 0.5 mA on one 0.35 um wire, widened to 0.80 um right of the middle one
    emitters(sketch, "S", 20.0, (1.0, 0.3, 0.5), 0.35)
    sketch.box("Metal2", 5.5, 19.6, 8.5, 20.4)
    findings, _ = run(sketch, tmp_path, table, figures, {"current"})
    left = min(1.0, 0.3 + 0.5)
    print(f"  by hand: {left:.3f} mA across the 0.350 um part, which allows {0.35 * 2.0:.3f} mA, "
          f"and {min(1.0 + 0.3, 0.5):.3f} mA across the 0.800 um part")
    assert labelled(findings) == [f"current S Metal2: {left:.3f} mA across 0.350 um, "
                                  f"JMAX 2.00 mA/um allows {0.35 * 2.0:.3f} mA"]


@pytest.mark.parametrize("necks", [(0.45, 0.40), (0.40, 0.45)])
def test_wire_current_narrowest_neck(tmp_path, table, figures, necks):
    print(f"check: of two necks of one wire, {necks} um wide, the narrower one is reported")
    sketch = Sketch()
    emitters(sketch, "S", 20.0, (2.0, 1.0), 0.8, x=(2.5, 8.5))
    sketch.box("Metal2", 2.5, 19.6, 8.5, 20.4)
    layer = sketch.layout.layer(*template.LAYERS["Metal2"])
    region = db.Region(sketch.drawing.cell.shapes(layer))
    for left, neck in zip((4.0, 6.0), necks):
        region -= db.Region(db.DBox(left, 19.6 + neck, left + 0.5, 20.4).to_itype(sketch.layout.dbu))
    sketch.drawing.cell.shapes(layer).clear()
    sketch.drawing.cell.shapes(layer).insert(region)
    findings, _ = run(sketch, tmp_path, table, figures, {"current"})
    assert labelled(findings) == ["current S Metal2: 1.000 mA across 0.400 um, JMAX 2.00 mA/um allows 0.800 mA"]
    assert findings[0].x == pytest.approx(4.25 if necks[0] < necks[1] else 6.25)


@pytest.mark.parametrize("current, fails", [(1.6, False), (1.62, True)])
def test_stacked_wires_share(tmp_path, table, figures, current, fails):
    print(f"check: {current} mA on stacked 0.40 um Metal2 and Metal3 wires, shared by conductance, "
          f"{'fails' if fails else 'passes'}")
    sketch = Sketch()
    emitters(sketch, "S", 20.0, (1.7, current), 0.4, x=(2.5, 8.5))
    for layer in ("Metal2", "Metal3"):
        sketch.box(layer, 1.7, 19.8, 9.3, 20.2)
    for first in (1.845, 7.515):
        for step in range(5):
            x = first + 0.41 * step
            sketch.box("Via2", x - 0.095, 19.905, x + 0.095, 20.095)

    # Metal2 and Metal3 have the same sheet resistance, so each wire takes half the current.
    findings, _ = run(sketch, tmp_path, table, figures, {"current"})
    share = current / 2
    print(f"  by hand: {share:.3f} mA on each wire against {0.4 * 2.0:.3f} mA")
    assert bool(findings) == fails
    if fails:
        assert {finding.subject for finding in findings} == {"S Metal2", "S Metal3"}
        assert all(f"{share:.3f} mA across 0.400 um" in finding.text for finding in findings)


@pytest.mark.parametrize("current, fails", [(0.8, False), (0.81, True)])
def test_via_current(tmp_path, table, figures, current, fails):
    print(f"check: {current} mA through two Via2 cuts {'fails' if fails else 'passes'} JMAX (0.4 mA per cut)")
    sketch = Sketch()
    sketch.device("Q0", 3.0, 20.0, {"B": "b0", "C": "c0", "E": "S"}, {"E": 2.0})
    sketch.device("Q1", 8.0, 20.0, {"B": "b1", "C": "c1", "E": "S"}, {"E": current})
    sketch.box("Metal3", 2.2, 19.6, 8.8, 20.4)

    # two cuts on the left emitter and three on the right one
    for x in (2.795, 3.205, 7.59, 8.0, 8.41):
        sketch.box("Via2", x - 0.095, 19.905, x + 0.095, 20.095)
    findings, _ = run(sketch, tmp_path, table, figures, {"current"})
    assert bool(findings) == fails
    if fails:
        assert labelled(findings) == [f"current S Via2: {current:.3f} mA through 2 cuts, "
                                      f"JMAX 0.40 mA per cut allows 0.800 mA"]


@pytest.mark.parametrize("widths", [(0.45, 0.40), (0.40, 0.45)])
def test_current_highest(tmp_path, table, figures, widths):
    print(f"check: the summary names the higher current density of two wires, {widths} um wide")
    sketch = Sketch()
    emitters(sketch, "S", 15.0, (2.0, 1.0), widths[0], x=(2.5, 5.5))
    emitters(sketch, "T", 25.0, (2.0, 1.0), widths[1], x=(2.5, 5.5))
    findings, line = run(sketch, tmp_path, table, figures, {"current"})
    assert len(findings) == 2
    worst = "S" if widths[0] < widths[1] else "T"
    assert f"highest current 1.25 x JMAX on {worst} Metal2" in line


def test_kit_figures():
    print("check: the kit's JMAX figures are read as the process specification gives them")
    figures = kit.load()
    print(f"  {figures.jmax}")
    assert figures.jmax == {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Via1": 0.4, "Via2": 0.4}


@pytest.mark.parametrize("text", ["", "LAYER Metal1\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n"])
def test_kit_figure_missing(tmp_path, text):
    print("check: a tech LEF without a layer's current density stops the checker")
    path = tmp_path / "tech.lef"
    path.write_text(text)
    with pytest.raises(CheckError) as caught:
        kit.load(path)
    print(f"  stopped with: {caught.value}")
    assert "DCCURRENTDENSITY" in str(caught.value) or "RPERSQ" in str(caught.value)


@pytest.mark.parametrize("layer, value", [("Metal2", "2.5"), ("Via1", "0.39")])
def test_kit_figure_differs(tmp_path, layer, value):
    print(f"check: a tech LEF that gives {layer} a JMAX of {value}, not the template's, stops the checker")
    text = rules.kit_root().joinpath(kit.TECH_LEF).read_text()
    block = re.search(rf"^LAYER {layer}\s*$.*?^END {layer}\s*$", text, re.M | re.S)
    changed = re.sub(r"DCCURRENTDENSITY AVERAGE [0-9.]+", f"DCCURRENTDENSITY AVERAGE {value}", block.group(0))
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(block.group(0), changed))
    with pytest.raises(CheckError) as caught:
        kit.load(path)
    print(f"  stopped with: {caught.value}")
    assert f"DCCURRENTDENSITY {value} for {layer}" in str(caught.value)
    assert f"template's JMAX {template.JMAX[layer]:g}" in str(caught.value)


def test_kit_figures_match_template():
    print("check: the checker's JMAX figures are the template's, which the generator sizes by")
    assert kit.load().jmax == {layer: template.JMAX[layer] for layer in kit.LAYERS}


# inputs
def broken(tmp_path, damage):
    sketch = Sketch("lutra_gap", width=3.84)
    gds, nets = sketch.write(tmp_path)
    damage(gds, nets)
    return gds, nets


@pytest.mark.parametrize("case", ["no GDS", "garbled GDS", "truncated GDS", "no description",
                                  "garbled description", "description without parts", "other cell"])
def test_bad_input_fails(tmp_path, table, figures, case, capsys):
    print(f"check: {case} stops the checker, and the command exits 2")
    damage = {
        "no GDS": lambda gds, nets: gds.unlink(),
        "garbled GDS": lambda gds, nets: gds.write_bytes(b"\x00\x06\x00\x02garbled" * 40),
        "truncated GDS": lambda gds, nets: gds.write_bytes(gds.read_bytes()[:300]),
        "no description": lambda gds, nets: nets.unlink(),
        "garbled description": lambda gds, nets: nets.write_text("{\"cell\": \"lutra_gap\", "),
        "description without parts": lambda gds, nets: nets.write_text(json.dumps(
            {key: value for key, value in json.loads(nets.read_text()).items() if key != "parts"})),
        "other cell": lambda gds, nets: nets.write_text(nets.read_text().replace("lutra_gap", "lutra_tail")),
    }[case]
    gds, nets = broken(tmp_path, damage)
    with pytest.raises(CheckError) as caught:
        check_slice("lutra_gap", gds, nets, table, figures)
    print(f"  stopped with: {caught.value}")
    assert "lutra_gap" in str(caught.value)
    assert main([str(tmp_path), "lutra_gap"]) == 2
    assert "error: lutra_gap" in capsys.readouterr().out


def test_command_exit(tmp_path, capsys):
    print("check: the command exits 0 on a clean slice and 1 on a finding, with one line per finding")
    Sketch("lutra_gap", width=3.84).write(tmp_path)
    assert main([str(tmp_path), "lutra_gap"]) == 0
    sketch = Sketch("lutra_gap", width=3.84)
    sketch.box("Metal2", 1.0, 20.0, 1.4, 24.0)
    sketch.write(tmp_path)
    assert main([str(tmp_path), "lutra_gap"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "lutra_gap edge Metal2 unnamed at (1.200, 22.000) um" in output


def test_untraceable_net_fails(tmp_path, table, figures):
    print("check: a port with no pin is reported and the nets are not judged")
    sketch = Sketch()
    sketch.ports["A"] = {"current_ma": 0.05, "edge": "left", "lane_um": template.LANE_P}
    findings, _ = run(sketch, tmp_path, table, figures)
    assert any(finding.check == "trace" and "port A has no pin" in finding.text for finding in findings)


# the planted fault
@pytest.fixture(scope="module")
def fault_builds(tmp_path_factory):
    """The two buffers built from this checkout and from a copy with the fault patch applied."""
    return patched_builds(tmp_path_factory.mktemp("fault"), FAULT, ["lutra_buf_x1", "lutra_buf_x2"])


@pytest.mark.parametrize("name", ["lutra_buf_x1", "lutra_buf_x2"])
def test_fault_moves_the_pairs(fault_builds, name):
    print(f"check: with the mirror-symmetry constraint dropped, {name} is drawn differently")
    clean, patched = fault_builds
    area = xor_area(clean / "gds" / f"{name}.gds", patched / "gds" / f"{name}.gds")
    print(f"  {area:.3f} um2 differ")
    assert area > 0


def test_fault_caught(fault_builds, table, figures):
    print("check: make check-layout reports symmetry on the buffers built with the fault")
    _, patched = fault_builds
    found = []
    for name in ("lutra_buf_x1", "lutra_buf_x2"):
        findings, line = check_slice(name, patched / "gds" / f"{name}.gds", patched / "nets" / f"{name}.json",
                                     table, figures)
        print(f"  {line}")
        found += [finding for finding in findings if finding.check == "symmetry"]
    assert found


# findings held open by the open list
def edge_finding(tmp_path):
    sketch = Sketch("lutra_gap", width=3.84)
    sketch.box("Metal2", 1.0, 20.0, 1.4, 24.0)
    sketch.write(tmp_path)


def open_list(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("# open items\ntodo:other  a row of the project's own\n" + text)
    return str(path)


@pytest.mark.parametrize("row, code", [
    ("check:lutra_gap:edge  the column is known to stand in the band\n", 0),
    ("check:lutra_*:edge:unnamed  the column is known to stand in the band\n", 0),
    ("check:lutra_gap:current  another check\n", 1),
    ("check:lutra_tail:edge  another cell\n", 1),
    ("check:lutra_gap:edge:VCC  another net\n", 1),
])
def test_open_row_holds_a_finding(tmp_path, capsys, row, code):
    print(f"check: with the row {row.split()[0]} the command exits {code}")
    edge_finding(tmp_path)
    assert main([str(tmp_path), "lutra_gap", "--pending", open_list(tmp_path, row)]) == code
    output = capsys.readouterr().out
    assert ("[open: " in output) == (code == 0)


def test_open_rows_in_both_orders(tmp_path, capsys):
    print("check: the first row that holds a finding is named, whichever order the rows stand in")
    edge_finding(tmp_path)
    rows = ["check:lutra_gap:edge  first reason\n", "check:lutra_gap:edge:unnamed  second reason\n"]
    for order in (rows, rows[::-1]):
        assert main([str(tmp_path), "lutra_gap", "--pending", open_list(tmp_path, "".join(order))]) == 1
        output = capsys.readouterr()
        assert f"[open: {order[0].split(None, 1)[1].strip()}]" in output.out
        assert "nothing fails under the open row" in output.err


def test_open_row_with_nothing_under_it_fails(tmp_path, capsys):
    print("check: a row naming a clean slice must be removed, and the command exits 1")
    Sketch("lutra_gap", width=3.84).write(tmp_path)
    pending_path = open_list(tmp_path, "check:lutra_gap:edge  no longer true\n")
    assert main([str(tmp_path), "lutra_gap", "--pending", pending_path]) == 1
    assert "nothing fails under the open row check:lutra_gap:edge" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    (None, "no open list"),
    ("check:lutra_gap  one part\n", "is not check:CELL:CHECK"),
    ("check:lutra_gap:edge:A:B  five parts\n", "is not check:CELL:CHECK"),
    ("check::edge  empty cell\n", "is not check:CELL:CHECK"),
    ("check:lutra_gap:edge\n", "gives no reason"),
])
def test_open_list_garbled_or_missing(tmp_path, capsys, text, words):
    print(f"check: an open list with {words!r} stops the command with exit 2")
    Sketch("lutra_gap", width=3.84).write(tmp_path)
    pending_path = str(tmp_path / "missing") if text is None else open_list(tmp_path, text)
    assert main([str(tmp_path), "lutra_gap", "--pending", pending_path]) == 2
    assert words in capsys.readouterr().err


def test_clean_run_never_names_a_check(tmp_path, capsys):
    print("check: a clean slice's output holds no check's name, so a fault's says can name one")
    Sketch("lutra_gap", width=3.84).write(tmp_path)
    assert main([str(tmp_path), "lutra_gap", "--pending", open_list(tmp_path, "")]) == 0
    output = capsys.readouterr()
    for check in ("symmetry", "length", "current", "edge", "width", "space", "via", "trace"):
        assert check not in output.out + output.err
