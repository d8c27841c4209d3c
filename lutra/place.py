"""Device placement on CP-SAT"""

import math

from ortools.sat.python import cp_model

from . import template
from .solve import solve

UNIT = 0.24  # placement step of device origins, um
DEVICE_GAP = 0.96
COLUMN_CLEAR = 0.24


def units(value):
    return round(value / UNIT)


def place(spec, seed=1, limit=20.0):
    """Place the devices of a slice in x inside their regions, with every differential pair mirrored."""
    model = cp_model.CpModel()
    width_steps = round(template.WIDTH_STEP / UNIT)
    steps = model.NewIntVar(1, 400, "width_steps")
    width = model.NewIntVar(0, 400 * width_steps, "width")
    model.Add(width == steps * width_steps)
    band = units(template.EDGE_BAND)

    # device origins: the low row stands on its floor, the high region is packed in two dimensions
    origin, heights, low_boxes, high_x, high_y = {}, {}, [], [], []
    bottom, top = units(template.HIGH_REGION[0]), units(template.HIGH_REGION[1])
    for device in spec.devices:
        box = spec.box(device)
        left, right = units(box.left - DEVICE_GAP / 2) - 1, units(box.right + DEVICE_GAP / 2) + 1
        x = model.NewIntVar(0, 400 * width_steps, f"x_{device.name}")
        model.Add(x + left >= band)
        model.Add(x + right <= width - band)
        start = model.NewIntVar(0, 400 * width_steps, f"start_{device.name}")
        model.Add(start == x + left)
        across = model.NewIntervalVar(start, right - left, start + right - left, f"box_{device.name}")
        origin[device.name] = x
        if device.region == "low":
            low_boxes.append(across)
            continue
        lower, upper = math.floor(box.bottom / UNIT) - 1, math.ceil(box.top / UNIT) + 1
        y = model.NewIntVar(bottom - lower, top - upper, f"y_{device.name}")
        floor = model.NewIntVar(0, 2 * top, f"floor_{device.name}")
        model.Add(floor == y + lower)
        high_x.append(across)
        high_y.append(model.NewIntervalVar(floor, upper - lower, floor + upper - lower, f"rise_{device.name}"))
        heights[device.name] = y
    model.AddNoOverlap(low_boxes)
    model.AddNoOverlap2D(high_x, high_y)

    # mirror symmetry of every matched pair about the slice's centre line
    for first, second in spec.mirrored:
        model.Add(origin[first] + origin[second] == width)
        if first in heights:
            model.Add(heights[first] == heights[second])

    # columns that cross the track band or the high region keep apart
    columns, spans = [], {}
    for device, terminal, net in spec.connections():
        if net not in spec.band_nets() and device.region == "low":
            continue
        x = spec.column_x(device, terminal)
        half = math.ceil((spec.wire_width(net) / 2 + COLUMN_CLEAR / 2) / UNIT - 1e-9)
        start = model.NewIntVar(-400 * width_steps, 400 * width_steps, f"col_{device.name}_{terminal}")
        offset = units(x)
        model.Add(start == origin[device.name] + offset - half)
        columns.append(model.NewIntervalVar(start, 2 * half, start + 2 * half, f"colint_{device.name}_{terminal}"))
        if net in spec.band_nets():
            spans.setdefault(net, []).append(start + half)

    # jogs of the port nets, just inside the edge bands
    for index, net in enumerate(spec.inputs + spec.outputs):
        half = math.ceil((spec.wire_width(net) / 2 + COLUMN_CLEAR / 2) / UNIT - 1e-9)
        rank = index if net in spec.inputs else index - len(spec.inputs)
        offset = units(template.EDGE_BAND + 0.72 + template.PAIR_PITCH * rank)
        start = model.NewIntVar(-400 * width_steps, 400 * width_steps, f"jog_{net}")
        model.Add(start == (offset if net in spec.inputs else width - offset) - half)
        columns.append(model.NewIntervalVar(start, 2 * half, start + 2 * half, f"jogint_{net}"))
        spans.setdefault(net, []).append(start + half)
    model.AddNoOverlap(columns)

    # horizontal extent of every band net, to keep wires short
    lengths = []
    for net, points in spans.items():
        low = model.NewIntVar(-400 * width_steps, 400 * width_steps, f"lo_{net}")
        high = model.NewIntVar(-400 * width_steps, 400 * width_steps, f"hi_{net}")
        model.AddMinEquality(low, points)
        model.AddMaxEquality(high, points)
        lengths.append(high - low)

    model.Minimize(1000 * steps + sum(lengths))
    values = solve(model, f"placement of {spec.name}", seed, limit)
    placed = {}
    for device in spec.devices:
        x = round(values.Value(origin[device.name]) * UNIT, 3)
        y = round(values.Value(heights[device.name]) * UNIT, 3) if device.name in heights else spec.low_y(device)
        placed[device.name] = (x, y)
    return round(values.Value(width) * UNIT, 3), placed
