"""Current density against the kit's JMAX"""

import klayout.db as db

from .findings import Finding


class Net:
    """The items of one drawn net, the joins between them and the current each can carry."""

    def __init__(self, drawn, trace, description, net):
        self.drawn, self.net = drawn, net
        terminals = drawn.terminals()
        self.current = {}
        for number, terminal in enumerate(terminals):
            if terminal.net == net:
                self.current[("terminal", number)] = trace.terminal_current.get(id(terminal), 0.0)
        for number, pin in enumerate(drawn.pins):
            if pin.net == net:
                self.current[("pin", number)] = description["ports"].get(pin.name, {}).get("current_ma", 0.0)
        self.pieces = [piece for piece in drawn.pieces if piece.net == net]
        self.items = [("piece", piece.index) for piece in self.pieces] + list(self.current)
        self.total = sum(self.current.values())
        members = set(self.items)
        self.edges = [edge for edge in drawn.edges if edge[0] in members]
        self.pairs = {(first, second) for first, second, _ in self.edges}

        # arrays: cuts that join the same metal below and above and stand within two cut widths of
        # each other, where metal that touches counts as one
        metal = self.groups(skip=range(len(drawn.cuts)))
        found = {}
        for number, cut in enumerate(drawn.cuts):
            if cut.below and cut.above and cut.below[0] in members:
                found.setdefault((metal[cut.below[0]], metal[cut.above[0]]), []).append(number)
        self.arrays = []
        for numbers in found.values():
            reach = 2 * max(drawn.cuts[number].box.width() for number in numbers)
            clusters = []
            for number in numbers:
                box = drawn.cuts[number].box.enlarged(reach, reach)
                near = [cluster for cluster in clusters if any(box.overlaps(drawn.cuts[other].box)
                                                               for other in cluster)]
                merged = [number] + [other for cluster in near for other in cluster]
                clusters = [cluster for cluster in clusters if cluster not in near] + [merged]
            self.arrays += clusters

        # where each item meets each piece: cuts, pins and terminal metal, one region per item
        shapes = {}
        for first, second, what in self.edges:
            for item, other in ((first, second), (second, first)):
                if item[0] != "piece":
                    continue
                piece = drawn.pieces[item[1]]
                kind, number = what
                if kind == "cut":
                    found = [drawn.cuts[number].box]
                elif kind == "pin":
                    found = [drawn.pins[number].box]
                elif other[0] == "terminal":
                    found = list((terminals[other[1]].region & db.Region(piece.polygon).sized(1)).each())
                else:
                    continue
                shapes.setdefault(item[1], {}).setdefault(other, []).extend(found)
        self.contacts = {piece: {other: db.Region(found) for other, found in found_by.items()}
                         for piece, found_by in shapes.items()}

    def centre(self, item):
        kind, number = item
        if kind == "terminal":
            return self.drawn.terminals()[number].region.bbox().center()
        return self.drawn.pins[number].box.center()

    def groups(self, skip=(), replaced=None):
        """Joined groups of items, as a map of item to group root.

        skip lists cuts to leave out; replaced names a piece cut through by a slit, with the joins
        of its parts that stand in for its own.
        """
        parent = {item: item for item in self.items}

        def find(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        def join(first, second):
            parent.setdefault(first, first)
            parent.setdefault(second, second)
            parent[find(first)] = find(second)

        pairs = self.pairs if not skip else {(first, second) for first, second, what in self.edges
                                             if not (what[0] == "cut" and what[1] in skip)}
        for first, second in pairs:
            if replaced and replaced[0] in (first, second):
                continue
            join(first, second)
        if replaced:
            for first, second in replaced[1]:
                join(first, second)
        return {item: find(item) for item in parent}

    def split(self, roots, first, second):
        """Current on each side when first and second stand in different groups, else None."""
        if roots[first] == roots[second]:
            return None
        one = sum(current for item, current in self.current.items() if roots[item] == roots[first])
        other = sum(current for item, current in self.current.items() if roots[item] == roots[second])
        return one, other


def check(drawn, description, trace, figures):
    """Every via array and every cross-section of every wire against the kit's JMAX."""
    findings, worst = [], None
    for net in sorted({piece.net for piece in drawn.pieces}):
        model = Net(drawn, trace, description, net)
        if model.total <= 0:
            continue
        name = trace.net_name(net)
        for result in _vias(model, figures) + _wires(model, figures):
            ratio, layer, place, text = result
            if worst is None or ratio > worst[0]:
                worst = (ratio, f"{name} {layer}", place)
            if ratio > 1 + 1e-9:
                findings.append(Finding("current", f"{name} {layer}", *place, text))
    return findings, worst


def _vias(model, figures):
    """Each array of cuts between the same items against its cut count times the via JMAX."""
    drawn = model.drawn
    found = []
    for numbers in model.arrays:
        cuts = [drawn.cuts[number] for number in numbers]
        layer = cuts[0].layer
        roots = model.groups(skip=set(numbers))
        sides = model.split(roots, cuts[0].below[0], cuts[0].above[0])

        # An array in a loop is given half the net's current, the most that any cut can carry.
        current = min(sides) if sides else model.total / 2
        capacity = len(cuts) * figures.jmax[layer]
        box = db.Box()
        for cut in cuts:
            box += cut.box
        place = drawn.place(box)
        found.append((current / capacity, layer, place,
                      f"{current:.3f} mA through {len(cuts)} cut{'s' if len(cuts) > 1 else ''}"
                      f"{'' if sides else ' in a loop, taken as half the net'}, "
                      f"JMAX {figures.jmax[layer]:.2f} mA per cut allows {capacity:.3f} mA"))
    return found


def _wires(model, figures):
    """Every cross-section of every piece, the worst one per piece."""
    found = []
    for piece in model.pieces:
        results = []
        for horizontal in (True, False):
            results += _sections(model, piece, figures, horizontal)
        if results:
            found.append(max(results, key=lambda result: result[0]))
    return found


def _sections(model, piece, figures, horizontal):
    """Cross-sections of a piece across one axis, between every two places where its outline or a join changes.

    A slit through the section that parts the net gives it the smaller current of the two sides.
    A section in a loop, such as a stacked rail, takes the current across the whole line through
    it, shared among that line's sections by their conductance.
    """
    drawn = model.drawn
    polygon = piece.polygon
    whole = db.Region(polygon)
    box = polygon.bbox()
    attached = list(model.contacts.get(piece.index, {}).items())

    # places where something changes along the axis
    events = set()
    for point in polygon.each_point_hull():
        events.add(point.x if horizontal else point.y)
    for _, contact in attached:
        bound = contact.bbox()
        events.update((bound.left, bound.right) if horizontal else (bound.bottom, bound.top))
    low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
    events = sorted(event for event in events if low <= event <= high)

    found = []
    for start, end in zip(events, events[1:]):
        if end - start < 1:
            continue
        strip = db.Box(start, box.bottom, end, box.top) if horizontal else db.Box(box.left, start, box.right, end)
        for section in (whole & db.Region(strip)).each():
            slit = section.bbox()
            width = slit.height() if horizontal else slit.width()
            before = db.Box(start - 1, slit.bottom, start, slit.top) if horizontal else \
                db.Box(slit.left, start - 1, slit.right, start)
            after = db.Box(end, slit.bottom, end + 1, slit.top) if horizontal else \
                db.Box(slit.left, end, slit.right, end + 1)
            if (whole & db.Region(before)).is_empty() or (whole & db.Region(after)).is_empty():
                continue
            current = _slit(model, piece, whole, slit, before, after, attached)
            share = 1.0
            if current is None:
                current, share = _line(model, piece, slit, horizontal, start, end, figures)
            current *= share
            capacity = drawn.um(width) * figures.jmax[piece.layer]
            place = drawn.place(slit)
            found.append((current / capacity, piece.layer, place,
                          f"{current:.3f} mA across {drawn.um(width):.3f} um, "
                          f"JMAX {figures.jmax[piece.layer]:.2f} mA/um allows {capacity:.3f} mA"))
    return found


def _slit(model, piece, whole, slit, before, after, attached):
    """Current across a slit that parts the net, or None when the two sides stay joined."""
    parts = list((whole - db.Region(slit)).each())
    if len(parts) < 2:
        return None
    names = [("part", piece.index, number) for number in range(len(parts))]
    regions = [db.Region(part) for part in parts]
    grown = [region.sized(1) for region in regions]
    joins = []
    for other, contact in attached:
        for name, region in zip(names, grown):
            if contact.bbox().touches(region.bbox()) and not (contact & region).is_empty():
                joins.append((other, name))
    first = next(name for name, region in zip(names, regions) if not (region & db.Region(before)).is_empty())
    second = next(name for name, region in zip(names, regions) if not (region & db.Region(after)).is_empty())
    roots = model.groups(replaced=(("piece", piece.index), joins))
    for name in names:
        roots.setdefault(name, name)
    sides = model.split(roots, first, second)
    return min(sides) if sides else None


def _line(model, piece, slit, horizontal, start, end, figures):
    """Current across the whole line through a section, and the section's share of it by conductance."""
    drawn = model.drawn
    middle = (start + end) // 2
    conductance, own = 0.0, 0.0

    # the net's wires and the devices' own terminal metal
    metal = [(other.layer, db.Region(other.polygon), other.index) for other in model.pieces]
    metal += [(terminal.layer, terminal.region, None) for number, terminal in enumerate(drawn.terminals())
              if ("terminal", number) in model.current]
    for layer, region, index in metal:
        bound = region.bbox()
        line = db.Box(middle, bound.bottom, middle + 1, bound.top) if horizontal else \
            db.Box(bound.left, middle, bound.right, middle + 1)
        for section in (region & db.Region(line)).each():
            across = section.bbox().height() if horizontal else section.bbox().width()
            value = drawn.um(across) / figures.sheet[layer]
            conductance += value
            if index == piece.index and section.bbox().touches(slit):
                own += value
    below = sum(current for item, current in model.current.items()
                if (model.centre(item).x if horizontal else model.centre(item).y) <= middle)
    return min(below, model.total - below), (own / conductance if conductance else 1.0)
