"""Drawn length of differential nets"""

import klayout.db as db

from .findings import Finding

LAYERS = ("Metal2", "Metal3")

# The router makes both nets of a pair equally long in whole grid steps, measured like this from
# via to via, so any difference of one grid step (0.005 um) or more is a mismatch. Where the two
# nets differ in structure (a narrow column ending in a wide track, say) the end allowances of
# this measure can differ too, and the difference is reported, not absorbed.
TOLERANCE = 0.005


class Wire:
    """Drawn boxes of one net on one layer that share a centre line, in doubled database units."""

    def __init__(self, layer, net, horizontal, centre, box):
        self.layer, self.net, self.horizontal, self.centre = layer, net, horizontal, centre
        self.boxes = [box]
        self.low, self.high = self.span(box)

    def span(self, box):
        return (2 * box.left, 2 * box.right) if self.horizontal else (2 * box.bottom, 2 * box.top)

    def takes(self, box):
        low, high = self.span(box)
        return low <= self.high and self.low <= high

    def add(self, box):
        low, high = self.span(box)
        self.boxes.append(box)
        self.low, self.high = min(self.low, low), max(self.high, high)

    def width_at(self, end):
        """The width of the wire at one end of its span."""
        found = [box for box in self.boxes if end in self.span(box)]
        return 2 * max(box.height() if self.horizontal else box.width() for box in found)

    def holds(self, point):
        """True when a point, in doubled units, lies on one of the wire's boxes."""
        x, y = point
        return any(2 * box.left <= x <= 2 * box.right and 2 * box.bottom <= y <= 2 * box.top for box in self.boxes)

    def position(self, point):
        """The place along the centre line nearest a point, both in doubled units."""
        along = point[0] if self.horizontal else point[1]
        return min(max(along, self.low), self.high)


def wires(drawn, nets):
    """The wires of the nets named, from the top cell's own boxes on Metal2 and Metal3.

    Metal3 runs horizontal. Metal2 runs vertical, except a box wider than it is tall, such as an
    emitter plate, that is no part of a vertical wire on its own centre line. Boxes of one net,
    layer and direction on one centre line that overlap or touch make one wire.
    """
    found = []
    for layer in LAYERS:
        index = drawn.index(layer)
        if index is None:
            continue
        boxes = []
        for polygon in db.Region(drawn.top.shapes(index)).each():
            if polygon.is_box():
                boxes.append(polygon.bbox())
            else:
                boxes += [part.bbox() for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        upright = [box for box in boxes if box.width() <= box.height()]
        for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
            piece = drawn.piece_at(layer, box.center())
            if piece is None or piece.net not in nets:
                continue
            horizontal = layer == "Metal3" or (box.width() > box.height() and not any(
                other.left + other.right == box.left + box.right and other.touches(box) for other in upright))
            centre = box.top + box.bottom if horizontal else box.left + box.right
            for wire in found:
                if (wire.layer, wire.net, wire.horizontal, wire.centre) == (layer, piece.net, horizontal, centre) \
                        and wire.takes(box):
                    wire.add(box)
                    break
            else:
                found.append(Wire(layer, piece.net, horizontal, centre, box))
    return found


def joints(drawn, nets):
    """Via arrays, terminals and pins of the nets, each as (layer, net, centre box)."""
    found = []
    for via, (lower, upper) in (("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3"))):
        cuts = [cut for cut in drawn.cuts if cut.layer == via]
        for cluster in _arrays(cuts):
            box = db.Box()
            for cut in cluster:
                box += cut.box
            for layer, side in ((lower, cluster[0].below), (upper, cluster[0].above)):
                for kind, number in side:
                    if kind == "piece" and layer in LAYERS and drawn.pieces[number].net in nets:
                        found.append((layer, drawn.pieces[number].net, box))
    for terminal in drawn.terminals():
        if terminal.layer not in LAYERS or terminal.net not in nets:
            continue
        overlap = db.Region()
        for piece in drawn.by_layer[terminal.layer]:
            if piece.net == terminal.net:
                overlap += terminal.region & db.Region(piece.polygon)
        if not overlap.is_empty():
            found.append((terminal.layer, terminal.net, overlap.bbox()))
    for pin in drawn.pins:
        if pin.piece >= 0 and drawn.pieces[pin.piece].net in nets:
            found.append(("Metal3", drawn.pieces[pin.piece].net, _edge_point(drawn, pin.box)))
    return found


def _arrays(cuts):
    """Cuts of one layer grouped into arrays: cuts within two cut widths of each other."""
    clusters = []
    for cut in cuts:
        reach = 2 * cut.box.width()
        grown = cut.box.enlarged(reach, reach)
        near = [cluster for cluster in clusters if any(grown.overlaps(other.box) for other in cluster)]
        clusters = [cluster for cluster in clusters if cluster not in near] + \
            [[cut] + [other for cluster in near for other in cluster]]
    return clusters


def lengths(drawn, nets):
    """Drawn length in um of each net named: the centre line of every Metal2 and Metal3 wire of
    the net that lies between two joints.

    Joints are via arrays, terminals and pins, each where its centre falls on the wire. Wires of a
    net meet where their centre lines cross, and two that touch side by side join where they
    overlap, at no length. Wire in a loop counts in full. A wire that runs on past its last joint,
    as a length-matching stub does, adds that run up to half its width from its end.
    """
    found = {net: 0.0 for net in nets}
    drawn_wires = wires(drawn, nets)
    stops = {id(wire): set() for wire in drawn_wires}
    edges, held = [], set()

    # joints on the wires that hold their centres
    for layer, net, box in joints(drawn, nets):
        centre = _doubled(box)
        holding = [wire for wire in drawn_wires if (wire.layer, wire.net) == (layer, net) and wire.holds(centre)]
        if not holding:
            holding = [wire for wire in drawn_wires if (wire.layer, wire.net) == (layer, net)
                       and any(item.touches(box) for item in wire.boxes)]
        node = ("joint", layer, net, box.left, box.bottom, box.right, box.top)
        for wire in holding:
            place = wire.position(centre)
            stops[id(wire)].add(place)
            held.add((id(wire), place))
            edges.append(((id(wire), place), node, 0))

    # wires of one net that meet
    for number, first in enumerate(drawn_wires):
        for second in drawn_wires[number + 1:]:
            if (first.layer, first.net) != (second.layer, second.net):
                continue
            touching = [(one, other) for one in first.boxes for other in second.boxes if one.touches(other)]
            if not touching:
                continue
            if first.horizontal != second.horizontal:
                across, along = (first, second) if first.horizontal else (second, first)
                at_across = min(max(along.centre, across.low), across.high)
                at_along = min(max(across.centre, along.low), along.high)
                stops[id(across)].add(at_across)
                stops[id(along)].add(at_along)
                edges.append(((id(across), at_across), (id(along), at_along),
                              abs(at_across - along.centre) + abs(at_along - across.centre)))
            else:
                one, other = touching[0]
                overlap = one & other if one.overlaps(other) else one + other
                middle = first.position(_doubled(overlap))
                stops[id(first)].add(middle)
                stops[id(second)].add(middle)
                edges.append(((id(first), middle), (id(second), middle), 0))

    # centre-line pieces between the stops of every wire
    ends = {}
    for wire in drawn_wires:
        places = sorted(stops[id(wire)] | {wire.low, wire.high})
        for start, end in zip(places, places[1:]):
            edges.append(((id(wire), start), (id(wire), end), end - start))
        ends[(id(wire), wire.low)] = wire
        ends[(id(wire), wire.high)] = wire

    # keep the pieces between joints: strip every loose end that is not a joint
    kept = _core(edges, held)
    for (first, second, size) in kept:
        found[_net_of(first, second, drawn_wires)] += size / 2 * drawn.dbu

    # runs past the last joint, to half the width from the end
    touched = {node for first, second, _ in kept for node in (first, second)}
    for wire in drawn_wires:
        inner = [place for place in stops[id(wire)] if (id(wire), place) in touched]
        if not inner:
            continue
        for end, last in ((wire.low, min(inner)), (wire.high, max(inner))):
            if (id(wire), end) in touched:
                continue
            run = abs(end - last) - wire.width_at(end) / 2
            found[wire.net] += max(0, run) / 2 * drawn.dbu
    return {net: round(value, 4) for net, value in found.items()}


def _doubled(box):
    return box.left + box.right, box.bottom + box.top


def _core(edges, held):
    """The edges that lie between joints: loose ends that hold no joint are stripped one by one."""
    degree, neighbours = {}, {}
    for number, (first, second, _) in enumerate(edges):
        for node in (first, second):
            degree[node] = degree.get(node, 0) + 1
            neighbours.setdefault(node, []).append(number)
    removed = set()
    fixed = held | {node for node in degree if node[0] == "joint"}
    loose = [node for node, count in degree.items() if count <= 1 and node not in fixed]
    while loose:
        node = loose.pop()
        for number in neighbours[node]:
            if number in removed:
                continue
            removed.add(number)
            first, second, _ = edges[number]
            other = second if first == node else first
            degree[other] -= 1
            if degree[other] <= 1 and other not in fixed:
                loose.append(other)
    return [edge for number, edge in enumerate(edges) if number not in removed]


def _net_of(first, second, drawn_wires):
    for node in (first, second):
        if node[0] == "joint":
            return node[2]
    return next(wire.net for wire in drawn_wires if id(wire) == first[0])


def _edge_point(drawn, box):
    """A pin joins at the slice edge it lies on, else at its centre."""
    if box.left <= 0:
        return db.Box(0, box.center().y, 0, box.center().y)
    if box.right >= drawn.width:
        return db.Box(drawn.width, box.center().y, drawn.width, box.center().y)
    return db.Box(box.center(), box.center())


def check(drawn, description, trace):
    """Both nets of every pair drawn to the same length within the tolerance."""
    nets = {trace.nets[net] for pair in description["pairs"] for net in pair if net in trace.nets}
    found = lengths(drawn, nets)
    findings, worst = [], None
    for positive, negative in description["pairs"]:
        if positive not in trace.nets or negative not in trace.nets:
            continue
        first, second = found[trace.nets[positive]], found[trace.nets[negative]]
        mismatch = round(first - second, 4)
        if worst is None or abs(mismatch) > abs(worst[0]):
            worst = (mismatch, f"{positive}/{negative}")
        if abs(mismatch) > TOLERANCE + 1e-9:
            place = _place(drawn, trace.nets[positive if first > second else negative])
            findings.append(Finding("length", f"{positive}/{negative}", *place,
                                    f"{positive} {first:.3f} um, {negative} {second:.3f} um, "
                                    f"mismatch {mismatch:+.3f} um, tolerance {TOLERANCE:.3f} um"))
    return findings, worst, found


def _place(drawn, net):
    """Centre of a net's Metal3, to name where its longer wiring lies."""
    region = db.Region([piece.polygon for piece in drawn.by_layer["Metal3"] if piece.net == net])
    return drawn.place(region.bbox()) if not region.is_empty() else (0.0, 0.0)
