"""Latch slice tests"""

import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, patched_builds, xor_area
from lutra import rules, template
from lutra.check import kit
from lutra.check.run import check_slice
from lutra.place import place
from lutra.route import Router
from lutra.slice import Part, Slice
from lutra.slices import SLICES, latch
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


# generators against their schematics
LATCHES = ["lutra_latch_ecl", "lutra_latch_e2cl"]
TERMINALS = {"npn13G2": ("C", "B", "E"), "rsil": ("PLUS", "MINUS"), "rppd": ("PLUS", "MINUS")}


def schematic_devices(name):
    """Devices of a hand-written schematic as {name: (kind, nets by terminal, parameters)}."""
    devices = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[0].upper() == "X":
            continue
        values = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        kind = nodes[-1]
        devices[words[0][1:]] = (kind, dict(zip(TERMINALS[kind], nodes)), values)
    return devices


def as_schematic(part):
    """A generator part as the schematic lists it: a folded load or a serpentine becomes its series strips."""
    if part.kind == "npn13G2":
        return {part.name: (part.kind, {key: part.pins[key] for key in ("C", "B", "E")},
                            {"Nx": str(part.size["Nx"])})}
    size = {"w": f"{part.size['w']:g}u", "l": f"{part.size['l']:g}u"}
    strips = part.size.get("strips", part.size.get("segments", 1))
    if strips == 1:
        return {part.name: (part.kind, dict(part.pins), size)}
    ends = [part.pins["PLUS"]] + [f"{part.name}_{index}" for index in range(1, strips)] + [part.pins["MINUS"]]
    return {f"{part.name}{chr(ord('A') + index)}": (part.kind, {"PLUS": ends[index], "MINUS": ends[index + 1]}, size)
            for index in range(strips)}


@pytest.mark.parametrize("name", LATCHES)
def test_parts_match_schematic(name):
    print(f"check: the parts of {name} are the devices, sizes and nets of its schematic")
    drawn = {}
    for part in SLICES[name]().parts:
        drawn.update(as_schematic(part))
    wanted = schematic_devices(name)
    print(f"  {len(drawn)} devices from the generator, {len(wanted)} in the schematic")
    assert sorted(drawn) == sorted(wanted)
    for device, value in wanted.items():
        assert drawn[device] == value, device


@pytest.mark.parametrize("name", LATCHES)
def test_ports_match_schematic(name):
    print(f"check: the ports of {name} are those of its schematic, in order")
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    header = next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert tuple(header[2:]) == SLICES[name]().ports


@pytest.mark.parametrize("name", LATCHES)
def test_net_classes(name):
    print(f"check: {name} weighs its ports and inner signal nets 100 and its common-emitter nodes 10")
    spec = SLICES[name]()
    inner = ["X", "X_N", "DF", "DF_N", "QF", "QF_N"] if name.endswith("e2cl") else []
    for net in ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"] + inner:
        assert spec.weight(net) == 100, net
    for net in ("SD", "SS", "SC"):
        assert spec.weight(net) == 10, net
    nets = {net for part in spec.parts for net in part.pins.values()}
    others = nets - set(spec.signal_nets) - {"SD", "SS", "SC"}
    print(f"  weight 1: {', '.join(sorted(others))}")
    assert all(spec.weight(net) == 1 for net in others)


# latch core
def test_core_prefixed():
    print("check: a prefixed core renames its parts and inner nets and joins its ports to the nets given")
    plain = latch.core("e2cl")
    master = latch.core("e2cl", "M", {"D": "DIN", "Q": "QM", "Q_N": "QM_N"})
    assert [part.name for part in master.parts] == ["M" + part.name for part in plain.parts]
    for part, original in zip(master.parts, plain.parts):
        for terminal, net in original.pins.items():
            expected = {"D": "DIN", "Q": "QM", "Q_N": "QM_N"}.get(net, net)
            if net not in latch.PORTS and net not in ("VB", "VCC", "VEE"):
                expected = "M" + net
            assert part.pins[terminal] == expected, f"{part.name}.{terminal}"
        assert part.above == ("M" + original.above if original.above else "")
    assert master.stacks == [[["M" + name for name in row] for row in stack] for stack in plain.stacks]
    assert master.mirrored == [("M" + first, "M" + second) for first, second in plain.mirrored]
    assert ("QM", "QM_N") in master.pairs and ("MX", "MX_N") in master.pairs
    assert master.emitter_nets == ["MSD", "MSS", "MSC"]
    print(f"  {len(master.parts)} parts, signal nets {', '.join(master.signal_nets)}")


@pytest.mark.parametrize("style, nets", [("cml", None), ("ECL", None), ("ecl", {"DATA": "D"})])
def test_core_refuses_garbled_request(style, nets):
    print(f"check: a core of style {style!r} with nets {nets} stops with one line")
    with pytest.raises(ValueError) as caught:
        latch.core(style, "", nets)
    print(f"  stopped with: {caught.value}")
    assert "\n" not in str(caught.value)


# drawn latches
@pytest.mark.parametrize("name", LATCHES)
def test_latch_built(name, built):
    print(f"check: {name} places and routes, every pair of nets with equal length, N one pitch above P")
    assert built.status == 0
    report = built.generated[name][-1]
    print(f"  {report['width_um']} um wide, {report['area_um2']} um2")
    for positive, negative in report["pairs"]:
        first, second = report["nets"][positive], report["nets"][negative]
        print(f"  {positive}/{negative}: {first['length_um']} um on {first['track']}, "
              f"{second['length_um']} um on {second['track']}")
        assert first["length_um"] == pytest.approx(second["length_um"], abs=1e-6)
        assert second["track"] - first["track"] == pytest.approx(template.PAIR_PITCH, abs=1e-6)


@pytest.mark.parametrize("name", LATCHES)
def test_latch_mirrored_parts(name, built):
    print(f"check: every mirrored pair of {name} stands at one height, mirror images about one axis per stack")
    _, _, _, _, spec, _ = built.generated[name]
    _, origins = built.placed[name]
    axes = {}
    for first, second in spec.mirrored:
        one, other = spec.device(first), spec.device(second)
        assert one.mirror != other.mirror
        assert origins[first][1] == pytest.approx(origins[second][1], abs=1e-9)
        left, right = spec.box(one).moved(*origins[first]), spec.box(other).moved(*origins[second])
        axis = (left.left + right.right) / 2
        assert (left.right + right.left) / 2 == pytest.approx(axis, abs=1e-9)
        stack = next(index for index, rows in enumerate(spec.stacks) if any(first in row for row in rows))
        axes.setdefault(stack, set()).add(round(axis, 4))
    print(f"  axes by stack: {axes}")
    assert all(len(found) == 1 for found in axes.values())


@pytest.mark.parametrize("name", LATCHES)
def test_latch_loads_over_their_transistor(name, built):
    print(f"check: each load of {name} stands centred over its own transistor")
    _, _, _, _, spec, _ = built.generated[name]
    _, origins = built.placed[name]
    for load in (device for device in spec.devices if device.part.above):
        under = spec.device(load.part.above)
        top, bottom = spec.box(load).moved(*origins[load.name]), spec.box(under).moved(*origins[under.name])
        assert load.pins["MINUS"] == under.pins["C"]
        assert top.center().x == pytest.approx(bottom.center().x, abs=template.GRID)
        assert top.bottom >= bottom.top - 1e-9


@pytest.mark.parametrize("name", LATCHES)
def test_latch_lanes(name, built):
    print(f"check: {name} takes D and CLK on their own lanes at the left edge and gives Q on the template's lanes")
    _, _, width, pins, spec, _ = built.generated[name]
    for net in spec.inputs + spec.outputs:
        left, bottom, right, top = pins[net][0]
        print(f"  {net}: {left:.2f} to {right:.2f} um at {(bottom + top) / 2:.2f} um")
        assert (bottom + top) / 2 == pytest.approx(spec.lane_y(net), abs=1e-6)
        assert left == 0 if net in spec.inputs else right == pytest.approx(width)
    assert (spec.lane_y("Q"), spec.lane_y("Q_N")) == (template.LANE_P, template.LANE_N)


# planted faults
SWAPS = {"latch_inputs_swapped_layout": False, "latch_inputs_swapped_schematic": True}


@pytest.mark.parametrize("fault, in_schematic", SWAPS.items())
def test_swap_fault_patch(fault, in_schematic, tmp_path):
    print(f"check: {fault}.patch applies to a copy and swaps data and clock of lutra_latch_ecl alone")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    for folder in ("lutra", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)

    # read the patched generator in a process of its own
    script = ("from lutra.slices import SLICES\n"
              "for name in ('lutra_latch_ecl', 'lutra_latch_e2cl'):\n"
              "    spec = SLICES[name]()\n"
              "    pins = {part.name: part.pins['B'] for part in spec.parts if part.kind == 'npn13G2'}\n"
              "    print(name, pins['QD1'], pins['QD2'], pins['QC1'], pins['QC2'], spec.lanes['D'], spec.lanes['CLK'])\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, check=True)
    print("  " + done.stdout.strip().replace("\n", "\n  "))
    lines = dict(line.split(" ", 1) for line in done.stdout.strip().splitlines())
    clean = {name: SLICES[name]() for name in lines}
    assert lines["lutra_latch_ecl"].split()[:4] == ["CLK", "CLK_N", "D", "D_N"]
    assert lines["lutra_latch_ecl"].split()[4:] == [str(clean["lutra_latch_ecl"].lanes[port]) for port in ("CLK", "D")]
    e2cl = clean["lutra_latch_e2cl"]
    pins = {part.name: part.pins["B"] for part in e2cl.parts if part.kind == "npn13G2"}
    assert lines["lutra_latch_e2cl"].split() == [pins["QD1"], pins["QD2"], pins["QC1"], pins["QC2"],
                                                 str(e2cl.lanes["D"]), str(e2cl.lanes["CLK"])]

    # the schematic follows only in the second fault
    patched = (tmp_path / "cells" / "lutra_latch_ecl.spice").read_text()
    clean_text = (ROOT / "cells" / "lutra_latch_ecl.spice").read_text()
    assert (patched != clean_text) == in_schematic
    if in_schematic:
        assert "XQD1 Q_N CLK SD" in patched and "XQC1 SD D SC" in patched


# mirror-symmetry fault in a cell where the constraint binds
@pytest.fixture(scope="module")
def symmetry_fault_builds(tmp_path_factory):
    """The two latches built from this checkout and from a copy with the symmetry fault applied."""
    patch = ROOT / "tests" / "faults" / "mirror_symmetry_dropped.patch"
    return patched_builds(tmp_path_factory.mktemp("symmetry"), patch, list(LATCHES))


@pytest.mark.parametrize("name", LATCHES)
def test_symmetry_fault_moves_latch(symmetry_fault_builds, name):
    print(f"check: without the mirror-symmetry constraint, {name} is drawn differently")
    clean, patched = symmetry_fault_builds
    area = xor_area(clean / "gds" / f"{name}.gds", patched / "gds" / f"{name}.gds")
    print(f"  {area:.3f} um2 differ")
    assert area > 0


@pytest.mark.parametrize("name", LATCHES)
def test_symmetry_fault_caught_in_latch(symmetry_fault_builds, name):
    print(f"check: the layout checker reports symmetry on {name} built without the constraint, and not on the clean one")
    clean, patched = symmetry_fault_builds
    table, figures = rules.load(), kit.load()
    found = {}
    for label, folder in (("clean", clean), ("patched", patched)):
        findings, line = check_slice(name, folder / "gds" / f"{name}.gds", folder / "nets" / f"{name}.json",
                                     table, figures)
        print(f"  {label}: {line}")
        found[label] = [finding for finding in findings if finding.check == "symmetry"]
    assert not found["clean"] and found["patched"]
