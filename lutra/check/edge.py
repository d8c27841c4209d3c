"""Edge band"""

import klayout.db as db

from .. import template
from ..slice import wire_width
from .findings import Finding

RING_LAYERS = ("Metal1", "pSD", "Activ", "Cont")
RAIL_LAYERS = ("Metal1", "Metal2", "Metal3", "Via1", "Via2")


def allowed(drawn, description, layer, side):
    """Where template metal may stand in the band of one side edge, on one layer, in database units."""
    def units(value):
        return round(value / drawn.dbu)

    width, band = drawn.width, units(template.EDGE_BAND)
    left, right = (0, band) if side == "left" else (width - band, width)
    boxes = []

    # rails, VB and lanes
    if layer in RAIL_LAYERS:
        for bottom, top in (template.VEE_RAIL, template.VCC_RAIL):
            boxes.append(db.Box(left, units(bottom), right, units(top)))
    if layer in ("Metal3", "Metal3.pin"):
        if layer == "Metal3.pin":
            for bottom, top in (template.VEE_RAIL, template.VCC_RAIL):
                boxes.append(db.Box(left, units(bottom), right, units(top)))
        boxes.append(db.Box(left, units(template.VB_TRACK[0]), right, units(template.VB_TRACK[1])))
        for value in description["ports"].values():
            if value.get("edge") == side:
                half = wire_width(value["current_ma"]) / 2
                boxes.append(db.Box(left, units(value["lane_um"] - half), right, units(value["lane_um"] + half)))

    # substrate ring: bottom, side and top segments
    if layer in RING_LAYERS:
        ring, top = units(template.RING_WIDTH), units(template.RING_TOP[1])
        edge = (0, ring) if side == "left" else (width - ring, width)
        boxes += [db.Box(edge[0], 0, edge[1], top), db.Box(left, 0, right, ring),
                  db.Box(left, units(template.RING_TOP[0]), right, top)]
    return db.Region(boxes)


def check(drawn, description, trace):
    """Within the band of either side edge, nothing but the rails, ring, VB and lanes."""
    findings = []
    band = round(template.EDGE_BAND / drawn.dbu)
    names = {index: name for name, index in ((name, drawn.index(name)) for name in template.LAYERS)
             if index is not None}
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        layer = names.get(index, f"{info.layer}/{info.datatype}")
        if layer.endswith(".label") or layer == "TEXT":
            continue
        shapes = db.Region(drawn.top.begin_shapes_rec(index))
        for side, strip in (("left", db.Box(0, drawn.box.bottom, band, drawn.box.top)),
                            ("right", db.Box(drawn.width - band, drawn.box.bottom, drawn.width, drawn.box.top))):
            extra = (shapes & db.Region(strip)) - allowed(drawn, description, layer, side)
            for polygon in extra.merged().each():
                box = polygon.bbox()
                subject = layer
                if layer in ("Metal1", "Metal2", "Metal3"):
                    piece = drawn.piece_at(layer, box.center())
                    if piece is not None:
                        subject = f"{layer} {trace.net_name(piece.net)}"
                findings.append(Finding("edge", subject, *drawn.place(box),
                                        f"{drawn.um(box.width()):.3f} x {drawn.um(box.height()):.3f} um "
                                        f"within {template.EDGE_BAND:.2f} um of the {side} edge"))
    return findings
