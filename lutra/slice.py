"""Slice description and drawing"""

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, template
from .template import LAYERS, snap

SUPPLIES = ("VCC", "VEE")


@dataclass
class Part:
    """A device of a slice: its kind, size, terminal nets and the largest DC current through it (mA).

    A part with above set stands centred over that part, as a load over its transistor. An npn13G2
    with apart set stands clear of its left neighbour in the row instead of abutting it.
    """
    name: str
    kind: str
    size: dict
    pins: dict
    current: float = 0.0
    mirror: bool = False
    above: str = ""
    apart: bool = False


@dataclass
class Slice:
    """What a generator hands to placement, routing and drawing.

    Each stack is a column of rows in circuit order, listed from the bottom up, and each row
    names its parts from left to right. A port named in lanes crosses its edge at the height
    given there instead of on the template's P or N lane. Each entry (prefix, generator) of
    solved reuses a placement: the parts named prefix plus a part of that generator's slice keep,
    within each stack, the x that placement gives them in that slice. jog_room keeps that much
    more of the left side clear of devices, for inputs that jog from their lanes down to tracks
    far below. A net in split runs the terminals of the parts named there on a second track,
    joined to its own by a Metal2 column, which stands in the slot_room kept between neighbouring
    slots.
    """
    name: str
    parts: list
    stacks: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    mirrored: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    ports: tuple = ()
    port_currents: dict = field(default_factory=dict)
    emitter_nets: list = field(default_factory=list)
    signal_nets: list = field(default_factory=list)
    min_width: float = 0.0
    lanes: dict = field(default_factory=dict)
    solved: list = field(default_factory=list)
    jog_room: float = 0.0
    split: dict = field(default_factory=dict)
    slot_room: float = 0.0

    def build(self, layout, table):
        """Make the kit devices of every part, with access metal sized for each terminal's current."""
        self.devices = []
        for part in self.parts:
            if part.kind == "npn13G2":
                currents = {terminal: part_terminal_current(part, terminal) for terminal in ("B", "C", "E")}
                device = devices.npn13g2(layout, part.name, part.size.get("Nx", 1), table, currents)
            elif part.size.get("strips", 1) > 1:
                device = devices.folded(layout, part.name, part.kind, part.size["w"], part.size["l"],
                                        part.size["strips"], table.gap(part.kind, part.kind), table, part.current)
            else:
                device = devices.resistor(layout, part.name, part.kind, part.size["w"], part.size["l"],
                                          part.size.get("segments", 1), part.size.get("horizontal", False),
                                          table, part.current)
            device.part = part
            device.mirror, device.pins = part.mirror, part.pins
            self.devices.append(device)
        return self.devices

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    # geometry of a device in the slice
    def box(self, device):
        box = device.box
        return db.DBox(-box.right, box.bottom, -box.left, box.top) if device.mirror else box

    def column_x(self, device, terminal):
        x = device.access[terminal].x
        return -x if device.mirror else x

    def terminal_y(self, device, terminal, origin):
        return round(origin[1] + device.access[terminal].y, 3)

    def landing(self, device, terminal, origin):
        """The Metal2 that a terminal's column must cover, in slice coordinates."""
        box = device.access[terminal].landing
        if device.mirror:
            box = db.DBox(-box.right, box.bottom, -box.left, box.top)
        return box.moved(origin[0], origin[1])

    def transform(self, device, origin):
        return db.DCplxTrans(1, 180 if device.mirror else 0, device.mirror, origin[0], origin[1])

    # nets
    def connections(self):
        for device in self.devices:
            for terminal, net in device.pins.items():
                yield device, terminal, net

    def terminal_current(self, device, terminal):
        return part_terminal_current(device.part, terminal)

    def nets(self):
        found = []
        for _, _, net in self.connections():
            if net not in found:
                found.append(net)
        for net in self.inputs + self.outputs:
            if net not in found:
                found.append(net)
        return found

    def weight(self, net):
        """Capacitance weight of a net's class: signal 100, common emitter 10, bias and supply 1."""
        if net in self.inputs or net in self.outputs or net in self.signal_nets:
            return 100
        if net in self.emitter_nets:
            return 10
        return 1

    def lane_edge(self, net):
        if net in self.inputs:
            return "left"
        if net in self.outputs:
            return "right"
        return None

    def lane_y(self, net):
        if net in self.lanes:
            return self.lanes[net]
        group = self.inputs if net in self.inputs else self.outputs
        return template.LANE_P if group.index(net) == 0 else template.LANE_N

    def port_current(self, net):
        return self.port_currents.get(net, template.BASE_CURRENT_MA)


def part_terminal_current(part, terminal):
    """Largest DC current into one terminal: a base carries the collector current over the least gain."""
    if part.kind == "npn13G2" and terminal == "B":
        return round(part.current / template.BETA_MIN, 4)
    return part.current


def wire_width(current):
    """Width of a Metal2 or Metal3 wire for a DC current in mA.

    A base-current wire is BASE_WIRE wide. Above that a wire is BIAS_WIRE wide, or as wide as the
    kit's JMAX needs in steps of WIRE_STEP, up to BIAS_WIRE_MAX on the pair pitch; a wider one is a
    wide-pair wire.
    """
    if current <= template.BASE_CURRENT_MA:
        return template.BASE_WIRE
    need = current / min(template.JMAX["Metal2"], template.JMAX["Metal3"])
    if need <= template.BIAS_WIRE_MAX + 1e-9:
        return max(template.BIAS_WIRE, template.up(need, template.WIRE_STEP))
    return max(template.WIDE_WIRE, template.up(need, template.WIRE_STEP))


class Drawing:
    """A slice's top cell and the shapes that go into it."""

    def __init__(self, layout, name, width):
        self.layout, self.width = layout, width
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def pin(self, net, metal, left, bottom, right, top):
        self.box(f"{metal}.pin", left, bottom, right, top)
        index = self.layout.layer(*LAYERS[f"{metal}.label"])
        centre = db.DPoint(snap((left + right) / 2), snap((bottom + top) / 2))
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(centre)))

    def vias(self, layer, left, bottom, right, top, pitch=0.48, size=devices.VIA):
        """Fill a box with an array of vias centred on the pitch grid."""
        first_x = snap(left + pitch / 2)
        first_y = snap(bottom + pitch / 2)
        y = first_y
        while y + size / 2 <= top - 0.05 + 1e-9:
            x = first_x
            while x + size / 2 <= right - 0.05 + 1e-9:
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                x = snap(x + pitch)
            y = snap(y + pitch)


def draw_frame(drawing):
    """Rails, substrate ring, the VB track and their pins."""
    width = drawing.width
    band = template.PIN_LENGTH

    # rails with Via1 and Via2 arrays
    for net, (bottom, top) in (("VEE", template.VEE_RAIL), ("VCC", template.VCC_RAIL)):
        for metal in template.RAIL_METALS:
            drawing.box(metal, 0, bottom, width, top)
        drawing.vias("Via1", 0, bottom, width, top)
        drawing.vias("Via2", 0, bottom, width, top)
        for left in (0, width - band):
            drawing.pin(net, template.PIN_METAL, left, bottom, left + band, top)

    # VB track
    bottom, top = template.VB_TRACK
    drawing.box(template.VB_METAL, 0, bottom, width, top)
    for left in (0, width - band):
        drawing.pin("VB", template.PIN_METAL, left, bottom, left + band, top)

    # substrate ring: bottom under the VEE rail, sides, top below the VCC rail
    ring = template.RING_WIDTH
    inset = template.RING_ACTIV_INSET
    ring_top = template.RING_TOP[1]
    segments = [
        (0, 0, width, ring),
        (0, 0, ring, ring_top),
        (width - ring, 0, width, ring_top),
        (0, ring_top - ring, width, ring_top),
    ]
    for left, bottom, right, top in segments:
        drawing.box("pSD", left, bottom, right, top)
        drawing.box("Metal1", left, bottom, right, top)
        drawing.box("Activ", left + inset, bottom + inset, right - inset, top - inset)
    _ring_contacts(drawing, width, ring, ring_top)


def _ring_contacts(drawing, width, ring, ring_top):
    size, pitch = 0.16, 0.48
    centre = ring / 2
    points = set()
    steps_x = round(width / pitch)
    steps_y = round(ring_top / pitch)
    for step in range(1, steps_x):
        points.add((step * pitch, centre))
        points.add((step * pitch, ring_top - centre))
    for step in range(1, steps_y):
        points.add((centre, step * pitch))
        points.add((width - centre, step * pitch))
    for x, y in sorted(points):
        drawing.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
