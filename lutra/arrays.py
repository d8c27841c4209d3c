"""Abutment arrays"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import build, lef, rules, template
from .slice import Drawing
from .slices import SLICES
from .solve import SolverError


def array_name(name):
    return f"{name}_array"


def generate(name, seed=1, limit=20.0):
    """A slice between two mirror images of itself: left edge meets left edge, right edge meets right edge."""
    layout, cell, width, pins, spec, _ = build.generate(name, seed, limit)
    total = round(3 * width, 3)
    drawing = Drawing(layout, array_name(name), total)
    mirrored = db.DCplxTrans(1, 180, True, width, 0)
    for trans in (mirrored, db.DCplxTrans(1, 0, False, width, 0), db.DCplxTrans(1, 180, True, 3 * width, 0)):
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    # ports of the array: rails and VB, the lanes at the two outer edges
    band = template.PIN_LENGTH
    outer = {net: [(0, bottom, total, top)] for net, (bottom, top) in
             (("VCC", template.VCC_RAIL), ("VEE", template.VEE_RAIL), ("VB", template.VB_TRACK))}
    for net in ("VCC", "VEE", "VB"):
        box = outer[net][0]
        for left in (0, total - band):
            drawing.pin(net, template.PIN_METAL, left, box[1], left + band, box[3])
    ports = ["VB", "VCC", "VEE"]
    for net in spec.inputs + spec.outputs:
        for port, box in _outer_pins(spec, net, pins[net][0], width, total):
            drawing.pin(port, template.PIN_METAL, *box)
            outer[port] = [box]
            ports.insert(len(ports) - 3, port)
    return layout, drawing.cell, total, outer, tuple(ports)


def _outer_pins(spec, net, box, width, total):
    """The left slice is mirrored, so its outputs leave at the left edge; the right one's inputs at the right."""
    left, bottom, right, top = box
    stem, negative = (net[:-2], "_N") if net.endswith("_N") else (net, "")
    if net in spec.outputs:
        yield f"{stem}0{negative}", (0, bottom, right - left, top)
    else:
        yield f"{stem}1{negative}", (total - (right - left), bottom, total, top)


def write(name, out, seed=1, limit=20.0):
    layout, cell, total, pins, ports = generate(name, seed, limit)
    out = Path(out)
    options = build.save_options()
    gds = out / "gds" / f"{cell.name}.gds"
    build.write_gds(build.canonical(layout, cell), gds, options)
    (out / "lef" / f"{cell.name}.lef").write_text(lef.write(cell.name, total, pins, ports))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.arrays", description="Generate the abutment arrays.")
    parser.add_argument("cells", nargs="*", help="slices to array (default: every slice)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for name in args.cells or list(SLICES):
            if name not in SLICES:
                raise build.BuildError(f"unknown cell {name!r}; the cells are {', '.join(sorted(SLICES))}")
            print(f"generating {array_name(name)}", flush=True)
            write(name, args.out)
    except (build.BuildError, SolverError, rules.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
