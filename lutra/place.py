"""Slot placement on CP-SAT"""

import itertools

import klayout.db as db
from ortools.sat.python import cp_model

from . import template
from .slice import SUPPLIES, wire_width
from .solve import solve

UNIT = template.GRID
LARGEST = 400.0


class FloorplanError(Exception):
    """A stack that does not fit the device zone, or a generator that names parts badly."""


def units(value):
    return round(value / UNIT)


def up(value):
    """A length rounded up to the drawing grid, in grid units."""
    return -(-round(value * 1e6) // round(UNIT * 1e6))


def stack_of(spec):
    """Slot index of every part, with a check that each part stands in exactly one row."""
    slot = {}
    for index, stack in enumerate(spec.stacks):
        for row in stack:
            for name in row:
                if name in slot:
                    raise FloorplanError(f"{spec.name}: part {name} stands in two rows")
                slot[name] = index
    missing = [device.name for device in spec.devices if device.name not in slot]
    if missing:
        raise FloorplanError(f"{spec.name}: parts {', '.join(missing)} stand in no stack")
    return slot


def heights(spec, table):
    """Origin height of every part: the rows of a stack stand on each other from the device floor up.

    Each row stands clear of every device of the row below by the gap that their kinds need, and
    the top row clears the ring's top segment.
    """
    floor, ceiling = units(template.DEVICE_FLOOR), units(template.DEVICE_CEILING)
    found = {}
    for index, stack in enumerate(spec.stacks):
        below = []
        for row in stack:
            parts = [spec.device(name) for name in row]
            bottom = max([top + up(table.gap(kind, device.kind)) for top, kind in below for device in parts],
                         default=floor)
            for device in parts:
                found[device.name] = bottom - units(device.box.bottom)
            below = [(bottom + units(device.box.height()), device.kind) for device in parts]
        reach = max(top + up(table.gap(kind, "ptap1")) for top, kind in below)
        if reach > ceiling:
            raise FloorplanError(f"{spec.name}: stack {index} reaches {reach * UNIT:.2f} um, "
                                 f"above the device zone's top at {ceiling * UNIT:.2f} um")
    return found


def reach(spec, device):
    """Left and right ends of a device's terminal columns, in grid units from its origin."""
    ends = []
    for terminal in device.access:
        landing = spec.landing(device, terminal, (0.0, 0.0))
        centre = spec.column_x(device, terminal)
        half = max(wire_width(spec.terminal_current(device, terminal)) / 2, centre - landing.left,
                   landing.right - centre)
        ends += [units(centre) - up(half), units(centre) + up(half)]
    return min(ends), max(ends)


def solved_stacks(spec, table, seed=1, limit=20.0):
    """Length and part offsets of every reused stack, from one placement of its own slice.

    A stack keeps its parts' x relative to its slot and takes the shortest slot that holds them
    about their mirror axis, or around them where its pairs share no axis. A generator named
    twice is placed once.
    """
    placed, found = {}, {}
    slot = stack_of(spec)
    for prefix, generator in spec.solved:
        if generator not in placed:
            lone = generator()
            lone.build(db.Layout(), table)
            placed[generator] = lone, place(lone, table, seed, limit)[1]
        lone, origins = placed[generator]
        x = {name: units(origin[0]) for name, origin in origins.items()}
        for stack in lone.stacks:
            names = [name for row in stack for name in row]
            missing = [prefix + name for name in names if prefix + name not in slot]
            if missing:
                raise FloorplanError(f"{spec.name}: reused parts {', '.join(missing)} are not parts of the slice")
            index = slot[prefix + names[0]]
            if sorted(prefix + name for name in names) != sorted(name for name, at in slot.items() if at == index):
                raise FloorplanError(f"{spec.name}: stack {index} is not one stack of {lone.name}")
            boxes = [lone.box(lone.device(name)) for name in names]
            lowest = min(x[name] + units(box.left) for name, box in zip(names, boxes))
            highest = max(x[name] + units(box.right) for name, box in zip(names, boxes))
            axes = {x[first] + x[second] for first, second in lone.mirrored if first in names}
            if len(axes) == 1:
                axis = axes.pop()
                length = max(axis - 2 * lowest, 2 * highest - axis)
                length += (axis - length) % 2
                lowest = (axis - length) // 2
            else:
                length = highest - lowest
            found[index] = (length, {prefix + name: x[name] - lowest for name in names})
    if found and len(found) != len(spec.stacks):
        raise FloorplanError(f"{spec.name}: some stacks are reused and some are not")
    return found


def place(spec, table, seed=1, limit=20.0):
    """Order the slots and set the parts' x in one dimension; rows and heights come from the stacks.

    The objective is the weighted horizontal extent of every signal and bias net, then the width.
    A slice that reuses solved stacks only orders them.
    """
    slot = stack_of(spec)
    rise = heights(spec, table)
    reused = solved_stacks(spec, table, seed, limit)
    gap = up(table.device_gap)
    kind = {device.name: device.kind for device in spec.devices}
    band = units(template.EDGE_BAND)
    room = units(spec.slot_room)
    step = units(template.WIDTH_STEP)
    span = units(LARGEST)

    def build(best=None):
        model = cp_model.CpModel()
        steps = model.NewIntVar(1, span // step, "steps")
        width = model.NewIntVar(step, span, "width")
        model.Add(width == steps * step)

        # parts and their own outline
        x, left, right = {}, {}, {}
        for device in spec.devices:
            box = spec.box(device)
            x[device.name] = model.NewIntVar(-span, span, f"x_{device.name}")
            left[device.name], right[device.name] = units(box.left), units(box.right)

            # columns of the terminals stay out of the edge band too
            low, high = reach(spec, device)
            model.Add(x[device.name] + low >= band + units(spec.jog_room))
            model.Add(x[device.name] + high <= width - band)

        # slots in a row across the slice, each holding its parts
        low, high, intervals = [], [], []
        for index in range(len(spec.stacks)):
            low.append(model.NewIntVar(band, span, f"lo_{index}"))
            high.append(model.NewIntVar(band, span, f"hi_{index}"))
            size = model.NewIntVar(0, span, f"size_{index}")
            end = model.NewIntVar(band, span + gap, f"end_{index}")
            model.Add(end == high[index] + gap + room)
            model.Add(size == end - low[index])
            intervals.append(model.NewIntervalVar(low[index], size, end, f"slot_{index}"))
            model.Add(high[index] <= width - band)
        model.AddNoOverlap(intervals)

        # Reused stacks are rigid and packed from the left, so the order of every two slots sets
        # the placement. The solver decides those orders first and proves the optimum over them.
        if reused:
            start = max(band, *(band + units(spec.jog_room) - offset - reach(spec, spec.device(name))[0]
                                for _, offsets in reused.values() for name, offset in offsets.items()))
            before = {}
            for first, second in itertools.combinations(range(len(spec.stacks)), 2):
                before[first, second] = model.NewBoolVar(f"before_{first}_{second}")
                before[second, first] = before[first, second].Not()
            for index, (length, offsets) in reused.items():
                model.Add(high[index] == low[index] + length)
                model.Add(low[index] == start + sum((reused[other][0] + gap + room) * before[other, index]
                                                    for other in reused if other != index))
                for name, offset in offsets.items():
                    model.Add(x[name] == low[index] + offset)
            model.AddDecisionStrategy([before[pair] for pair in itertools.combinations(range(len(spec.stacks)), 2)],
                                      cp_model.CHOOSE_FIRST, cp_model.SELECT_MIN_VALUE)
        for name, index in slot.items():
            model.Add(x[name] + left[name] >= low[index])
            model.Add(x[name] + right[name] <= high[index])

        # parts of a row in their listed order; npn13G2 neighbours abut, because their pSD outlines
        # may merge but must not stand closer than pSD.b apart, unless the second one is set apart
        for stack in spec.stacks:
            for row in stack:
                for first, second in zip(row, row[1:]):
                    if kind[first] == kind[second] == "npn13G2" and spec.device(second).part.apart:
                        model.Add(x[second] + left[second] >= x[first] + right[first] + up(table["pSD_b"]))
                    elif kind[first] == kind[second] == "npn13G2":
                        model.Add(x[second] + left[second] == x[first] + right[first])
                    else:
                        apart = up(table.gap(kind[first], kind[second]))
                        model.Add(x[second] + left[second] >= x[first] + right[first] + apart)

        # mirror symmetry of every matched pair about its slot's centre line
        for first, second in spec.mirrored:
            if slot[first] != slot[second]:
                raise FloorplanError(f"{spec.name}: mirrored parts {first} and {second} stand in two stacks")
            index = slot[first]
            model.Add(x[first] + x[second] == low[index] + high[index])

        # loads centred over their own transistor, within half a grid step where the widths' parity differs
        for device in spec.devices:
            under = device.part.above
            if under:
                offset = (2 * x[device.name] + left[device.name] + right[device.name]
                          - 2 * x[under] - left[under] - right[under])
                model.Add(offset <= 1)
                model.Add(offset >= -1)

        # horizontal extent of every net, ports reaching their edge
        extents = []
        for net in spec.nets():
            if net in SUPPLIES or net == "VB":
                continue
            points = [x[device.name] + units(spec.column_x(device, terminal))
                      for device, terminal, name in spec.connections() if name == net]
            edge = spec.lane_edge(net)
            if edge == "left":
                points.append(model.NewConstant(band))
            elif edge == "right":
                points.append(width - band)
            if len(points) < 2:
                continue
            lowest = model.NewIntVar(-span, span, f"min_{net}")
            highest = model.NewIntVar(-span, span, f"max_{net}")
            model.AddMinEquality(lowest, points)
            model.AddMaxEquality(highest, points)
            extents.append(spec.weight(net) * (highest - lowest))
        wiring = sum(extents) if extents else model.NewConstant(0)
        if best is None:
            model.Minimize(wiring)
        else:
            model.Add(wiring <= best)
            model.Minimize(width)
        return model, x, width, wiring

    # capacitance first, then width
    model, _, _, wiring = build()
    best = solve(model, f"placement of {spec.name}", seed, limit).Value(wiring)
    model, x, width, _ = build(best)
    values = solve(model, f"placement of {spec.name}", seed, limit)
    placed = {name: (round(values.Value(value) * UNIT, 3), round(rise[name] * UNIT, 3)) for name, value in x.items()}
    return round(values.Value(width) * UNIT, 3), placed
