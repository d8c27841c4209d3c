"""Slice generation"""

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from . import lef, rules, template
from .place import place
from .route import route
from .slice import Drawing, draw_frame
from .slices import SLICES
from .solve import SolverError
from .template import snap


class BuildError(Exception):
    """A slice that can't be generated."""


def generate(name, seed=1, limit=20.0):
    """Place, route and draw one slice; return its layout, width and report."""
    if name not in SLICES:
        raise BuildError(f"unknown cell {name!r}; the cells are {', '.join(sorted(SLICES))}")
    rules.load()
    spec = SLICES[name]()
    layout = db.Layout()
    layout.dbu = 0.001
    spec.build(layout)
    if spec.devices:
        width, origins = place(spec, seed, limit)
        routes = route(spec, width, origins, seed, limit)
    else:
        width, origins, routes = template.slice_width(spec.min_width), {}, {}
    drawing = Drawing(layout, name, width)
    draw_frame(drawing)
    pins = _draw_devices(drawing, spec, origins, routes)
    report = {
        "cell": name,
        "width_um": width,
        "height_um": template.HEIGHT,
        "area_um2": round(width * template.HEIGHT, 2),
        "devices": len(spec.devices),
        "nets": {net: {"track": value["track"], "length_um": value["length_um"], "stub_um": round(value["stub"] + value["before"], 3),
                       "width_um": spec.wire_width(net), "current_ma": spec.currents.get(net, 0.0)}
                 for net, value in routes.items()},
        "pairs": [list(pair) for pair in spec.pairs],
    }
    return layout, drawing.cell, width, pins, spec, report


def _draw_devices(drawing, spec, origins, routes):
    width = drawing.width
    pins = {"VCC": [], "VEE": [], "VB": []}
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

    # columns from each terminal to its track, rail or the VB line
    for device, terminal, net in spec.connections():
        x = snap(origins[device.name][0] + spec.column_x(device, terminal))
        y = spec.terminal_y(device, terminal, origins[device.name])
        if net == "VCC":
            target = sum(template.VCC_RAIL) / 2
        elif net == "VEE":
            target = sum(template.VEE_RAIL) / 2
        elif net == "VB":
            target = template.VB_CENTRE
        else:
            target = template.TRACKS[routes[net]["track"]]
        wire = template.BIAS_WIRE if net in ("VCC", "VEE") else spec.wire_width(net)
        end = 0.145
        drawing.box("Metal2", x - wire / 2, min(y, target) - end, x + wire / 2, max(y, target) + end)
        if net not in ("VCC", "VEE"):
            _via2(drawing, x, target, wire)

    # tracks, and the lane piece and jog of every port net
    jogs = spec.jogs(width)
    for net, value in routes.items():
        wire = spec.wire_width(net)
        y = template.TRACKS[value["track"]]
        drawing.box("Metal3", value["low"] - value["before"] - wire / 2, y - wire / 2, value["high"] + value["stub"] + wire / 2,
                    y + wire / 2)
        if net not in jogs:
            continue
        x, lane = jogs[net]
        edge = spec.lane_edge(net)
        left, right = (0, x + wire / 2) if edge == "left" else (x - wire / 2, width)
        drawing.box("Metal3", left, lane - wire / 2, right, lane + wire / 2)
        if lane != y:
            drawing.box("Metal2", x - wire / 2, min(y, lane) - 0.145, x + wire / 2, max(y, lane) + 0.145)
            _via2(drawing, x, y, wire)
            _via2(drawing, x, lane, wire)
        start = 0 if edge == "left" else width - template.EDGE_BAND
        box = (start, snap(lane - wire / 2), snap(start + template.EDGE_BAND), snap(lane + wire / 2))
        drawing.pin(net, template.PIN_METAL, *box)
        pins[net] = [box]
    return pins


def _via2(drawing, x, y, wire):
    size = 0.19
    offsets = [0.0] if wire < 0.6 else [-0.205, 0.205]
    for offset in offsets:
        drawing.box("Via2", x + offset - size / 2, y - size / 2, x + offset + size / 2, y + size / 2)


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


def write(name, out, seed=1, limit=20.0):
    """Write build/gds/NAME.gds and build/lef/NAME.lef; nothing is left behind on failure."""
    start = time.process_time()
    layout, cell, width, pins, spec, report = generate(name, seed, limit)
    report["generation_cpu_s"] = round(time.process_time() - start, 3)
    out = Path(out)
    write_gds(canonical(layout, cell), out / "gds" / f"{name}.gds", save_options())
    (out / "lef" / f"{name}.lef").write_text(lef.write(name, width, pins, spec.ports))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.build", description="Generate lutra slices.")
    parser.add_argument("cells", nargs="*", help="cells to generate (default: every slice)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--limit", type=float, default=20.0, help="deterministic-time limit of each solver run")
    args = parser.parse_args(argv)
    names = args.cells or list(SLICES)
    reports = []
    try:
        for name in names:
            print(f"generating {name}", flush=True)
            reports.append(write(name, args.out, args.seed, args.limit))
    except (BuildError, SolverError, rules.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    report = Path(args.out) / "report.json"
    old = json.loads(report.read_text()) if report.exists() else {}
    old.update({entry["cell"]: entry for entry in reports})
    report.write_text(json.dumps(old, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
