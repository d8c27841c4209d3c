"""Track routing on CP-SAT"""

from ortools.sat.python import cp_model

from . import template
from .solve import solve

UNIT = template.GRID
TRACK_CLEAR = 0.48


def units(value):
    return round(value / UNIT)


def route(spec, width, origins, seed=1, limit=20.0):
    """Give every band net a Metal3 track, with pairs on neighbouring tracks and equal lengths.

    A port net runs on its lane from the side edge to its jog, and from there on the track chosen here.
    """
    model = cp_model.CpModel()
    tracks = [units(y) for y in template.TRACKS]
    top = units(width)
    band = units(template.EDGE_BAND)
    nets = spec.band_nets()
    jogs = {net: (units(x), units(y)) for net, (x, y) in spec.jogs(width).items()}

    # terminals of each net: the columns, and the jog of a port net
    points = {net: [] for net in nets}
    for device, terminal, net in spec.connections():
        if net in points:
            x = origins[device.name][0] + spec.column_x(device, terminal)
            points[net].append((units(x), units(spec.terminal_y(device, terminal, origins[device.name]))))
    for net, point in jogs.items():
        points[net].append(point)

    per_track = {index: [] for index in range(len(tracks))}

    # lane pieces are fixed
    lane_length = {}
    for net, (x, y) in jogs.items():
        half = units(spec.wire_width(net) / 2 + TRACK_CLEAR / 2)
        index = tracks.index(y)
        if spec.lane_edge(net) == "left":
            start, end = 0, x + half
        else:
            start, end = x - half, top
        per_track[index].append(model.NewIntervalVar(start, end - start, end, f"lane_{net}"))
        lane_length[net] = x if spec.lane_edge(net) == "left" else top - x

    track_of, stub, before, extent, length = {}, {}, {}, {}, {}
    for net in nets:
        xs = [x for x, _ in points[net]]
        low, high = min(xs), max(xs)
        half = units(spec.wire_width(net) / 2 + TRACK_CLEAR / 2)
        stub[net] = model.NewIntVar(0, top, f"stub_{net}")
        before[net] = model.NewIntVar(0, top, f"before_{net}")
        track_of[net] = model.NewIntVar(0, len(tracks) - 1, f"track_{net}")
        model.Add(high + stub[net] + half <= top - band)
        model.Add(low - before[net] - half >= band)
        literals = []
        for index in range(len(tracks)):
            used = model.NewBoolVar(f"use_{net}_{index}")
            model.Add(track_of[net] == index).OnlyEnforceIf(used)
            size = model.NewIntVar(0, 2 * top, f"size_{net}_{index}")
            model.Add(size == high - low + 2 * half + stub[net] + before[net])
            start = model.NewIntVar(-top, top, f"start_{net}_{index}")
            model.Add(start == low - half - before[net])
            end = model.NewIntVar(0, 3 * top, f"end_{net}_{index}")
            model.Add(end == start + size)
            per_track[index].append(model.NewOptionalIntervalVar(start, size, end, used, f"i_{net}_{index}"))
            literals.append(used)
        model.AddExactlyOne(literals)
        extent[net] = (low, high)

        # length: every column from its terminal to the track, the track, the stub and the lane piece
        y_track = model.NewIntVar(min(tracks), max(tracks), f"y_{net}")
        model.AddElement(track_of[net], tracks, y_track)
        rises = []
        for _, y in points[net]:
            rise = model.NewIntVar(0, units(template.HEIGHT), f"rise_{net}_{len(rises)}")
            model.AddAbsEquality(rise, y_track - y)
            rises.append(rise)
        length[net] = sum(rises) + (high - low) + stub[net] + before[net] + lane_length.get(net, 0)

    for intervals in per_track.values():
        model.AddNoOverlap(intervals)

    # pairs: N on the track above P, equal lengths
    for positive, negative in spec.pairs:
        model.Add(track_of[negative] == track_of[positive] + 1)
        model.Add(length[positive] == length[negative])

    model.Minimize(sum(length.values()))
    values = solve(model, f"routing of {spec.name}", seed, limit)
    result = {}
    for net in nets:
        low, high = extent[net]
        result[net] = {
            "track": values.Value(track_of[net]),
            "low": round(low * UNIT, 3), "high": round(high * UNIT, 3),
            "stub": round(values.Value(stub[net]) * UNIT, 3),
            "before": round(values.Value(before[net]) * UNIT, 3),
            "length_um": round(values.Value(length[net]) * UNIT, 3),
        }
    return result
