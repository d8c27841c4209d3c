"""Routing, symmetry and wire width tests"""

import math

import numpy as np
import pytest

from lutra import route, rules, template
from lutra.route import Router
from lutra.slice import wire_width

BUFFERS = ["lutra_buf_x1", "lutra_buf_x2"]


def expected_width(current):
    """The width by hand: 0.40 um for base current, else 0.80 um or current over 2 mA/um in 0.04 um
    steps up to 1.20 um, and a wide-pair wire above that."""
    if current <= 0.05:
        return 0.40
    need = math.ceil(round(current / 2.0 / 0.04, 6)) * 0.04
    if need <= 1.20 + 1e-9:
        return round(max(0.80, need), 3)
    return round(max(3.0, need), 3)


# differential pairs
@pytest.mark.parametrize("name", BUFFERS)
def test_pairs_match(name, built):
    print(f"check: the two nets of every pair of {name} have equal length, N one pair pitch above P")
    layout, cell, width, pins, spec, report = built.generated[name]
    assert spec.pairs
    for positive, negative in spec.pairs:
        first, second = report["nets"][positive], report["nets"][negative]
        print(f"  {positive}: track {first['track']}, {first['length_um']} um; "
              f"{negative}: track {second['track']}, {second['length_um']} um")
        assert first["length_um"] == pytest.approx(second["length_um"], abs=1e-6)
        assert second["track"] - first["track"] == pytest.approx(template.PAIR_PITCH, abs=1e-6)


@pytest.mark.parametrize("name", BUFFERS)
def test_mirrored_parts(name, built):
    print(f"check: the halves of every mirrored pair of {name} abut, mirrored about the pair's own centre line")
    layout, cell, width, pins, spec, report = built.generated[name]
    placed_width, origins = built.placed[name]
    assert placed_width == pytest.approx(width)
    devices = {device.name: device for device in spec.devices}
    assert spec.mirrored
    for first, second in spec.mirrored:
        (first_x, first_y), (second_x, second_y) = origins[first], origins[second]
        axis = (first_x + second_x) / 2
        print(f"  {first} at ({first_x}, {first_y}) um, {second} at ({second_x}, {second_y}) um, axis {axis} um")
        assert first_y == pytest.approx(second_y, abs=1e-6)
        assert devices[first].mirror != devices[second].mirror
        left = spec.box(devices[first]).moved(first_x, first_y)
        right = spec.box(devices[second]).moved(second_x, second_y)
        assert left.left + right.right == pytest.approx(2 * axis, abs=1e-6)
        assert left.right + right.left == pytest.approx(2 * axis, abs=1e-6)


@pytest.mark.parametrize("name", BUFFERS)
def test_nothing_between_halves(name, built):
    print(f"check: no part of {name} stands between the two halves of its pair")
    layout, cell, width, pins, spec, report = built.generated[name]
    _, origins = built.placed[name]
    devices = {device.name: device for device in spec.devices}
    first, second = spec.mirrored[0]
    left = spec.box(devices[first]).moved(*origins[first])
    right = spec.box(devices[second]).moved(*origins[second])
    assert left.right == pytest.approx(right.left, abs=1e-6), "the halves do not abut"
    for name_, device in devices.items():
        if name_ in (first, second):
            continue
        box = spec.box(device).moved(*origins[name_])
        inside = box.left < right.left - 1e-6 and box.right > left.right + 1e-6
        level = box.bottom < left.top - 1e-6 and box.top > left.bottom + 1e-6
        assert not (inside and level), f"{name_} stands between {first} and {second}"


@pytest.mark.parametrize("name", BUFFERS)
def test_loads_over_their_transistor(name, built):
    print(f"check: every load of {name} stands centred over its own transistor and no wider than it")
    layout, cell, width, pins, spec, report = built.generated[name]
    _, origins = built.placed[name]
    loads = [device for device in spec.devices if device.part.above]
    assert loads
    for load in loads:
        under = spec.device(load.part.above)
        top = spec.box(load).moved(*origins[load.name])
        bottom = spec.box(under).moved(*origins[under.name])
        print(f"  {load.name} {top.left:.3f} to {top.right:.3f} um over {under.name} {bottom.left:.3f} to "
              f"{bottom.right:.3f} um")
        assert top.center().x == pytest.approx(bottom.center().x, abs=template.GRID)
        assert top.width() <= bottom.width() + 1e-6
        assert top.bottom >= bottom.top - 1e-6


# wire widths
@pytest.mark.parametrize("name", BUFFERS)
def test_report_widths(name, built):
    print(f"check: the widest wire of every routed net of {name} is the width of its largest current")
    report = built.generated[name][-1]
    for net, value in report["nets"].items():
        print(f"  {net}: {value['current_ma']} mA, {value['width_um']} um")
        assert value["width_um"] == expected_width(value["current_ma"]), net


@pytest.mark.parametrize("current, width", [
    (0.049, 0.40), (0.05, 0.40), (0.051, 0.80),
    (1.6, 0.80), (1.601, 0.84), (2.0, 1.00), (2.04, 1.04),
    (2.4, 1.20), (2.401, 3.0), (6.08, 3.04),
])
def test_wire_width_limits(current, width):
    print(f"check: a net of {current} mA gets a {width:.2f} um wire")
    assert wire_width(current) == width
    assert wire_width(current) == expected_width(current)


@pytest.mark.parametrize("current", [0.06, 1.0, 1.61, 2.0, 2.39, 3.5])
def test_wire_width_carries_current(current):
    print(f"check: the wire for {current} mA carries it at the kit's 2 mA/um on Metal2 and Metal3")
    for layer in ("Metal2", "Metal3"):
        assert wire_width(current) * template.JMAX[layer] >= current - 1e-9


def test_wire_width_without_current():
    print("check: no current gets the 0.40 um base-current wire")
    assert wire_width(0.0) == 0.40


# exclusion of clashing options
class Clauses:
    """Stands in for the CP-SAT model and keeps the pairs of options it is told to exclude."""

    def __init__(self):
        self.pairs = []

    def AddBoolOr(self, literals):
        self.pairs.append(tuple(literals))


class Literal:
    def __init__(self, number):
        self.number = number

    def Not(self):
        return self.number


def groups_of_options(seed, count):
    """Options of two groups as Metal2 boxes, many shared between the options of a group."""
    generator = np.random.default_rng(seed)
    shared = [("Metal2", "A", x, y, x + 80, y + 400, 80) for x, y in generator.integers(0, 3000, (20, 2))]
    groups = []
    for net in ("A", "B"):
        options = []
        for _ in range(count):
            own = [(layer, net, *box) for layer, _, *box in
                   (shared[index] for index in generator.choice(len(shared), 4, replace=False))]
            x, y = generator.integers(0, 3000, 2)
            own.append(("Metal2", net, int(x), int(y), int(x) + 80, int(y) + 80, 80))
            options.append(own)
        groups.append(options)
    return groups


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_exclusion_matches_every_pair_compared(seed):
    print(f"check: exclusion over distinct shapes forbids exactly the pairs that a full comparison finds (seed {seed})")
    router = Router.__new__(Router)
    router.table = rules.load()
    router.index = {"A": 0, "B": 1}
    first, second = groups_of_options(seed, 30)
    arrays = [[router.arrays(option) for option in group] for group in (first, second)]
    expected = set()
    for a, one in enumerate(arrays[0]):
        for b, other in enumerate(arrays[1]):
            if router.clash(one["Metal2"], other["Metal2"]).any():
                expected.add((a, b))
    clauses = Clauses()
    route._exclude(clauses, router, route._distinct(arrays[0], "Metal2"), route._distinct(arrays[1], "Metal2"),
                   [Literal(("a", number)) for number in range(30)], [Literal(("b", number)) for number in range(30)])
    found = {(a[1], b[1]) for a, b in clauses.pairs}
    print(f"  {len(expected)} of 900 pairs clash")
    assert 0 < len(expected) < 900
    assert found == expected and len(clauses.pairs) == len(found)


def test_exclusion_of_far_groups_is_empty():
    print("check: two groups whose shapes stand far apart exclude nothing")
    router = Router.__new__(Router)
    router.table = rules.load()
    router.index = {"A": 0, "B": 1}
    near = [[router.arrays([("Metal3", "A", 0, 0, 100, 100, 100)])]]
    far = [[router.arrays([("Metal3", "B", 5000, 0, 5100, 100, 100)])]]
    clauses = Clauses()
    route._exclude(clauses, router, route._distinct(near[0], "Metal3"), route._distinct(far[0], "Metal3"),
                   [Literal(0)], [Literal(0)])
    assert clauses.pairs == []
