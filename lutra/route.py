"""Track routing on CP-SAT"""

from dataclasses import dataclass, field

import numpy as np
from ortools.sat.python import cp_model

from . import template
from .slice import SUPPLIES, wire_width
from .solve import solve

UNIT = template.GRID
LAYERS = ("Metal2", "Metal3")


def units(value):
    return round(value / UNIT)


@dataclass
class Terminal:
    net: str
    name: str
    x: int
    y: int
    current: float


@dataclass
class Option:
    """One way to route a net, or a pair of nets together: its shapes, its Via2 crossings and its cost."""
    nets: tuple
    shapes: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    length: dict = field(default_factory=dict)
    track: dict = field(default_factory=dict)
    stub: dict = field(default_factory=dict)
    cost: int = 0


class Router:
    """The geometry of one slice's routing problem, in grid units."""

    def __init__(self, spec, table, width, origins):
        self.spec, self.table = spec, table
        self.width = units(width)
        self.end = units(table["Vn_a"] / 2 + table["Vn_c1"])
        self.area = table["Mn_d"] / UNIT ** 2
        self.terminals = {}
        self.fixed = []
        self.index = {net: number for number, net in enumerate(["VCC", "VEE", "VB"] + spec.nets())}
        for device, terminal, net in spec.connections():
            origin = origins[device.name]
            point = Terminal(net, f"{device.name}.{terminal}", units(origin[0] + spec.column_x(device, terminal)),
                             units(spec.terminal_y(device, terminal, origin)), spec.terminal_current(device, terminal))
            self.terminals.setdefault(net, []).append(point)

            # the terminal's own Metal2 pad
            half = self.end
            self.fixed.append(("Metal2", net, point.x - half, point.y - half, point.x + half, point.y + half, 2 * half))

            # metal inside the device and its access metal belong to the emitter
            if device.kind == "npn13G2" and terminal == "E":
                trans = spec.transform(device, origin)
                for box in device.metal2 + device.inner_metal2:
                    box = box.transformed(trans)
                    self.fixed.append(("Metal2", net, units(box.left), units(box.bottom), units(box.right),
                                       units(box.top), units(min(box.width(), box.height()))))

        # rails and the VB track
        for net, (bottom, top) in (("VEE", template.VEE_RAIL), ("VCC", template.VCC_RAIL)):
            for layer in LAYERS:
                self.fixed.append((layer, net, 0, units(bottom), self.width, units(top), units(top - bottom)))
        bottom, top = template.VB_TRACK
        self.fixed.append(("Metal3", "VB", 0, units(bottom), self.width, units(top), units(top - bottom)))

        # lanes of the ports: height and edge
        self.lanes = {net: (units(spec.lane_y(net)), spec.lane_edge(net)) for net in spec.inputs + spec.outputs}
        self.fixed_arrays = self.arrays(self.fixed)

    # geometry helpers
    def arrays(self, shapes):
        """Shapes by layer as arrays of net index, x1, y1, x2, y2 and width."""
        arrays = {}
        for layer in LAYERS:
            rows = [(self.index[net], x1, y1, x2, y2, w) for name, net, x1, y1, x2, y2, w in shapes
                    if name == layer]
            arrays[layer] = np.array(rows, dtype=np.int64).reshape(-1, 6)
        return arrays

    def _space(self):
        table = self.table
        return units(table["Mn_b"]), units(table["Mn_e"]), units(table["Mn_e_w"]), units(table["Mn_e_cr"])

    def clash(self, first, second):
        """Boolean matrix: shape i of first breaks the space rule with shape j of second.

        Shapes of one net may overlap or touch, since they merge, but must not stand apart by less
        than the space rule either.
        """
        narrow, wide, threshold, run_limit = self._space()
        a, b = first[:, None, :], second[None, :, :]
        gap_x = np.maximum(a[..., 1] - b[..., 3], b[..., 1] - a[..., 3])
        gap_y = np.maximum(a[..., 2] - b[..., 4], b[..., 2] - a[..., 4])
        run = np.maximum(-gap_x, -gap_y)
        is_wide = (np.maximum(a[..., 5], b[..., 5]) > threshold) & (run > run_limit)
        space = np.where(is_wide, wide, narrow)
        near = (gap_x < space) & (gap_y < space)
        merged = (gap_x <= 0) & (gap_y <= 0)
        return near & ((a[..., 0] != b[..., 0]) | ~merged)

    def column(self, net, x, y, track, width, track_width):
        """Metal2 from a terminal at height y to a track, with the crossing square at the track end."""
        half = width // 2
        low = min(y - self.end, track - track_width // 2)
        high = max(y + self.end, track + track_width // 2)
        if (high - low) * width < self.area:
            high = low + int(np.ceil(self.area / width))
        return ("Metal2", net, x - half, low, x + half, high, width)

    def jog_choices(self, net, rank=0):
        """Where a port may leave its lane: on the routing grid just inside the edge band, nearest first.

        The second net of a pair jogs one pair pitch further in, so its column clears the first one's.
        """
        step = units(template.TRACK_STEP)
        half = units(wire_width(self.spec.port_current(net))) // 2
        first = -(-(units(template.EDGE_BAND) + half) // step) * step + rank * units(template.PAIR_PITCH)
        found = []
        for count in range(template.JOG_CHOICES):
            offset = first + count * step
            found.append(offset if self.lanes[net][1] == "left" else self.width - offset)
        return found

    # one net on one track
    def option(self, net, track, jog_x=None):
        spec = self.spec
        points = [(point.x, point.current) for point in self.terminals.get(net, [])]
        jog = (jog_x,) + self.lanes[net] if net in self.lanes else None
        if jog:
            points.append((jog[0], spec.port_current(net)))
        points.sort()

        # track segments sized by the current that can cross them
        total = sum(current for _, current in points)
        shapes, crossings, passed = [], [], 0.0
        widths = {}
        xs = sorted({x for x, _ in points})
        segments = []
        for index, x in enumerate(xs[:-1]):
            passed += sum(current for at, current in points if at == x)
            segments.append((x, xs[index + 1], units(wire_width(min(passed, total - passed)))))
        column_half = {}
        for x, current in points:
            column_half[x] = max(column_half.get(x, 0), units(wire_width(current)) // 2)
        for left, right, width in segments:
            widths[left] = max(widths.get(left, 0), width)
            widths[right] = max(widths.get(right, 0), width)
            shapes.append(("Metal3", net, left - column_half[left], track - width // 2, right + column_half[right],
                           track + width // 2, width))
        if len(xs) == 1:
            widths[xs[0]] = units(template.BASE_WIRE)

        # columns from every terminal; a net whose columns share one x joins on Metal2 alone
        length = xs[-1] - xs[0]
        for point in self.terminals.get(net, []):
            width = units(wire_width(point.current))
            shapes.append(self.column(net, point.x, point.y, track, width, widths[point.x]))
            if len(xs) > 1:
                crossings.append((net, point.x, track, width, widths[point.x]))
            length += abs(point.y - track)
        # jog from the lane, and the lane piece to the edge
        if jog:
            x, lane, edge = jog
            width = units(wire_width(spec.port_current(net)))
            if lane != track:
                shapes.append(("Metal2", net, x - width // 2, min(lane, track) - width // 2, x + width // 2,
                               max(lane, track) + width // 2, width))
                crossings.append((net, x, track, width, widths[x]))
                crossings.append((net, x, lane, width, width))
                length += abs(lane - track)
            left, right = (0, x + width // 2) if edge == "left" else (x - width // 2, self.width)
            shapes.append(("Metal3", net, left, lane - width // 2, right, lane + width // 2, width))
            length += x if edge == "left" else self.width - x
        return Option((net,), shapes, crossings, {net: length}, {net: track}, {net: 0})

    def fixed_track(self, net):
        """Supplies run to their rail and VB to its own track."""
        if net == "VCC":
            bottom, top = template.VCC_RAIL
        elif net == "VEE":
            bottom, top = template.VEE_RAIL
        else:
            bottom, top = template.VB_TRACK
        return units((bottom + top) / 2), units(top - bottom)

    def supply_option(self, net):
        track, track_width = self.fixed_track(net)
        option = Option((net,))
        for point in self.terminals[net]:
            width = units(wire_width(point.current))
            option.shapes.append(self.column(net, point.x, point.y, track, width, track_width))
            if net == "VB":
                option.crossings.append((net, point.x, track, width, track_width))
            option.length[net] = option.length.get(net, 0) + abs(point.y - track)
        option.track[net], option.stub[net] = track, 0
        return option

    def legal(self, option):
        """True when no shape of the option breaks a space rule with fixed metal of another net."""
        shapes = self.arrays(option.shapes)
        for layer in LAYERS:
            if len(shapes[layer]) and len(self.fixed_arrays[layer]):
                if self.clash(shapes[layer], self.fixed_arrays[layer]).any():
                    return False
        return True

    def inner_clash(self, option):
        """True when two shapes of the option itself break a space rule."""
        shapes = self.arrays(option.shapes)
        return any(len(shapes[layer]) and self.clash(shapes[layer], shapes[layer]).any() for layer in LAYERS)

    def tracks(self, net):
        """Candidate track heights: on the routing grid, near the net's own terminals and lane."""
        step = units(template.TRACK_STEP)
        window = units(template.ROUTE_WINDOW)
        heights = [point.y for point in self.terminals.get(net, [])]
        if net in self.lanes:
            heights.append(self.lanes[net][0])
        low = max(min(heights) - window, units(template.VEE_RAIL[1]))
        high = min(max(heights) + window, units(template.VCC_RAIL[0]))
        found = list(range(-(-low // step) * step, high + 1, step))
        if net in self.lanes and self.lanes[net][0] not in found:
            found.append(self.lanes[net][0])
        return sorted(found)

    # a pair on neighbouring tracks with equal drawn length
    def pair_option(self, positive, negative, track, jogs=(None, None)):
        first = self.option(positive, track, jogs[0])
        second = self.option(negative, track + units(template.PAIR_PITCH), jogs[1])
        joined = Option((positive, negative), first.shapes + second.shapes, first.crossings + second.crossings,
                        {**first.length, **second.length}, {**first.track, **second.track},
                        {positive: 0, negative: 0})
        short = positive if first.length[positive] < second.length[negative] else negative
        missing = abs(first.length[positive] - second.length[negative])
        if missing:
            # lengthen the shorter net's track at its far end, away from its lane
            tracks = [shape for shape in joined.shapes if shape[0] == "Metal3" and shape[1] == short
                      and shape[2] != 0 and shape[4] != self.width]
            if not tracks:
                return None
            toward_left = self.spec.lane_edge(short) == "right"
            end = min(tracks, key=lambda shape: shape[2]) if toward_left else max(tracks, key=lambda shape: shape[4])
            width = end[6]
            y = joined.track[short]
            if toward_left:
                stub = ("Metal3", short, end[2] - missing, y - width // 2, end[2], y + width // 2, width)
            else:
                stub = ("Metal3", short, end[4], y - width // 2, end[4] + missing, y + width // 2, width)
            joined.shapes.append(stub)
            joined.stub[short] = missing
            joined.length[short] += missing
        return joined


def route(spec, table, width, origins, seed=1, limit=20.0):
    """Give every net its columns and one Metal3 track; pairs run on neighbouring tracks with equal length."""
    router = Router(spec, table, width, origins)
    paired = {net for pair in spec.pairs for net in pair}

    # options of every net and pair, legal against fixed metal
    groups = []
    for net in spec.nets():
        if net in paired:
            continue
        if net in SUPPLIES or net == "VB":
            options = [router.supply_option(net)]
        elif net in router.lanes:
            options = [router.option(net, track, jog) for track in router.tracks(net) for jog in router.jog_choices(net)]
        else:
            options = [router.option(net, track) for track in router.tracks(net)]
        groups.append([option for option in options if router.legal(option) and not router.inner_clash(option)])
    for positive, negative in spec.pairs:
        heights = sorted(set(router.tracks(positive)) | set(router.tracks(negative)))
        if positive in router.lanes:
            jogs = list(zip(router.jog_choices(positive), router.jog_choices(negative, rank=1)))
        else:
            jogs = [(None, None)]
        options = [router.pair_option(positive, negative, track, pair) for track in heights for pair in jogs]
        groups.append([option for option in options
                       if option and router.legal(option) and not router.inner_clash(option)])

    # one option per group, with no two clashing
    model = cp_model.CpModel()
    chosen = [[model.NewBoolVar(f"o_{index}_{number}") for number in range(len(options))]
              for index, options in enumerate(groups)]
    for literals in chosen:
        model.AddExactlyOne(literals)
    arrays = [[router.arrays(option.shapes) for option in options] for options in groups]
    for first in range(len(groups)):
        for second in range(first + 1, len(groups)):
            for layer in LAYERS:
                _exclude(model, router, arrays[first], arrays[second], chosen[first], chosen[second], layer)

    weights = [sum(spec.weight(net) * option.length[net] for net in option.nets)
               for options in groups for option in options]
    flat = [literal for literals in chosen for literal in literals]
    model.Minimize(sum(weight * literal for weight, literal in zip(weights, flat)))
    values = solve(model, f"routing of {spec.name}", seed, limit)
    picked = [options[next(number for number, literal in enumerate(literals) if values.Value(literal))]
              for options, literals in zip(groups, chosen)]
    return Routing(router, picked)


def _exclude(model, router, first, second, first_literals, second_literals, layer):
    """Forbid every pair of options of two groups whose shapes on one layer break a space rule."""
    rows_a = [(index, shapes[layer]) for index, shapes in enumerate(first) if len(shapes[layer])]
    rows_b = [(index, shapes[layer]) for index, shapes in enumerate(second) if len(shapes[layer])]
    if not rows_a or not rows_b:
        return
    owner_a = np.concatenate([np.full(len(shapes), index) for index, shapes in rows_a])
    owner_b = np.concatenate([np.full(len(shapes), index) for index, shapes in rows_b])
    clash = router.clash(np.concatenate([shapes for _, shapes in rows_a]),
                         np.concatenate([shapes for _, shapes in rows_b]))
    hits = np.argwhere(clash)
    pairs = {(int(owner_a[i]), int(owner_b[j])) for i, j in hits}
    for a, b in sorted(pairs):
        model.AddBoolOr([first_literals[a].Not(), second_literals[b].Not()])


class Routing:
    """The options picked for a slice, as shapes, Via2 crossings and a per-net summary."""

    def __init__(self, router, picked):
        self.shapes = [shape for option in picked for shape in option.shapes]
        self.crossings = [crossing for option in picked for crossing in option.crossings]
        self.nets = {}
        for option in picked:
            for net in option.nets:
                currents = [point.current for point in router.terminals.get(net, [])]
                if net in router.lanes:
                    currents.append(router.spec.port_current(net))
                self.nets[net] = {
                    "track": round(option.track[net] * UNIT, 3),
                    "length_um": round(option.length[net] * UNIT, 3),
                    "stub_um": round(option.stub[net] * UNIT, 3),
                    "current_ma": max(currents),
                    "width_um": round(max(shape[6] for shape in option.shapes
                                          if shape[1] == net and shape[0] in LAYERS) * UNIT, 3),
                }
