"""Kit devices"""

import contextlib
import io
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

from . import rules, template
from .template import snap

LIBRARY = "SG13_dev"
VIA = 0.19


def load_library():
    """Load the kit's PCell library into the klayout module once."""
    if db.Library.library_by_name(LIBRARY) is None:
        python = rules.kit_root() / "libs.tech" / "klayout" / "python"
        for folder in (python / "pycell4klayout-api" / "source" / "python", python):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))
        # The library preprocesses its modules into fixed file names in the temp folder, so two
        # builds at once (the fault copies of a sign-off run) clobber each other's files; load it
        # with a temp folder of this process's own. Its per-PCell warnings are kept quiet, and
        # kept for the message should it stop.
        output = io.StringIO()
        private = tempfile.mkdtemp(prefix="lutra-pcells-")
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            with contextlib.redirect_stdout(output):
                import sg13g2_pycell_lib  # noqa: F401
        except SystemExit:
            told = " ".join(output.getvalue().split()[-40:])
            raise rules.RuleError(f"the kit's PCell library stopped while loading: {told}") from None
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(private, ignore_errors=True)
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise rules.RuleError(f"the kit's PCell library {LIBRARY} did not load")
    return library


@dataclass
class Access:
    """Where a terminal meets its Metal2 column, in device coordinates (um).

    x and y are the centre of the terminal's Via1 array, or of its plate for a terminal on
    Metal2, and landing is the Metal2 that the column must cover there.
    """
    terminal: str
    x: float
    y: float
    landing: db.DBox


@dataclass
class Device:
    """One kit device with its terminals' columns and the metal that reaches them."""
    name: str
    kind: str
    params: dict
    cell: object
    box: db.DBox
    access: dict
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    via1: list = field(default_factory=list)
    spice: str = ""
    local: object = None
    inner_metal2: list = field(default_factory=list)

    def grow(self):
        """Take the access metal into the outline, so that placement keeps it clear of other devices."""
        for shape in self.metal1 + self.metal2 + [access.landing for access in self.access.values()]:
            self.box += shape


def _pcell(layout, kind, params):
    load_library()
    cell = layout.create_cell(kind, LIBRARY, params)
    if cell is None:
        raise rules.RuleError(f"the kit's PCell {kind} could not be made with {params}")
    return cell


def _pins(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda box: box.center().y)


def _centred(box, width, height):
    """A box grown about its centre to at least the width and height given."""
    grow_x = max(0.0, snap(width - box.width()) / 2)
    grow_y = max(0.0, snap(height - box.height()) / 2)
    return db.DBox(snap(box.left - grow_x), snap(box.bottom - grow_y), snap(box.right + grow_x), snap(box.top + grow_y))


def _vias(device, table, terminal, current, x, y, direction=0):
    """Via1 cuts for a terminal's current, two abreast, and the Metal1 and Metal2 that enclose them.

    The first row is centred on (x, y) and further rows stack up (direction 1), down (-1) or
    about it (0). Two abreast never make an array that needs the wider V1.b1 space. Returns the
    cuts' Metal1 box, already as wide as the current needs, for the caller to join to the device.
    """
    count = template.cuts(current, "Via1")
    columns = 1 if count == 1 else 2
    rows = -(-count // columns)
    size, pitch = table["V1_a"], round(table["V1_a"] + table["V1_b"], 3)
    first = y - (rows - 1) * pitch / 2 if direction == 0 else y
    step = -pitch if direction < 0 else pitch
    cuts = db.DBox()
    for row in range(rows):
        for column in range(columns):
            centre_x = snap(x + (column - (columns - 1) / 2) * pitch)
            centre_y = snap(first + row * step)
            cut = db.DBox(centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)
            device.via1.append(cut)
            cuts += cut
    below, above = max(table["V1_c"], table["V1_c1"]), max(table["Vn_c"], table["Vn_c1"])
    metal1 = cuts.enlarged(below, below)
    metal1 = _centred(metal1, template.metal_width(current, "Metal1"), metal1.height())
    centre = cuts.center()
    device.access[terminal] = Access(terminal, snap(centre.x), snap(centre.y), cuts.enlarged(above, above))
    return metal1


def npn13g2(layout, name, nx, table, currents):
    """An npn13G2 with nx emitters; B leaves on the left, E on the right and C up the middle.

    The access metal of each terminal is sized for the current given for it (mA).
    """
    cell = _pcell(layout, "npn13G2", {"Nx": nx})
    box = cell.dbbox()
    bars = _pins(layout, cell, (8, 2))
    base_bar, collector_bar = bars[0], bars[-1]
    emitter = _pins(layout, cell, (10, 2))[0]
    device = Device(name, "npn13G2", {"Nx": nx}, cell, box, {},
                    spice=f"npn13G2 Nx={nx}")
    metal2 = layout.find_layer(10, 0)
    if metal2 is not None:
        device.inner_metal2 = [polygon.bbox().to_dtype(layout.dbu)
                               for polygon in db.Region(cell.begin_shapes_rec(metal2)).each()]

    # base: bar stretched left to its cuts
    base_x = snap(box.left + 1.05)
    base_y = snap(base_bar.center().y)
    pad = _vias(device, table, "B", currents["B"], base_x, base_y)
    height = max(base_bar.height(), template.metal_width(currents["B"], "Metal1"))
    device.metal1 += [db.DBox(pad.left, snap(base_y - height / 2), base_bar.left + 0.1, snap(base_y + height / 2)), pad]

    # collector: a plate over the bar, with its cuts stacked upwards clear of the emitter's Metal2
    collector_x = snap(collector_bar.center().x)
    pad = _vias(device, table, "C", currents["C"], collector_x, snap(collector_bar.top + 0.1), direction=1)
    device.metal1.append(db.DBox(pad.left, collector_bar.bottom, pad.right, pad.top))

    # emitter: plate stretched right to its column, as tall as the current needs
    emitter_x = snap(box.right - 1.05)
    half = max(0.6, template.metal_width(currents["E"], "Metal2")) / 2
    device.metal2.append(db.DBox(emitter.right - 0.1, -half, emitter_x + 0.2, half))
    device.access["E"] = Access("E", emitter_x, 0.0, db.DBox(emitter_x - 0.145, -half, emitter_x + 0.145, half))
    device.grow()
    return device


def resistor(layout, name, kind, w, l, segments=1, horizontal=False, table=None, current=0.0):
    """An rsil or rppd strip, or a serpentine of strips joined on Metal1.

    Upright, PLUS leaves from the top end and MINUS from the bottom end, each with its cuts
    stacked away from the strip. Lying (R90), both ends leave from their own plates, on the
    left (PLUS) and the right (MINUS).
    """
    params = {"w": f"{w}u", "l": f"{l}u"}
    if segments % 2 == 0:
        raise ValueError(f"{name}: a serpentine needs an odd number of strips so its ends lie apart")
    if segments > 1:
        pitch = snap(w + 0.9)
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch}u"})
    cell = _pcell(layout, kind, params)
    box = cell.dbbox()
    pads = _pins(layout, cell, (8, 2))
    first = min(pads, key=lambda pad: (pad.center().x, pad.center().y))
    last = max(pads, key=lambda pad: (pad.center().x, pad.center().y))
    size = {"w": w, "l": l} if segments == 1 else {"w": w, "l": l, "segments": segments}
    device = Device(name, kind, size, cell, box, {}, spice=f"{kind} w={w}e-6 l={l}e-6")
    if not horizontal:
        if segments > 1:
            raise ValueError(f"{name}: a serpentine is drawn lying down")
        for terminal, end, direction in (("PLUS", last, 1), ("MINUS", first, -1)):
            device.metal1.append(_vias(device, table, terminal, current, snap(end.center().x), snap(end.center().y),
                                       direction))
        device.grow()
        return device

    # Widen the kit's own joins between strips for the current, away from the strips, because
    # they are drawn at the end's height whatever the current.
    need = template.metal_width(current, "Metal1")
    local = db.DCplxTrans(1, 90, False, 0, 0)
    middle = box.center().y
    metal = layout.find_layer(8, 0)
    for polygon in db.Region(cell.begin_shapes_rec(metal)).merged().each():
        join = polygon.bbox().to_dtype(layout.dbu)
        if sum(join.overlaps(pad) for pad in pads) != 2 or join.height() >= need:
            continue
        if join.center().y > middle:
            join = db.DBox(join.left, join.bottom, join.right, snap(join.bottom + need))
        else:
            join = db.DBox(join.left, snap(join.top - need), join.right, join.top)
        device.metal1.append(join.transformed(local))

    # lying down: rotate the strip and its end plates by 90 degrees
    device.local = local
    device.box = box.transformed(local)
    for terminal, end in (("PLUS", last), ("MINUS", first)):
        centre = local * end.center()
        plate = _vias(device, table, terminal, current, snap(centre.x), snap(centre.y))
        device.metal1.append(_centred(plate, plate.width(), need))
    device.grow()
    return device


def folded(layout, name, kind, w, l, strips, gap, table=None, current=0.0):
    """Strips of rsil or rppd side by side, joined in series on Metal1 at alternate ends.

    MINUS leaves from the bottom of the first strip and PLUS from the free end of the last one,
    which is its top for an odd count and its bottom for an even one. The joins and the end
    plates reach over the strips, not past their ends, so that the load keeps its height.
    """
    strip = _pcell(layout, kind, {"w": f"{w}u", "l": f"{l}u"})
    outline = strip.dbbox()
    pitch = snap(outline.width() + gap + 0.0049)
    pads = _pins(layout, strip, (8, 2))
    bottom, top = pads[0], pads[-1]
    cell = layout.create_cell(f"{name}_strips")
    for index in range(strips):
        cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(index * pitch, 0)))

    # joins, each as tall as the current needs
    metal1 = layout.layer(8, 0)
    need = template.metal_width(current, "Metal1")
    for index in range(strips - 1):
        pad = top if index % 2 == 0 else bottom
        low, high = (snap(pad.top - max(pad.height(), need)), pad.top) if index % 2 == 0 else \
            (pad.bottom, snap(pad.bottom + max(pad.height(), need)))
        cell.shapes(metal1).insert(db.DBox(pad.left + index * pitch, low, pad.right + (index + 1) * pitch, high))
    box = db.DBox(outline.left, outline.bottom, outline.right + (strips - 1) * pitch, outline.top)
    size = {"w": w, "l": l, "strips": strips}
    device = Device(name, kind, size, cell, box, {}, spice=f"{kind} w={w}e-6 l={l}e-6")
    last = top if strips % 2 else bottom
    for terminal, x, end in (("MINUS", bottom.center().x, bottom),
                             ("PLUS", last.center().x + (strips - 1) * pitch, last)):
        inward = -1 if end is top else 1
        device.metal1.append(_vias(device, table, terminal, current, snap(x), snap(end.center().y), inward))
    device.grow()
    return device


def ptap1(layout, w, l):
    return _pcell(layout, "ptap1", {"w": f"{w}u", "l": f"{l}u"})


def cmim(layout, w, l):
    return _pcell(layout, "cmim", {"w": f"{w}u", "l": f"{l}u"})
