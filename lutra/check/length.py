"""Drawn length of differential nets"""

import klayout.db as db

from .findings import Finding

LAYERS = ("Metal2", "Metal3")

# The router makes both nets of a pair equally long in whole grid steps, measured like this from
# via to via, so any difference of one grid step (0.005 um) or more is a mismatch. Where the two
# nets differ in structure (a narrow column ending in a wide track, say) the end allowances of
# this measure can differ too, and the difference is reported, not absorbed.
TOLERANCE = 0.005


def lengths(drawn, nets):
    """Drawn length in um of each net named: its Metal2 and Metal3 wires from via to via, terminal and pin.

    Within each wire the joints (via arrays, terminals, pins) are joined by the shortest tree of
    horizontal and vertical runs. A wire that runs on past its last joint, as a length-matching
    stub does, adds that run up to half its width from its end.
    """
    joints = {}
    for number, cut in enumerate(drawn.cuts):
        items = cut.below + cut.above
        for item in items:
            if item[0] == "piece" and drawn.pieces[item[1]].layer in LAYERS:
                others = tuple(sorted(other for other in items if other != item))
                joints.setdefault(item[1], {}).setdefault(("cut", others), []).append(cut.box)
    for terminal in drawn.terminals():
        for piece in drawn.by_layer.get(terminal.layer, []):
            if terminal.layer in LAYERS and piece.net in nets:
                overlap = terminal.region & db.Region(piece.polygon)
                if not overlap.is_empty():
                    joints.setdefault(piece.index, {})[("terminal", id(terminal))] = [overlap.bbox()]
    for pin in drawn.pins:
        if pin.piece >= 0:
            joints.setdefault(pin.piece, {})[("pin", id(pin))] = [_edge_point(drawn, pin.box)]

    found = {net: 0.0 for net in nets}
    for piece in drawn.pieces:
        if piece.layer not in LAYERS or piece.net not in nets:
            continue
        points = []
        for boxes in joints.get(piece.index, {}).values():
            box = db.Box()
            for item in boxes:
                box += item
            points.append((box.left + box.right, box.bottom + box.top))
        found[piece.net] += (_tree(points) + _runs(piece.polygon, points)) / 2 * drawn.dbu
    return {net: round(value, 4) for net, value in found.items()}


def _edge_point(drawn, box):
    """A pin joins at the slice edge it lies on, else at its centre."""
    if box.left <= 0:
        return db.Box(0, box.center().y, 0, box.center().y)
    if box.right >= drawn.width:
        return db.Box(drawn.width, box.center().y, drawn.width, box.center().y)
    return db.Box(box.center(), box.center())


def _tree(points):
    """Length of the shortest tree of Manhattan runs over the points, doubled coordinates."""
    if len(points) < 2:
        return 0
    reached, rest, total = [points[0]], list(points[1:]), 0
    while rest:
        step, index = min((abs(x - a) + abs(y - b), number)
                          for number, (x, y) in enumerate(rest) for a, b in reached)
        total += step
        reached.append(rest.pop(index))
    return total


def _runs(polygon, points):
    """Runs of a wire past its outermost joints, each to half the wire's width from its end (doubled)."""
    if not points:
        return 0
    box = polygon.bbox()
    region = db.Region(polygon)
    xs, ys = [x for x, _ in points], [y for _, y in points]
    ends = (
        (db.Box(box.left, box.bottom, box.left + 1, box.top), min(xs) - 2 * box.left, True),
        (db.Box(box.right - 1, box.bottom, box.right, box.top), 2 * box.right - max(xs), True),
        (db.Box(box.left, box.bottom, box.right, box.bottom + 1), min(ys) - 2 * box.bottom, False),
        (db.Box(box.left, box.top - 1, box.right, box.top), 2 * box.top - max(ys), False),
    )
    total = 0
    for strip, reach, horizontal in ends:
        end = (region & db.Region(strip)).bbox()
        width = end.height() if horizontal else end.width()
        total += max(0, reach - width)
    return total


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
