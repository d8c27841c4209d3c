"""Routing, symmetry and wire width tests"""

import pytest

from lutra.slice import Slice

BUFFERS = ["lutra_buf_x1", "lutra_buf_x2"]


def expected_width(current):
    if current > 2.4:
        return 3.0
    if current > 0.05:
        return 0.80
    return 0.40


# differential pairs
@pytest.mark.parametrize("name", BUFFERS)
def test_pairs_match(name, built):
    print(f"check: the two nets of every pair of {name} have equal length and neighbouring tracks")
    layout, cell, width, pins, spec, report = built.generated[name]
    assert spec.pairs
    for positive, negative in spec.pairs:
        first, second = report["nets"][positive], report["nets"][negative]
        print(f"  {positive}: track {first['track']}, {first['length_um']} um; "
              f"{negative}: track {second['track']}, {second['length_um']} um")
        assert first["length_um"] == pytest.approx(second["length_um"], abs=1e-6)
        assert abs(first["track"] - second["track"]) == 1


@pytest.mark.parametrize("name", BUFFERS)
def test_mirrored_parts(name, built):
    print(f"check: every mirrored part pair of {name} is drawn symmetric about the slice centre")
    layout, cell, width, pins, spec, report = built.generated[name]
    placed_width, origins = built.placed[name]
    assert placed_width == pytest.approx(width)
    devices = {device.name: device for device in spec.devices}
    assert spec.mirrored
    for first, second in spec.mirrored:
        (first_x, first_y), (second_x, second_y) = origins[first], origins[second]
        print(f"  {first} at ({first_x}, {first_y}) um, {second} at ({second_x}, {second_y}) um, width {width} um")
        assert first_x + second_x == pytest.approx(width, abs=1e-6)
        assert first_y == pytest.approx(second_y, abs=1e-6)

        # check that one part mirrors the other
        assert devices[first].mirror != devices[second].mirror
        left = spec.box(devices[first]).moved(first_x, 0)
        right = spec.box(devices[second]).moved(second_x, 0)
        assert left.left + right.right == pytest.approx(width, abs=1e-6)
        assert left.right + right.left == pytest.approx(width, abs=1e-6)


# wire widths
@pytest.mark.parametrize("name", BUFFERS)
def test_report_widths(name, built):
    print(f"check: every routed net of {name} has the wire width of its current")
    report = built.generated[name][-1]
    for net, value in report["nets"].items():
        assert value["width_um"] == expected_width(value["current_ma"]), net


@pytest.mark.parametrize("current, width", [
    (0.049, 0.40), (0.05, 0.40), (0.051, 0.80),
    (2.399, 0.80), (2.4, 0.80), (2.401, 3.0),
])
def test_wire_width_limits(current, width):
    print(f"check: a net of {current} mA gets a {width:.2f} um wire")
    spec = Slice("lutra_probe", [], {"N": current})
    assert spec.wire_width("N") == width


def test_wire_width_without_current():
    print("check: a net with no current given gets the 0.40 um base-current wire")
    assert Slice("lutra_probe", [], {}).wire_width("N") == 0.40
