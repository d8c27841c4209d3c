"""Slice generation"""

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from . import lef, rules, template
from .place import FloorplanError, place
from .route import route
from .slice import SUPPLIES, Drawing, draw_frame, wire_width
from .slices import SLICES
from .solve import SolverError
from .template import snap


class BuildError(Exception):
    """A slice that can't be generated."""


def generate(name, seed=1, limit=20.0, table=None):
    """Place, route and draw one slice with the kit's rule table, or with the table given."""
    if name not in SLICES:
        raise BuildError(f"unknown cell {name!r}; the cells are {', '.join(sorted(SLICES))}")
    table = table if table is not None else rules.load()
    spec = SLICES[name]()
    layout = db.Layout()
    layout.dbu = 0.001
    spec.build(layout, table)
    if spec.devices:
        width, origins = place(spec, table, seed, limit)
        routing = route(spec, table, width, origins, seed, limit)
    else:
        width, origins, routing = template.slice_width(spec.min_width), {}, None
    drawing = Drawing(layout, name, width)
    draw_frame(drawing)
    pins = _draw(drawing, spec, origins, routing, table)
    nets = routing.nets if routing else {}
    report = {
        "cell": name,
        "width_um": width,
        "height_um": template.HEIGHT,
        "area_um2": round(width * template.HEIGHT, 2),
        "devices": len(spec.devices),
        "nets": {net: dict(value, weight=spec.weight(net)) for net, value in sorted(nets.items())},
        "pairs": [list(pair) for pair in spec.pairs],
    }
    return layout, drawing.cell, width, pins, spec, report


def _draw(drawing, spec, origins, routing, table):
    width = drawing.width
    pins = {}
    for port in ("VCC", "VEE"):
        bottom, top = template.VCC_RAIL if port == "VCC" else template.VEE_RAIL
        pins[port] = [(0, bottom, width, top)]
    pins["VB"] = [(0, template.VB_TRACK[0], width, template.VB_TRACK[1])]

    # devices and their own access metal
    for device in spec.devices:
        trans = spec.transform(device, origins[device.name])
        placement = trans * device.local if device.local else trans
        drawing.cell.insert(db.DCellInstArray(device.cell.cell_index(), placement))
        for layer, shapes in (("Metal1", device.metal1), ("Metal2", device.metal2), ("Via1", device.via1)):
            for shape in shapes:
                box = shape.transformed(trans)
                drawing.box(layer, box.left, box.bottom, box.right, box.top)
    if routing is None:
        return pins

    # columns, tracks, jogs and lanes, then the Via2 arrays where they cross
    unit = template.GRID
    for layer, _, left, bottom, right, top, _ in routing.shapes:
        drawing.box(layer, left * unit, bottom * unit, right * unit, top * unit)
    placed = {}
    for net, box in _crossing_boxes(routing.crossings):
        _via2(drawing, table, placed.setdefault(net, []), *(value * unit for value in box))

    # lane pins in the edge band
    for net in spec.inputs + spec.outputs:
        lane = spec.lane_y(net)
        half = wire_width(spec.port_current(net)) / 2
        start = 0 if spec.lane_edge(net) == "left" else width - template.EDGE_BAND
        box = (start, snap(lane - half), snap(start + template.EDGE_BAND), snap(lane + half))
        drawing.pin(net, template.PIN_METAL, *box)
        pins[net] = [box]
    return pins


def _crossing_boxes(crossings):
    """The box of every crossing, in grid units, with the crossings of one net on one track that
    touch joined into one box, so that their cuts form one array."""
    boxes = []
    for net, x, y, column, track in crossings:
        box = [x - column // 2, y - track // 2, x + column // 2, y + track // 2]
        for other_net, other in boxes:
            if other_net == net and other[1] + other[3] == box[1] + box[3] and \
                    other[0] <= box[2] and box[0] <= other[2]:
                low, high = max(other[1], box[1]), min(other[3], box[3])
                other[:] = [min(other[0], box[0]), low, max(other[2], box[2]), high]
                break
        else:
            boxes.append((net, box))
    return boxes


def _via2(drawing, table, placed, left, bottom, right, top):
    """Fill a crossing box with Via2, keeping the endcap on every side.

    Two columns of one net can cross the track closer than a via pitch without touching; a via
    that would crowd one already placed on the net is left out, since their metal merges there.
    """
    size, space, enclosure = table["Vn_a"], table["Vn_b"], table["Vn_c1"]
    counts = []
    for extent in (right - left, top - bottom):
        counts.append(max(1, int((extent - 2 * enclosure + space + 1e-9) // (size + space))))
    pitch = size + space
    x, y = (left + right) / 2, (bottom + top) / 2
    for row in range(counts[1]):
        for col in range(counts[0]):
            centre_x = snap(x + (col - (counts[0] - 1) / 2) * pitch)
            centre_y = snap(y + (row - (counts[1] - 1) / 2) * pitch)
            if any(abs(centre_x - other_x) < pitch - 1e-9 and abs(centre_y - other_y) < pitch - 1e-9
                   for other_x, other_y in placed):
                continue
            placed.append((centre_x, centre_y))
            drawing.box("Via2", centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)


def save_options():
    """GDS with no time stamps and no PCell context, so two builds are byte-identical."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.select_all_cells()
    return options


def canonical(layout, top):
    """Copy a cell tree into a new layout whose layers are in (layer, datatype) order.

    The kit's PCells add layers in the order they are first made in a process, which would
    otherwise make a slice's GDS depend on the slices built before it.
    """
    copy = db.Layout()
    copy.dbu = layout.dbu
    for info in sorted(layout.layer_infos(), key=lambda info: (info.layer, info.datatype)):
        copy.layer(info)
    copy.create_cell(top.name).copy_tree(top)
    return copy


def write_gds(layout, gds, options):
    """Write through a temporary file, so a failed run leaves no partial GDS."""
    for folder in ("gds", "lef"):
        (gds.parent.parent / folder).mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=gds.parent, suffix=".part", delete=False) as handle:
        partial = Path(handle.name)
    try:
        layout.write(str(partial), options)
        partial.replace(gds)
    finally:
        partial.unlink(missing_ok=True)


def describe(spec):
    """The generator's own account of a slice, for the layout checker.

    It holds what the Slice object says and nothing that placement or routing chose, so that
    the checker judges their result against the generator's intent alone.
    """
    currents = {}
    parts = []
    for device in spec.devices:
        part = device.part
        terminals = {}
        for terminal, net in part.pins.items():
            current = spec.terminal_current(device, terminal)
            terminals[terminal] = {"net": net, "current_ma": current}
            currents[net] = round(currents.get(net, 0.0) + current, 4)
        parts.append({"name": part.name, "kind": part.kind, "size": dict(part.size),
                      "current_ma": part.current, "terminals": terminals})

    # A supply or VB pin carries what the slice itself draws on that net; a signal pin carries
    # the port current that the lane is sized for.
    ports = {}
    for port in spec.ports:
        if port in SUPPLIES or port == "VB":
            ports[port] = {"current_ma": currents.get(port, 0.0)}
        else:
            ports[port] = {"current_ma": spec.port_current(port), "edge": spec.lane_edge(port),
                           "lane_um": spec.lane_y(port)}
    return {
        "cell": spec.name,
        "ports": ports,
        "parts": parts,
        "stacks": [[list(row) for row in stack] for stack in spec.stacks],
        "pairs": [list(pair) for pair in spec.pairs],
        "mirrored": [list(pair) for pair in spec.mirrored],
    }


def write(name, out, seed=1, limit=20.0, table=None):
    """Write build/gds/NAME.gds, build/lef/NAME.lef and build/nets/NAME.json; nothing is left behind on failure."""
    start = time.process_time()
    layout, cell, width, pins, spec, report = generate(name, seed, limit, table)
    report["generation_cpu_s"] = round(time.process_time() - start, 3)
    out = Path(out)
    write_gds(canonical(layout, cell), out / "gds" / f"{name}.gds", save_options())
    (out / "lef" / f"{name}.lef").write_text(lef.write(name, width, pins, spec.ports))
    (out / "nets").mkdir(parents=True, exist_ok=True)
    (out / "nets" / f"{name}.json").write_text(json.dumps(describe(spec), indent=1) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.build", description="Generate lutra slices.")
    parser.add_argument("cells", nargs="*", help="cells to generate (default: every slice)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limit", type=float, default=20.0, help="deterministic-time limit of each solver run")
    parser.add_argument("--rules", help="rule table to draw with (default: the kit's)")
    args = parser.parse_args(argv)
    names = args.cells or list(SLICES)
    reports = []
    try:
        table = rules.load(path=args.rules)
        for name in names:
            print(f"generating {name}", flush=True)
            reports.append(write(name, args.out, args.seed, args.limit, table))
    except (BuildError, FloorplanError, SolverError, rules.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    report = Path(args.out) / "report.json"
    old = json.loads(report.read_text()) if report.exists() else {}
    old.update({entry["cell"]: entry for entry in reports})
    report.write_text(json.dumps(old, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
