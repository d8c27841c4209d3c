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


def _column_width(spec, net):
    return spec.wire_width(net)


def place(spec, seed=1, limit=20.0):
    """Place the devices of a slice in x inside their regions, with every differential pair mirrored."""
    model = cp_model.CpModel()
    width_steps = round(template.WIDTH_STEP / UNIT)
    steps = model.NewIntVar(1, 400, "width_steps")
    width = model.NewIntVar(0, 400 * width_steps, "width")
    model.Add(width == steps * width_steps)
    band = units(template.EDGE_BAND)

    # device origins and their boxes in each region
    origin, boxes = {}, {"low": [], "high": []}
    for device in spec.devices:
        box = spec.box(device)
        left, right = units(box.left - DEVICE_GAP / 2) - 1, units(box.right + DEVICE_GAP / 2) + 1
        x = model.NewIntVar(0, 400 * width_steps, f"x_{device.name}")
        model.Add(x + left >= band)
        model.Add(x + right <= width - band)
        size = right - left
        start = model.NewIntVar(0, 400 * width_steps, f"start_{device.name}")
        model.Add(start == x + left)
        boxes[device.region].append(model.NewIntervalVar(start, size, start + size, f"box_{device.name}"))
        origin[device.name] = x
    for region in boxes.values():
        model.AddNoOverlap(region)

    # mirror symmetry of every matched pair about the slice's centre line
    for first, second in spec.mirrored:
        model.Add(origin[first] + origin[second] == width)

    # columns that cross the track band keep apart
    columns, spans = [], {}
    for device, terminal, net in spec.connections():
        if net not in spec.band_nets():
            continue
        x = spec.column_x(device, terminal)
        half = math.ceil((_column_width(spec, net) / 2 + COLUMN_CLEAR / 2) / UNIT - 1e-9)
        start = model.NewIntVar(-400 * width_steps, 400 * width_steps, f"col_{device.name}_{terminal}")
        offset = units(x)
        model.Add(start == origin[device.name] + offset - half)
        columns.append(model.NewIntervalVar(start, 2 * half, start + 2 * half, f"colint_{device.name}_{terminal}"))
        spans.setdefault(net, []).append(start + half)

    # jogs of the port nets, just inside the edge bands
    for index, net in enumerate(spec.inputs + spec.outputs):
        half = math.ceil((_column_width(spec, net) / 2 + COLUMN_CLEAR / 2) / UNIT - 1e-9)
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
    return round(values.Value(width) * UNIT, 3), {name: round(values.Value(x) * UNIT, 3) for name, x in origin.items()}
