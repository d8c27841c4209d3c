"""Track routing on CP-SAT"""

from dataclasses import dataclass, field

import numpy as np
from ortools.sat.python import cp_model

from . import template
from .slice import SUPPLIES, wire_width
from .solve import solve

UNIT = template.GRID
LAYERS = ("Metal2", "Metal3")
# shape pairs compared at once when two groups of options are checked against each other
CLASH_BLOCK = 4_000_000


def units(value):
    return round(value / UNIT)


@dataclass
class Terminal:
    """A terminal's column position, current and the Metal2 landing its column must cover."""
    net: str
    name: str
    x: int
    y: int
    current: float
    landing: tuple = (0, 0, 0, 0)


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
    ends: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)
    far_ends: dict = field(default_factory=dict)


@dataclass
class Piece:
    """The columns, pads and segments of one track of a net."""
    track: int
    shapes: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)
    column_half: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)
    ends: tuple = (0, 0)
    largest: float = 0.0


class Router:
    """The geometry of one slice's routing problem, in grid units."""

    def __init__(self, spec, table, width, origins):
        self.spec, self.table = spec, table
        self.width = units(width)
        self.area = table["Mn_d"] / UNIT ** 2
        self.terminals = {}
        self.fixed = []
        self.plates = {}
        self.paired = {net for pair in spec.pairs for net in pair}
        self.index = {net: number for number, net in enumerate(["VCC", "VEE", "VB"] + spec.nets())}
        for device, terminal, net in spec.connections():
            origin = origins[device.name]
            landing = spec.landing(device, terminal, origin)
            point = Terminal(net, f"{device.name}.{terminal}", units(origin[0] + spec.column_x(device, terminal)),
                             units(spec.terminal_y(device, terminal, origin)), spec.terminal_current(device, terminal),
                             tuple(units(value) for value in (landing.left, landing.bottom, landing.right, landing.top)))
            self.terminals.setdefault(net, []).append(point)

            # the terminal's own Metal2 landing
            left, bottom, right, top = point.landing
            self.fixed.append(("Metal2", net, left, bottom, right, top, min(right - left, top - bottom)))

            # metal inside the device and its access metal belong to the emitter
            if device.kind == "npn13G2" and terminal == "E":
                trans = spec.transform(device, origin)
                for box in device.metal2:
                    box = box.transformed(trans)
                    self.plates.setdefault(net, []).append(tuple(units(value) for value in (
                        box.left, box.bottom, box.right, box.top)))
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

    def column(self, net, point, track, width, track_width):
        """Metal2 from a terminal's landing to a track, with the crossing square at the track end."""
        left, bottom, right, top = point.landing
        half = max(width // 2, point.x - left, right - point.x)
        low = min(bottom, track - track_width // 2)
        high = max(top, track + track_width // 2)
        if (high - low) * 2 * half < self.area:
            high = low + int(np.ceil(self.area / (2 * half)))
        return ("Metal2", net, point.x - half, low, point.x + half, high, 2 * half)

    def crossing(self, net, x, track, current, width, track_width):
        """The Via2 crossing of a column and its track as (net, x, y, width, height).

        Where the square of column and track holds too few cuts for the current, the crossing
        grows to a square pad on both metals that holds them.
        """
        size, space, enclosure = (units(self.table[name]) for name in ("Vn_a", "Vn_b", "Vn_c1"))
        fits = [max(1, (extent - 2 * enclosure + space) // (size + space)) for extent in (width, track_width)]
        count = template.cuts(current, "Via2")
        if fits[0] * fits[1] >= count:
            return (net, x, track, width, track_width)
        across = 1
        while across * across < count:
            across += 1
        side = across * (size + space) - space + 2 * enclosure
        side = max(side + side % 2, width, track_width)
        return (net, x, track, side, side)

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

    # one net on its track, or on two joined by a bridge
    def option(self, net, track, jog_x=None, bridge=None, terminals=None):
        """A net's columns and track, its jog to its lane, and with a bridge (height, x) the
        terminals of its far parts on a second track at that height, joined to the first by a
        Metal2 column at x. Given terminals, the option routes only those, with no bridge."""
        spec = self.spec
        if terminals is not None:
            near, far = terminals, []
        else:
            near, far = self.groups(net) if bridge else (self.terminals.get(net, []), [])
        jog = (jog_x,) + self.lanes[net] if net in self.lanes and jog_x is not None else None

        # add the jog to the track and the bridge to both tracks as points that are no terminal
        joints = {track: []}
        links = []
        if jog:
            joints[track].append((jog[0], spec.port_current(net)))
            if jog[1] != track:
                links.append((jog[0], jog[1], spec.port_current(net), False))
        if bridge:
            height, x = bridge
            current = min(sum(point.current for point in near), sum(point.current for point in far))
            joints[track].append((x, current))
            joints[height] = [(x, current)]
            links.append((x, height, current, True))
        pieces = [self.piece(net, track, near, joints[track])]
        if bridge:
            pieces.append(self.piece(net, height, far, joints[height]))
        shapes = [shape for piece in pieces for shape in piece.shapes]
        pads = [pad for piece in pieces for pad in piece.pads]
        spans = {}
        for piece in pieces:
            for key, found in piece.spans.items():
                spans.setdefault(key, []).extend(found)

        # join the track to the lane and to the second track
        for x, other, current, bridged in links:
            width = units(wire_width(current))
            pads.append(self.crossing(net, x, track, current, width, pieces[0].widths[x]))
            pads.append(self.crossing(net, x, other, current, width, pieces[1].widths[x] if bridged else width))
            spans.setdefault(("Metal2", 2 * x), []).append((min(other, track), max(other, track)))
        if jog:
            x, lane, edge = jog
            spans.setdefault(("Metal3", 2 * lane), []).append((0, x) if edge == "left" else (x, self.width))

        # crossing pads on both metals, and the track ends over the outer ones
        crossings = self.joined(pads)
        if len(crossings) < len({(x, y) for _, x, y, _, _ in pads}) and net in self.paired:
            return None
        for _, at, y, extent, height in crossings:
            shapes += [(layer, net, at - extent // 2, y - height // 2, at + extent // 2, y + height // 2,
                        min(extent, height)) for layer in LAYERS]
            for piece in pieces:
                if y != piece.track:
                    continue
                for x in piece.column_half:
                    if abs(at - x) * 2 <= extent:
                        piece.column_half[x] = max(piece.column_half[x], at + extent // 2 - x, x - at + extent // 2)
        for piece in pieces:
            for left, right, width in piece.segments:
                shapes.append(("Metal3", net, left - piece.column_half[left], piece.track - width // 2,
                               right + piece.column_half[right], piece.track + width // 2, width))

        # draw the jog and bridge columns, and the lane piece to the edge
        for x, other, current, _ in links:
            width = units(wire_width(current))
            shapes.append(("Metal2", net, x - width // 2, min(other, track) - width // 2, x + width // 2,
                           max(other, track) + width // 2, width))
        if jog:
            x, lane, edge = jog
            width = units(wire_width(spec.port_current(net)))
            left, right = (0, x + width // 2) if edge == "left" else (x - width // 2, self.width)
            shapes.append(("Metal3", net, left, lane - width // 2, right, lane + width // 2, width))
        option = Option((net,), shapes, crossings, {net: self.measure(net, shapes, spans)}, {net: track}, {net: 0})
        option.ends = {net: pieces[0].ends}
        option.far_ends = {net: pieces[1].ends} if bridge else {}
        option.current = {net: round(max(piece.largest for piece in pieces), 4)}
        return option

    def piece(self, net, track, terminals, joints):
        """Columns from terminals to one track, and the track's segments sized by the current that
        can cross them; joints are further points (x, current) on the track."""
        points = sorted([(point.x, point.current) for point in terminals] + joints)
        total = sum(current for _, current in points)
        passed, widths, segments = 0.0, {}, []
        xs = sorted({x for x, _ in points})
        largest = max(current for _, current in points)
        for index, x in enumerate(xs[:-1]):
            passed += sum(current for at, current in points if at == x)
            segments.append((x, xs[index + 1], units(wire_width(min(passed, total - passed)))))
            largest = max(largest, min(passed, total - passed))
        for left, right, width in segments:
            widths[left] = max(widths.get(left, 0), width)
            widths[right] = max(widths.get(right, 0), width)
        if len(xs) == 1:
            widths[xs[0]] = units(template.BASE_WIRE)

        # columns from every terminal, with their crossings; a net whose columns share one x
        # joins on Metal2 alone
        piece = Piece(track, widths=widths, segments=segments, ends=(xs[0], xs[-1]), largest=largest)
        if len(xs) > 1:
            piece.spans[("Metal3", 2 * track)] = [(xs[0], xs[-1])]
        for point in terminals:
            column = self.column(net, point, track, units(wire_width(point.current)), widths[point.x])
            piece.shapes.append(column)
            piece.column_half[point.x] = max(piece.column_half.get(point.x, 0), column[6] // 2)
            if len(xs) > 1:
                piece.pads.append(self.crossing(net, point.x, track, point.current, column[6], widths[point.x]))
            piece.spans.setdefault(("Metal2", 2 * point.x), []).append(self.column_span(net, point, column, track))
        for x, current in joints:
            piece.column_half[x] = max(piece.column_half.get(x, 0), units(wire_width(current)) // 2)
        return piece

    def groups(self, net):
        """Terminals of a split net on its own track and on the far parts' second track."""
        parts = set(self.spec.split.get(net, ()))
        terminals = self.terminals.get(net, [])
        far = [point for point in terminals if point.name.rsplit(".", 1)[0] in parts]
        return [point for point in terminals if point not in far], far

    def column_span(self, net, point, column, track):
        """Heights a column counts between its joints: its terminal, its track, and the centre line
        of any emitter plate of its own net that it runs into."""
        low, high = sorted((point.y, track))
        for left, bottom, right, top in self.plates.get(net, []):
            if column[2] <= right and left <= column[4] and column[3] <= top and bottom <= column[5]:
                middle = (bottom + top) // 2
                low, high = min(low, middle), max(high, middle)
        return low, high

    def measure(self, net, shapes, spans):
        """A net's drawn length as the layout checker counts it: on each centre line, the spans
        between joints, and the runs past them to half the width from the end.

        spans maps a layer and a doubled centre coordinate to the spans of its wires there, in
        grid units. Metal2 centre lines are vertical and Metal3 ones horizontal.
        """
        total = 0
        for (layer, centre), found in spans.items():
            vertical = layer == "Metal2"
            boxes = [shape for shape in shapes if shape[0] == layer and shape[1] == net and
                     (shape[2] + shape[4] if vertical else shape[3] + shape[5]) == centre]
            low, high = min(start for start, _ in found), max(end for _, end in found)
            covered, reach = 0, low
            for start, end in sorted(found):
                covered += max(0, end - max(start, reach))
                reach = max(reach, end)
            total += covered
            if not boxes:
                continue
            along = [(shape[3], shape[5]) if vertical else (shape[2], shape[4]) for shape in boxes]
            across = [shape[4] - shape[2] if vertical else shape[5] - shape[3] for shape in boxes]
            first, last = min(start for start, _ in along), max(end for _, end in along)
            wide_first = max(size for (start, _), size in zip(along, across) if start == first)
            wide_last = max(size for (_, end), size in zip(along, across) if end == last)
            total += max(0, 2 * (low - first) - wide_first) / 2 + max(0, 2 * (last - high) - wide_last) / 2
        return total

    def joined(self, crossings):
        """Crossings of one track whose pads would stand closer than the space rule, joined into one
        pad with one Via2 array, so that their metal merges and their cuts stay one array."""
        space = units(self.table["Mn_e"])
        found = []
        for net, x, y, extent, height in sorted(crossings, key=lambda crossing: (crossing[2], crossing[1])):
            if found and found[-1][2] == y and found[-1][1] + found[-1][3] // 2 + space > x - extent // 2:
                _, at, _, other, tall = found[-1]
                left, right = min(at - other // 2, x - extent // 2), max(at + other // 2, x + extent // 2)
                low = min(tall, height)
                if left + right & 1:
                    right += 1
                found[-1] = (net, (left + right) // 2, y, right - left, low)
            else:
                found.append((net, x, y, extent, height))
        return found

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
            column = self.column(net, point, track, units(wire_width(point.current)), track_width)
            option.shapes.append(column)
            if net == "VB":
                option.crossings.append(self.crossing(net, point.x, track, point.current, column[6], track_width))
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

    def tracks(self, net, terminals=None, lane=True):
        """Candidate track heights: on the routing grid, near the net's own terminals and lane."""
        step = units(template.TRACK_STEP)
        window = units(template.ROUTE_WINDOW)
        lane = lane and net in self.lanes
        heights = [point.y for point in (self.terminals.get(net, []) if terminals is None else terminals)]
        if lane:
            heights.append(self.lanes[net][0])
        low = max(min(heights) - window, units(template.VEE_RAIL[1]))
        high = min(max(heights) + window, units(template.VCC_RAIL[0]))
        found = list(range(-(-low // step) * step, high + 1, step))
        if lane and self.lanes[net][0] not in found:
            found.append(self.lanes[net][0])
        return sorted(found)

    def merged_jog(self, option):
        """True when a jog's or bridge's column runs into a terminal column of its own net at another x.

        The two would merge on Metal2 and share their crossing, which the length of the option
        does not count, so a pair takes another jog.
        """
        columns = [shape for shape in option.shapes if shape[0] == "Metal2"]
        for net in option.nets:
            if net not in self.lanes and net not in self.spec.split:
                continue
            xs = {point.x for point in self.terminals.get(net, [])}
            own = [shape for shape in columns if shape[1] == net and (shape[2] + shape[4]) // 2 in xs]
            jogs = [shape for shape in columns if shape[1] == net and (shape[2] + shape[4]) // 2 not in xs]
            space = units(self.table["Mn_b"])
            for jog in jogs:
                for shape in own:
                    if jog[2] < shape[4] + space and shape[2] < jog[4] + space and \
                            jog[3] < shape[5] + space and shape[3] < jog[5] + space:
                        return True
        return False

    # a split pair: its own tracks, second tracks and the bridges between them
    def bridged_options(self, positive, negative, jogs):
        """Options of a split pair: the near group on its cheapest heights, each with the jog
        nearest the edge that routes there, the far group on every height where it routes, and
        the two bridges half a pair pitch apart between the groups, where their columns fit."""
        pitch, step = units(template.PAIR_PITCH), units(template.BRIDGE_STEP)
        (near_p, far_p), (near_n, far_n) = self.groups(positive), self.groups(negative)

        def alone(track, jog, terminals_p, terminals_n):
            found = (self.option(positive, track, jog[0], terminals=terminals_p),
                     self.option(negative, track + pitch, jog[1], terminals=terminals_n))
            if all(option and self.fits(option) for option in found):
                return sum(option.length[net] for option, net in zip(found, (positive, negative)))
            return None

        # rank the heights of the near group, each with its jog, and of the far group
        mains = []
        for track in sorted(set(self.tracks(positive, near_p)) | set(self.tracks(negative, near_n))):
            for jog in jogs:
                length = alone(track, jog, near_p, near_n)
                if length is not None:
                    mains.append((length, track, jog))
                    break
        seconds = []
        for height in sorted(set(self.tracks(positive, far_p, lane=False)) | set(self.tracks(negative, far_n, lane=False))):
            length = alone(height, (None, None), far_p, far_n)
            if length is not None:
                seconds.append((length, height))
        mains = sorted(mains)[:template.BRIDGE_TRACKS[0]]
        seconds = [height for _, height in sorted(seconds)[:template.BRIDGE_TRACKS[1]]]

        # try bridges between the far and the near group, the N one toward the near group
        near_x = [point.x for point in near_p + near_n]
        far_x = [point.x for point in far_p + far_n]
        toward = 1 if min(near_x) > max(far_x) else -1
        low, high = sorted((min(max(far_x), max(near_x)), max(min(far_x), min(near_x))))
        shift, apart = toward * pitch // 2, units(template.PAIR_TO_PAIR)
        width = units(template.BASE_WIRE)
        found = []
        for _, track, jog in mains:
            for height in seconds:
                if abs(height - track) < apart:
                    continue
                for x in range(-(-low // step) * step, high + 1, step):
                    columns = [("Metal2", net, at - width // 2, min(one, other) - width // 2, at + width // 2,
                                max(one, other) + width // 2, width)
                               for net, at, one, other in ((positive, x, height, track),
                                                           (negative, x + shift, height + pitch, track + pitch))]
                    if not self.legal(Option((positive, negative), columns)):
                        continue
                    found.append(self.pair_option(positive, negative, track, jog,
                                                  bridges=((height, x), (height + pitch, x + shift))))
        return found

    def fits(self, option):
        return self.legal(option) and not self.inner_clash(option)

    # a pair on neighbouring tracks with equal drawn length
    def pair_option(self, positive, negative, track, jogs=(None, None), reverse=False, bridges=(None, None)):
        first = self.option(positive, track, jogs[0], bridges[0])
        second = self.option(negative, track + units(template.PAIR_PITCH), jogs[1], bridges[1])
        if first is None or second is None or self.merged_jog(first) or self.merged_jog(second):
            return None
        joined = Option((positive, negative), first.shapes + second.shapes, first.crossings + second.crossings,
                        {**first.length, **second.length}, {**first.track, **second.track},
                        {positive: 0, negative: 0}, ends={**first.ends, **second.ends},
                        current={**first.current, **second.current}, far_ends={**first.far_ends, **second.far_ends})
        short = positive if first.length[positive] < second.length[negative] else negative
        missing = abs(first.length[positive] - second.length[negative])
        if missing:
            # Lengthen the shorter net's track at its far end, away from its lane, or at its left
            # end when reversed. The stub takes the height of the track there, not of a crossing
            # pad, and adds to the run that the end already makes past the last crossing.
            y, ends = joined.track[short], joined.ends[short]
            toward_left = (self.spec.lane_edge(short) == "right") != reverse

            # A split pair takes the stub on its second track, away from the bridge, because its
            # own track runs where the other core's output pair must pass.
            bridge = bridges[0] if short == positive else bridges[1]
            if bridge:
                y, ends = bridge[0], joined.far_ends[short]
                toward_left = bridge[1] >= ends[1]
            tracks = [shape for shape in joined.shapes if shape[0] == "Metal3" and shape[1] == short
                      and shape[3] + shape[5] == 2 * y and shape[2] != 0 and shape[4] != self.width]
            if not tracks:
                return None
            if toward_left:
                edge = min(shape[2] for shape in tracks)
                over = ends[0] - edge
            else:
                edge = max(shape[4] for shape in tracks)
                over = edge - ends[1]
            heights = [shape[5] - shape[3] for shape in tracks if (shape[2] if toward_left else shape[4]) == edge]
            height = min(heights)
            size = round(missing + max(0, 2 * over - max(heights)) / 2 - over + height / 2)
            if toward_left:
                stub = ("Metal3", short, edge - size, y - height // 2, edge, y + height // 2, height)
            else:
                stub = ("Metal3", short, edge, y - height // 2, edge + size, y + height // 2, height)

            # only lane metal may stand in the edge band
            band = units(template.EDGE_BAND)
            if stub[2] < band or stub[4] > self.width - band:
                return None
            joined.shapes.append(stub)
            joined.stub[short] = size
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
        if positive in spec.split:
            options = router.bridged_options(positive, negative, jogs)
        else:
            options = [router.pair_option(positive, negative, track, pair) for track in heights for pair in jogs]

        # a pair with no lane whose stub finds no room at its right end may take it at the left end
        if positive not in router.lanes and positive not in spec.split:
            options = [option or router.pair_option(positive, negative, track, reverse=True)
                       for option, track in zip(options, heights)]
        groups.append([option for option in options
                       if option and router.legal(option) and not router.inner_clash(option)])

    # one option per group, with no two clashing
    model = cp_model.CpModel()
    chosen = [[model.NewBoolVar(f"o_{index}_{number}") for number in range(len(options))]
              for index, options in enumerate(groups)]
    for literals in chosen:
        model.AddExactlyOne(literals)
    arrays = [[router.arrays(option.shapes) for option in options] for options in groups]
    distinct = [{layer: _distinct(found, layer) for layer in LAYERS} for found in arrays]
    for first in range(len(groups)):
        for second in range(first + 1, len(groups)):
            for layer in LAYERS:
                _exclude(model, router, distinct[first][layer], distinct[second][layer], chosen[first], chosen[second])

    weights = [sum(spec.weight(net) * option.length[net] for net in option.nets)
               for options in groups for option in options]
    flat = [literal for literals in chosen for literal in literals]
    model.Minimize(sum(weight * literal for weight, literal in zip(weights, flat)))
    values = solve(model, f"routing of {spec.name}", seed, limit)
    picked = [options[next(number for number, literal in enumerate(literals) if values.Value(literal))]
              for options, literals in zip(groups, chosen)]
    return Routing(router, picked)


def _distinct(arrays, layer):
    """The distinct shapes of a group's options on one layer, which options hold each, and their
    bounding box; None when no option has a shape there.

    Options of one group share most of their shapes, so each distinct shape is compared once.
    """
    rows = [(index, shapes[layer]) for index, shapes in enumerate(arrays) if len(shapes[layer])]
    if not rows:
        return None
    owners = np.concatenate([np.full(len(shapes), index) for index, shapes in rows])
    shapes, inverse = np.unique(np.concatenate([shapes for _, shapes in rows]), axis=0, return_inverse=True)
    held = np.zeros((len(arrays), len(shapes)), dtype=np.float32)
    held[owners, inverse.reshape(-1)] = 1
    box = (shapes[:, 1].min(), shapes[:, 2].min(), shapes[:, 3].max(), shapes[:, 4].max())
    return shapes, held, box


def _exclude(model, router, first, second, first_literals, second_literals):
    """Forbid every pair of options of two groups whose shapes on one layer break a space rule.

    first and second are the groups' distinct shapes on that layer, as _distinct gives them.
    """
    if first is None or second is None:
        return
    (shapes_a, held_a, box_a), (shapes_b, held_b, box_b) = first, second
    reach = max(router._space()[:2])
    if box_a[0] >= box_b[2] + reach or box_b[0] >= box_a[2] + reach or \
            box_a[1] >= box_b[3] + reach or box_b[1] >= box_a[3] + reach:
        return

    # compare in blocks, to keep the clash matrices small, and carry each clash to the options
    # that hold its two shapes
    block = max(1, CLASH_BLOCK // len(shapes_b))
    clashing = np.zeros((len(held_a), len(held_b)), dtype=bool)
    for start in range(0, len(shapes_a), block):
        clash = router.clash(shapes_a[start:start + block], shapes_b).astype(np.float32)
        if clash.any():
            clashing |= (held_a[:, start:start + block] @ clash @ held_b.T) > 0
    for a, b in np.argwhere(clashing):
        model.AddBoolOr([first_literals[int(a)].Not(), second_literals[int(b)].Not()])


class Routing:
    """The options picked for a slice, as shapes, Via2 crossings and a per-net summary."""

    def __init__(self, router, picked):
        self.shapes = [shape for option in picked for shape in option.shapes]
        self.crossings = [crossing for option in picked for crossing in option.crossings]
        self.nets = {}
        pads = {(net, x - width // 2, y - height // 2, x + width // 2, y + height // 2)
                for net, x, y, width, height in self.crossings}
        for option in picked:
            for net in option.nets:
                currents = [point.current for point in router.terminals.get(net, [])]
                if net in router.lanes:
                    currents.append(router.spec.port_current(net))
                currents.append(option.current.get(net, 0.0))
                self.nets[net] = {
                    "track": round(option.track[net] * UNIT, 3),
                    "length_um": round(option.length[net] * UNIT, 3),
                    "stub_um": round(option.stub[net] * UNIT, 3),
                    "current_ma": max(currents),
                    "width_um": round(max(shape[6] for shape in option.shapes
                                          if shape[1] == net and shape[0] in LAYERS and shape[1:6] not in pads)
                                      * UNIT, 3),
                }
