"""Divider slice tests"""

import klayout.db as db
import pytest

from conftest import ROOT, patched_builds, single_line, xor_area
from lutra import arrays, rules, template
from lutra.check import kit
from lutra.check.run import check_slice
from lutra.place import FloorplanError, place
from lutra.slices import SLICES, div2, latch
from test_latch_slices import as_schematic, schematic_devices

DIVIDERS = ["lutra_div2_ecl", "lutra_div2_e2cl"]
LONE = {"lutra_div2_ecl": "lutra_latch_ecl", "lutra_div2_e2cl": "lutra_latch_e2cl"}


@pytest.fixture(scope="module")
def table():
    return rules.load()


def header(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return tuple(next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt"))[2:])


# generators against their schematics
@pytest.mark.parametrize("name", DIVIDERS)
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


@pytest.mark.parametrize("name", DIVIDERS)
def test_ports_match_schematic(name):
    print(f"check: the ports of {name} are those of its schematic, in order")
    assert header(name) == SLICES[name]().ports == ("CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE")


@pytest.mark.parametrize("name", DIVIDERS)
def test_core_placed_twice(name):
    print(f"check: {name} is the latch core twice, master M and slave S, with the divider's nets")
    spec = SLICES[name]()
    style = name.rsplit("_", 1)[1]
    master, slave = latch.core(style, "M", div2.MASTER), latch.core(style, "S", div2.SLAVE)
    assert spec.parts == master.parts + slave.parts
    assert spec.stacks == master.stacks + slave.stacks
    assert spec.mirrored == master.mirrored + slave.mirrored
    assert [prefix for prefix, _ in spec.solved] == ["M", "S"]
    assert {generator().name for _, generator in spec.solved} == {LONE[name]}
    pins = {part.name: part.pins["B"] for part in spec.parts if part.kind == "npn13G2"}
    data = "QFD" if style == "e2cl" else "QD"
    assert [pins[f"M{data}1"], pins[f"M{data}2"], pins["MQC1"], pins["MQC2"]] == ["Q_N", "Q", "CLK", "CLK_N"]
    assert [pins[f"S{data}1"], pins[f"S{data}2"], pins["SQC1"], pins["SQC2"]] == ["MQ", "MQ_N", "CLK_N", "CLK"]
    print(f"  {len(spec.parts)} parts in {len(spec.stacks)} stacks, pairs {spec.pairs}")
    assert spec.pairs[:3] == [("CLK", "CLK_N"), ("Q", "Q_N"), ("MQ", "MQ_N")]
    assert spec.signal_nets[:6] == ["CLK", "CLK_N", "Q", "Q_N", "MQ", "MQ_N"]


# drawn dividers
@pytest.mark.parametrize("name", DIVIDERS)
def test_divider_built(name, built):
    print(f"check: {name} places and routes, every pair with equal length, N one pitch above P")
    assert built.status == 0
    report = built.generated[name][-1]
    print(f"  {report['width_um']} um wide, {report['area_um2']} um2")
    for positive, negative in report["pairs"]:
        first, second = report["nets"][positive], report["nets"][negative]
        assert first["length_um"] == pytest.approx(second["length_um"], abs=1e-6)
        assert second["track"] - first["track"] == pytest.approx(template.PAIR_PITCH, abs=1e-6)


@pytest.mark.parametrize("name", DIVIDERS)
def test_solved_core_reused(name, built):
    print(f"check: within every stack, master and slave keep the x offsets of the lone {LONE[name]}")
    _, _, _, _, spec, _ = built.generated[name]
    _, origins = built.placed[name]
    _, lone = built.placed[LONE[name]]
    for stack in SLICES[LONE[name]]().stacks:
        names = [part for row in stack for part in row]
        wanted = [round(lone[part][0] - lone[names[0]][0], 3) for part in names]
        for prefix in ("M", "S"):
            found = [round(origins[prefix + part][0] - origins[prefix + names[0]][0], 3) for part in names]
            assert found == wanted, f"{prefix} stack of {names[0]}"
    order = sorted(range(len(spec.stacks)), key=lambda index: origins[spec.stacks[index][0][0]][0])
    print(f"  stacks from the left: {[spec.stacks[index][-1][0] for index in order]}")


@pytest.mark.parametrize("name", DIVIDERS)
def test_divider_lanes(name, built):
    print(f"check: {name} takes CLK at the left edge and gives Q at the right edge, both on the template's lanes")
    _, _, width, pins, spec, _ = built.generated[name]
    for net, edge in (("CLK", 0), ("CLK_N", 0), ("Q", width), ("Q_N", width)):
        left, bottom, right, top = pins[net][0]
        print(f"  {net}: {left:.2f} to {right:.2f} um at {(bottom + top) / 2:.2f} um")
        assert (left if edge == 0 else right) == pytest.approx(edge)
    for positive, negative in (("CLK", "CLK_N"), ("Q", "Q_N")):
        assert (spec.lane_y(positive), spec.lane_y(negative)) == (template.LANE_P, template.LANE_N)
        assert sum(pins[positive][0][1::2]) / 2 == pytest.approx(template.LANE_P)


def test_ecl_outputs_bridged(built):
    print("check: Q, Q_N, MQ and MQ_N of lutra_div2_ecl take the other core's data bases on a second track")
    _, _, _, _, spec, _ = built.generated["lutra_div2_ecl"]
    assert set(spec.split) == {"Q", "Q_N", "MQ", "MQ_N"}
    assert spec.split["Q"] == ("MQD2",) and spec.split["MQ"] == ("SQD1",)
    report = built.generated["lutra_div2_ecl"][-1]
    for net in spec.split:
        print(f"  {net}: own track {report['nets'][net]['track']} um, {report['nets'][net]['length_um']} um long")
    assert not SLICES["lutra_div2_e2cl"]().split


@pytest.mark.parametrize("name", DIVIDERS)
def test_checker_finds_no_symmetry_or_length_fault(name, built):
    print(f"check: the layout checker finds every mirrored pair of {name} symmetric and every pair equally long")
    findings, line = check_slice(name, built.gds(name), built.out / "nets" / f"{name}.json", rules.load(), kit.load())
    print(f"  {line}")
    assert not [finding for finding in findings if finding.check in ("trace", "symmetry", "length", "edge")]


# arrays
@pytest.fixture(scope="module")
def array_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    names = DIVIDERS + list(arrays.CHAINS)
    print(f"\nbuilding the arrays of {', '.join(names)} into {out}")
    assert arrays.main([*names, "--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("name", DIVIDERS + list(arrays.CHAINS))
def test_array_ports_match_schematic(name, array_build, built):
    cell = name if name in arrays.CHAINS else arrays.array_name(name)
    print(f"check: the LEF of {cell} has the ports of its schematic and the width of its slices side by side")
    text = (array_build / "lef" / f"{cell}.lef").read_text()
    pins = tuple(line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN "))
    assert pins == header(cell)
    parts = arrays.CHAINS.get(name, (name,) * 3)
    total = sum(built.generated[part][2] for part in parts)
    print(f"  {' + '.join(parts)}: {total:.2f} um")
    assert f"SIZE {total:.3f} BY 50.400" in text


@pytest.mark.parametrize("chain", list(arrays.CHAINS))
def test_chain_lanes_meet(chain):
    print(f"check: in {chain} the follower's outputs leave where the divider's clock enters")
    driver, divider = (SLICES[name]() for name in arrays.CHAINS[chain])
    assert driver.outputs == ["Y", "Y_N"] and divider.inputs == ["CLK", "CLK_N"]
    for output, clock in zip(driver.outputs, divider.inputs):
        print(f"  {output} at {driver.lane_y(output)} um, {clock} at {divider.lane_y(clock)} um")
        assert driver.lane_y(output) == divider.lane_y(clock)
        assert driver.port_current(output) == divider.port_current(clock)


def test_unknown_array_fails(tmp_path, capsys):
    print("check: an array of an unknown cell exits 2 with one line and writes nothing")
    status = arrays.main(["lutra_ef3_div2_array", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"  exit {status}, stderr: {error.strip()}")
    assert status == 2 and single_line(error) and "lutra_ef3_div2_array" in error
    assert not list(tmp_path.rglob("*.gds"))


# broken inputs
def test_reused_stack_of_another_slice_stops(table):
    print("check: a slice that reuses a placement whose stacks are not its own stops with one line")
    spec = SLICES["lutra_div2_ecl"]()
    spec.solved = [("M", latch.lutra_latch_e2cl), ("S", latch.lutra_latch_ecl)]
    spec.build(db.Layout(), table)
    with pytest.raises(FloorplanError) as caught:
        place(spec, table)
    print(f"  stopped with: {caught.value}")
    assert single_line(str(caught.value)) and "not parts of the slice" in str(caught.value)


def test_half_reused_slice_stops(table):
    print("check: a slice that reuses a placement for the master only stops with one line")
    spec = SLICES["lutra_div2_ecl"]()
    spec.solved = spec.solved[:1]
    spec.build(db.Layout(), table)
    with pytest.raises(FloorplanError) as caught:
        place(spec, table)
    print(f"  stopped with: {caught.value}")
    assert single_line(str(caught.value)) and "some stacks are reused" in str(caught.value)


# mirror-symmetry fault in the dividers
@pytest.fixture(scope="module")
def symmetry_fault_builds(tmp_path_factory):
    patch = ROOT / "tests" / "faults" / "mirror_symmetry_dropped.patch"
    return patched_builds(tmp_path_factory.mktemp("symmetry"), patch, DIVIDERS)


@pytest.mark.parametrize("name", DIVIDERS)
def test_symmetry_fault_caught_in_divider(symmetry_fault_builds, name):
    print(f"check: without the mirror-symmetry constraint {name} is drawn differently and the checker says so")
    clean, patched = symmetry_fault_builds
    area = xor_area(clean / "gds" / f"{name}.gds", patched / "gds" / f"{name}.gds")
    print(f"  {area:.3f} um2 differ")
    assert area > 0
    found = {}
    for label, folder in (("clean", clean), ("patched", patched)):
        findings, line = check_slice(name, folder / "gds" / f"{name}.gds", folder / "nets" / f"{name}.json",
                                     rules.load(), kit.load())
        print(f"  {label}: {line}")
        found[label] = [finding for finding in findings if finding.check == "symmetry"]
    assert not found["clean"] and found["patched"]
