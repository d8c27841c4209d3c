"""Width, space and via rules"""

import klayout.db as db

from .findings import Finding
from .layout import METALS, VIAS

# the kit's rule names by layer: width, space, wide space, its width and its parallel run
METAL_RULES = {
    "Metal1": ("M1_a", "M1_b", "M1_e", "M1_e_w", "M1_e_cr"),
    "Metal2": ("Mn_a", "Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr"),
    "Metal3": ("Mn_a", "Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr"),
}

# Via size, space, and the metal's enclosure below and above. The kit gives Metal(n) the same
# enclosure of the via below it (Mn.c, Mn.c1) as Via(n) has, so one pair of values serves both.
VIA_RULES = {
    "Via1": ("V1_a", "V1_b", ("V1_c", "V1_c1"), ("Vn_c", "Vn_c1")),
    "Via2": ("Vn_a", "Vn_b", ("Vn_c", "Vn_c1"), ("Vn_c", "Vn_c1")),
}


def check(drawn, table, trace):
    findings = []
    for layer in METALS:
        findings += _metal(drawn, table, trace, layer)
    for layer in VIAS:
        findings += _via(drawn, table, layer)
    return findings


def _units(drawn, value):
    return round(value / drawn.dbu)


def _subject(drawn, trace, layer, box):
    """The net names of the top-cell metal at a place, or the layer alone."""
    nets = sorted({trace.net_name(piece.net) for piece in drawn.by_layer[layer]
                   if piece.polygon.bbox().touches(box) and piece.polygon.touches(box)})
    return f"{layer} {'/'.join(nets)}" if nets else layer


def _metal(drawn, table, trace, layer):
    width, space, wide, wide_width, run = (table[name] for name in METAL_RULES[layer])
    metal = drawn.region(layer).merged()
    found = []
    for pairs, rule, limit in (
            (metal.width_check(_units(drawn, width)), "width", width),
            (metal.space_check(_units(drawn, space)), "space", space)):
        for pair in pairs.each():
            found.append(Finding(rule, _subject(drawn, trace, layer, pair.bbox()), *drawn.place(pair.bbox()),
                                 f"{drawn.um(pair.distance()):.3f} um, rule {limit:.3f} um"))

    # Wide-metal space, as the kit's deck draws it: parts wider than the threshold against all metal,
    # where the two run side by side for more than the parallel run.
    half = _units(drawn, wide_width / 2)
    parts = metal.sized(-half).sized(half)
    pairs = metal.separation_check(parts, _units(drawn, wide), False, db.Region.Euclidian, None,
                                   _units(drawn, run) + 1, None)
    for pair in pairs.each():
        found.append(Finding("space", _subject(drawn, trace, layer, pair.bbox()), *drawn.place(pair.bbox()),
                             f"{drawn.um(pair.distance()):.3f} um beside wide metal, rule {wide:.3f} um"))
    return found


def _via(drawn, table, layer):
    size_rule, space_rule, below_rules, above_rules = VIA_RULES[layer]
    size, space = table[size_rule], table[space_rule]
    cuts = drawn.region(layer)
    found = []

    # every cut exactly the via size
    side = _units(drawn, size)
    for polygon in cuts.each_merged():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != side or box.height() != side:
            found.append(Finding("via", layer, *drawn.place(box),
                                 f"cut {drawn.um(box.width()):.3f} x {drawn.um(box.height()):.3f} um, "
                                 f"rule {size:.3f} um square"))
    for pair in cuts.space_check(_units(drawn, space)).each():
        found.append(Finding("via", layer, *drawn.place(pair.bbox()),
                             f"cuts {drawn.um(pair.distance()):.3f} um apart, rule {space:.3f} um"))

    # enclosure of the top cell's own cuts by the metal below and above
    own = drawn.region(layer, flat=False)
    lower, upper = VIAS[layer]
    for metal, (plain, endcap) in ((lower, below_rules), (upper, above_rules)):
        found += _enclosure(drawn, own, metal, layer, table[plain], table[endcap])
    return found


def _enclosure(drawn, cuts, metal_layer, layer, plain, endcap):
    """Each cut: inside the metal by the plain enclosure on every side, and by the endcap on two opposite sides."""
    metal = drawn.region(metal_layer).merged()
    found = []
    grow_plain, grow_endcap = _units(drawn, plain), _units(drawn, endcap)
    for polygon in cuts.each():
        box = polygon.bbox()
        if (db.Region(box.enlarged(grow_endcap, grow_endcap)) - metal).is_empty():
            continue
        sides = _sides(metal, box, grow_endcap)
        least = min(sides)
        across = min(sides[0], sides[2])
        along = min(sides[1], sides[3])
        if least < grow_plain or max(across, along) < grow_endcap:
            found.append(Finding("via", f"{layer} in {metal_layer}", *drawn.place(box),
                                 f"enclosure left {drawn.um(sides[0]):.3f}, bottom {drawn.um(sides[1]):.3f}, "
                                 f"right {drawn.um(sides[2]):.3f}, top {drawn.um(sides[3]):.3f} um; rule "
                                 f"{plain:.3f} um on every side and {endcap:.3f} um on two opposite sides"))
    return found


def _sides(metal, box, reach):
    """Enclosure of a box on its left, bottom, right and top side, each counted up to reach (negative when outside)."""
    local = metal & db.Region(box.enlarged(reach + 1, reach + 1))
    if not (db.Region(box) - local).is_empty():
        return [-1, -1, -1, -1]
    found = []
    for dx, dy in ((-1, 0), (0, -1), (1, 0), (0, 1)):
        low, high = 0, reach + 1
        while low < high:
            middle = (low + high + 1) // 2
            grown = db.Box(box.left - (middle if dx < 0 else 0), box.bottom - (middle if dy < 0 else 0),
                           box.right + (middle if dx > 0 else 0), box.top + (middle if dy > 0 else 0))
            if (db.Region(grown) - local).is_empty():
                low = middle
            else:
                high = middle - 1
        found.append(low)
    return found
