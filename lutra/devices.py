"""Kit devices"""

import contextlib
import io
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

from . import rules
from .template import snap

LIBRARY = "SG13_dev"
VIA = 0.19
VIA_END = 0.05
PAD = round(VIA + 2 * VIA_END, 3)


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
    """Where a terminal meets its Metal2 column, in device coordinates (um)."""
    terminal: str
    x: float
    y: float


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


def _via_pad(x, y):
    half = PAD / 2
    return db.DBox(x - half, y - half, x + half, y + half), db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def npn13g2(layout, name, nx=1):
    """An npn13G2 with nx emitters; B leaves on the left, E on the right and C up the middle."""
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

    # base: bar stretched left to its column
    base_x = snap(box.left + 1.05)
    base_y = snap(base_bar.center().y)
    pad, via = _via_pad(base_x, base_y)
    device.metal1 += [db.DBox(pad.left, base_bar.bottom, base_bar.left + 0.1, base_bar.top), pad]
    device.via1.append(via)
    device.access["B"] = Access("B", base_x, base_y)

    # collector: pad on top of the bar
    collector_x = snap(collector_bar.center().x)
    collector_y = snap(collector_bar.top + 0.1)
    pad, via = _via_pad(collector_x, collector_y)
    device.metal1.append(db.DBox(pad.left, collector_bar.bottom, pad.right, pad.top))
    device.via1.append(via)
    device.access["C"] = Access("C", collector_x, collector_y)

    # emitter: plate stretched right to its column
    emitter_x = snap(box.right - 1.05)
    device.metal2.append(db.DBox(emitter.right - 0.1, -0.3, emitter_x + 0.2, 0.3))
    device.access["E"] = Access("E", emitter_x, 0.0)
    return device


def resistor(layout, name, kind, w, l, segments=1, horizontal=False):
    """An rsil or rppd strip, or a serpentine of strips joined on Metal1.

    Upright, the top end leaves up its middle and the bottom end 1.44 um to the right. Lying (R90),
    both ends leave from their own pads, on the left (PLUS) and the right (MINUS).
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

        # top end
        top_x, top_y = snap(last.center().x), snap(last.center().y)
        pad, via = _via_pad(top_x, top_y)
        device.metal1.append(pad)
        device.via1.append(via)
        device.access["PLUS"] = Access("PLUS", top_x, top_y)

        # bottom end, moved aside so both columns can run past the strip
        bottom_x, bottom_y = snap(top_x + 1.44), snap(first.center().y)
        pad, via = _via_pad(bottom_x, bottom_y)
        device.metal1 += [db.DBox(first.left, first.bottom, pad.left + 0.1, first.top), pad]
        device.via1.append(via)
        device.access["MINUS"] = Access("MINUS", bottom_x, bottom_y)
        device.box = db.DBox(box.left, box.bottom, max(box.right, pad.right + 0.3), box.top)
        return device

    # lying down: rotate the strip and its end pads by 90 degrees
    device.local = db.DCplxTrans(1, 90, False, 0, 0)
    for terminal, end in (("PLUS", last), ("MINUS", first)):
        centre = device.local * end.center()
        x, y = snap(centre.x), snap(centre.y)
        pad, via = _via_pad(x, y)
        device.metal1.append(pad)
        device.via1.append(via)
        device.access[terminal] = Access(terminal, x, y)
    device.box = box.transformed(device.local)
    return device


def folded(layout, name, kind, w, l, strips, gap):
    """Strips of rsil or rppd side by side, joined in series on Metal1 at alternate ends.

    MINUS leaves from the bottom of the first strip and PLUS from the free end of the last one,
    which is its top for an odd count and its bottom for an even one.
    """
    strip = _pcell(layout, kind, {"w": f"{w}u", "l": f"{l}u"})
    outline = strip.dbbox()
    pitch = snap(outline.width() + gap + 0.0049)
    pads = _pins(layout, strip, (8, 2))
    bottom, top = pads[0], pads[-1]
    cell = layout.create_cell(f"{name}_strips")
    for index in range(strips):
        cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(index * pitch, 0)))
    metal1 = layout.layer(8, 0)
    for index in range(strips - 1):
        pad = top if index % 2 == 0 else bottom
        cell.shapes(metal1).insert(db.DBox(pad.left + index * pitch, pad.bottom, pad.right + (index + 1) * pitch, pad.top))
    box = db.DBox(outline.left, outline.bottom, outline.right + (strips - 1) * pitch, outline.top)
    size = {"w": w, "l": l, "strips": strips}
    device = Device(name, kind, size, cell, box, {}, spice=f"{kind} w={w}e-6 l={l}e-6")
    last = top if strips % 2 else bottom
    for terminal, x, y in (("MINUS", bottom.center().x, bottom.center().y),
                           ("PLUS", last.center().x + (strips - 1) * pitch, last.center().y)):
        x, y = snap(x), snap(y)
        pad, via = _via_pad(x, y)
        device.metal1.append(pad)
        device.via1.append(via)
        device.access[terminal] = Access(terminal, x, y)
    return device


def ptap1(layout, w, l):
    return _pcell(layout, "ptap1", {"w": f"{w}u", "l": f"{l}u"})


def cmim(layout, w, l):
    return _pcell(layout, "cmim", {"w": f"{w}u", "l": f"{l}u"})
