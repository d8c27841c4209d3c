"""Abutment arrays"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import build, lef, rules, template
from .slice import Drawing
from .slices import SLICES
from .solve import SolverError


# Chains of slices abutted output to input, each slice as drawn alone: the followers that clock
# the dividers.
CHAINS = {
    "lutra_ef1_div2_ecl_array": ("lutra_ef1", "lutra_div2_ecl"),
    "lutra_ef2_div2_e2cl_array": ("lutra_ef2", "lutra_div2_e2cl"),
}


def array_name(name):
    return f"{name}_array"


class Slices:
    """Each slice generated once, however many arrays take it."""

    def __init__(self, seed=1, limit=20.0):
        self.seed, self.limit, self.made = seed, limit, {}

    def __call__(self, name):
        if name not in self.made:
            self.made[name] = build.generate(name, self.seed, self.limit)
        return self.made[name]


def _frame(drawing, total):
    """Pins of the rails and VB at both outer edges, and their boxes across the array."""
    band = template.PIN_LENGTH
    outer = {net: [(0, bottom, total, top)] for net, (bottom, top) in
             (("VCC", template.VCC_RAIL), ("VEE", template.VEE_RAIL), ("VB", template.VB_TRACK))}
    for net in ("VCC", "VEE", "VB"):
        box = outer[net][0]
        for left in (0, total - band):
            drawing.pin(net, template.PIN_METAL, left, box[1], left + band, box[3])
    return outer


def chain(name, slices):
    """Slices side by side, each one's outputs on the next one's inputs; the first one's inputs and
    the last one's outputs are the ports of the array."""
    parts = [slices(slice_name) for slice_name in CHAINS[name]]
    layout = db.Layout()
    layout.dbu = parts[0][0].dbu
    total = round(sum(part[2] for part in parts), 3)
    drawing = Drawing(layout, name, total)
    outer = _frame(drawing, total)
    ports = ["VB", "VCC", "VEE"]

    # place each slice's own cell tree, and pin the lanes at the outer edges
    left = 0.0
    for number, (_, cell, width, pins, spec, _) in enumerate(parts):
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        drawing.cell.insert(db.DCellInstArray(copy.cell_index(), db.DCplxTrans(1, 0, False, left, 0)))
        outward = spec.inputs if number == 0 else spec.outputs if number == len(parts) - 1 else []
        for net in outward:
            box = pins[net][0]
            box = (round(box[0] + left, 3), box[1], round(box[2] + left, 3), box[3])
            drawing.pin(net, template.PIN_METAL, *box)
            outer[net] = [box]
            ports.insert(len(ports) - 3, net)
        left = round(left + width, 3)
    return layout, drawing.cell, total, outer, tuple(ports)


def generate(name, seed=1, limit=20.0, slices=None):
    """A slice between two mirror images of itself: left edge meets left edge, right edge meets right edge."""
    slices = slices or Slices(seed, limit)
    layout, cell, width, pins, spec, _ = slices(name)
    total = round(3 * width, 3)
    drawing = Drawing(layout, array_name(name), total)
    mirrored = db.DCplxTrans(1, 180, True, width, 0)
    for trans in (mirrored, db.DCplxTrans(1, 0, False, width, 0), db.DCplxTrans(1, 180, True, 3 * width, 0)):
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    # ports of the array: rails and VB, the lanes at the two outer edges
    outer = _frame(drawing, total)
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


def write(name, out, seed=1, limit=20.0, slices=None):
    """Write the mirror array of a slice, or a chain named in CHAINS, to out/gds and out/lef."""
    slices = slices or Slices(seed, limit)
    layout, cell, total, pins, ports = chain(name, slices) if name in CHAINS else generate(name, slices=slices)
    out = Path(out)
    options = build.save_options()
    gds = out / "gds" / f"{cell.name}.gds"
    build.write_gds(build.canonical(layout, cell), gds, options)
    (out / "lef" / f"{cell.name}.lef").write_text(lef.write(cell.name, total, pins, ports))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.arrays", description="Generate the abutment arrays.")
    parser.add_argument("cells", nargs="*", help="slices to array, or chains by their array's name (default: all)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    slices = Slices()
    try:
        for name in args.cells or list(SLICES) + list(CHAINS):
            if name not in SLICES and name not in CHAINS:
                raise build.BuildError(f"unknown cell {name!r}; the cells are {', '.join(sorted(SLICES))} "
                                       f"and the chains {', '.join(sorted(CHAINS))}")
            print(f"generating {name if name in CHAINS else array_name(name)}", flush=True)
            write(name, args.out, slices=slices)
    except (build.BuildError, SolverError, rules.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
