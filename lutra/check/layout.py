"""Drawn slice: devices, wires, pins and nets"""

import re
from dataclasses import dataclass, field

import klayout.db as db

from .. import template

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
PIN_LAYERS = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
RESISTORS = ("rsil", "rppd", "rhigh")


@dataclass
class Terminal:
    """A device terminal: the device's own metal that the wiring must reach."""
    device: object
    name: str
    layer: str
    region: db.Region
    net: int = -1

    @property
    def label(self):
        return f"{self.device.label}.{self.name}"


@dataclass
class Device:
    """One device instance of the top cell."""
    index: int
    cell: str
    kind: str
    nx: int
    box: db.Box
    trans: db.ICplxTrans
    instance: object = None
    terminals: dict = field(default_factory=dict)
    part: str = ""

    @property
    def label(self):
        return self.part or f"{self.cell}#{self.index}"


@dataclass
class Piece:
    """One merged polygon of the top cell's own metal on one layer."""
    index: int
    layer: str
    polygon: db.Polygon
    net: int = -1


@dataclass
class Cut:
    """One via cut of the top cell with the metal it joins below and above."""
    layer: str
    box: db.Box
    below: list = field(default_factory=list)
    above: list = field(default_factory=list)


@dataclass
class Pin:
    name: str
    box: db.Box
    piece: int = -1
    net: int = -1


class Drawn:
    """Everything the checks need from a slice's GDS, in database units."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.dbu = layout.dbu
        self.problems = []
        self.box = top.bbox()
        self.width = self.box.right
        self._devices()
        self.terminal_list = [terminal for device in self.devices for terminal in device.terminals.values()]
        self._pieces()
        self._cuts()
        self._pins()
        self._nets()

    # layers
    def index(self, name):
        layer, datatype = template.LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name, flat=True):
        """Shapes of a layer, of the whole hierarchy or of the top cell alone."""
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)) if flat else db.Region(self.top.shapes(index))

    def um(self, value):
        return value * self.dbu

    def place(self, box):
        centre = box.center()
        return round(centre.x * self.dbu, 3), round(centre.y * self.dbu, 3)

    # devices
    def _devices(self):
        self.devices = []
        text = self.index("TEXT")
        for number, instance in enumerate(self.top.each_inst()):
            cell = self.layout.cell(instance.cell_index)
            trans = instance.cplx_trans
            texts = []
            if text is not None:
                iterator = cell.begin_shapes_rec(text)
                while not iterator.at_end():
                    shape = iterator.shape()
                    if shape.is_text():
                        point = (trans * iterator.trans()) * shape.text.trans.disp.to_p()
                        texts.append((shape.text_string, point))
                    iterator.next()
            strings = [string for string, _ in texts]
            box = instance.bbox()
            if "npn13G2" in strings:
                found = next((re.match(r"Ae=(\d+)\*", string) for string in strings
                              if re.match(r"Ae=(\d+)\*", string)), None)
                device = Device(number, cell.name, "npn13G2", int(found.group(1)) if found else 0, box, trans, instance)
                self._npn_terminals(device, instance, texts)
            else:
                kinds = {string.split()[0] for string in strings if re.match(rf"({'|'.join(RESISTORS)}) r=", string)}
                if len(kinds) != 1:
                    self.problems.append((box, f"instance {number} of cell {cell.name} is no device the checker knows"))
                    continue
                device = Device(number, cell.name, kinds.pop(), 0, box, trans, instance)
                self._resistor_terminals(device, instance)
            self.devices.append(device)

    def _instance_region(self, instance, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        cell = self.layout.cell(instance.cell_index)
        return db.Region(cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)

    def _npn_terminals(self, device, instance, texts):
        for layer in ("Metal1", "Metal2"):
            metal = self._instance_region(instance, layer)
            for pin in self._instance_region(instance, PIN_LAYERS[layer]).each():
                names = [string for string, point in texts if string in ("B", "C", "E") and pin.inside(point)]
                if len(names) != 1:
                    continue
                region = metal.interacting(db.Region(pin))
                device.terminals[names[0]] = Terminal(device, names[0], layer, region)
        missing = [name for name in ("B", "C", "E") if name not in device.terminals]
        if missing:
            self.problems.append((device.box, f"npn13G2 {device.label} has no terminal {', '.join(missing)}"))

    def _resistor_terminals(self, device, instance):
        """The ends of a resistor: Metal1 that holds exactly one of its pins; a join of strips holds two."""
        metal = self._instance_region(instance, "Metal1").merged()
        pins = self._instance_region(instance, "Metal1.pin")
        ends = [polygon for polygon in metal.each() if db.Region(polygon).interacting(pins).count() == 1
                and pins.interacting(db.Region(polygon)).count() == 1]
        if len(ends) != 2:
            self.problems.append((device.box, f"{device.kind} {device.label} has {len(ends)} ends, not two"))
        for number, polygon in enumerate(ends[:2], 1):
            device.terminals[str(number)] = Terminal(device, str(number), "Metal1", db.Region(polygon))

    # wiring
    def _pieces(self):
        self.pieces = []
        self.by_layer = {layer: [] for layer in METALS}
        for layer in METALS:
            for polygon in self.region(layer, flat=False).merged().each():
                piece = Piece(len(self.pieces), layer, polygon)
                self.pieces.append(piece)
                self.by_layer[layer].append(piece)

    def piece_at(self, layer, point):
        for piece in self.by_layer[layer]:
            if piece.polygon.bbox().contains(point) and piece.polygon.inside(point):
                return piece
        return None

    def terminals(self):
        return self.terminal_list

    def _cuts(self):
        self.cuts = []
        for layer, (lower, upper) in VIAS.items():
            index = self.index(layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                box = shape.bbox()
                cut = Cut(layer, box)
                centre = box.center()
                for metal, side in ((lower, cut.below), (upper, cut.above)):
                    piece = self.piece_at(metal, centre)
                    if piece:
                        side.append(("piece", piece.index))
                    for number, terminal in enumerate(self.terminal_list):
                        if terminal.layer == metal and terminal.region.bbox().overlaps(box) and \
                                terminal.region.interacting(db.Region(box)).count():
                            side.append(("terminal", number))
                self.cuts.append(cut)

    def _pins(self):
        self.pins = []
        pins, labels = self.index("Metal3.pin"), self.index("Metal3.label")
        if pins is None or labels is None:
            return
        texts = [(shape.text_string, shape.text.trans.disp.to_p()) for shape in self.top.shapes(labels).each()
                 if shape.is_text()]
        for shape in self.top.shapes(pins).each():
            box = shape.bbox()
            names = {name for name, point in texts if box.contains(point)}
            if len(names) != 1:
                self.problems.append((box, f"Metal3 pin with {len(names)} labels"))
                continue
            pin = Pin(names.pop(), box)
            piece = self.piece_at("Metal3", box.center())
            if piece is None:
                self.problems.append((box, f"pin {pin.name} stands on no Metal3"))
            else:
                pin.piece = piece.index
            self.pins.append(pin)

    # nets
    def _nets(self):
        """Join pieces, terminals and pins that touch or share a cut into nets."""
        terminals = self.terminals()
        self.items = [("piece", piece.index) for piece in self.pieces] + \
                     [("terminal", number) for number in range(len(terminals))] + \
                     [("pin", number) for number in range(len(self.pins))]
        self.edges = self.links()
        parent = {item: item for item in self.items}

        def find(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for first, second, _ in self.edges:
            parent[find(first)] = find(second)
        roots = {}
        for item in self.items:
            roots.setdefault(find(item), len(roots))
        for piece in self.pieces:
            piece.net = roots[find(("piece", piece.index))]
        for number, terminal in enumerate(terminals):
            terminal.net = roots[find(("terminal", number))]
        for number, pin in enumerate(self.pins):
            pin.net = roots[find(("pin", number))]
        self.net_count = len(roots)

    def links(self):
        """Every join as (item, item, what): cuts, metal touching a terminal, terminals touching, pins."""
        edges = []
        for number, cut in enumerate(self.cuts):
            for below in cut.below:
                for above in cut.above:
                    edges.append((below, above, ("cut", number)))
        terminals = self.terminals()
        for number, terminal in enumerate(terminals):
            for piece in self.by_layer[terminal.layer]:
                if terminal.region.bbox().touches(piece.polygon.bbox()) and \
                        terminal.region.interacting(db.Region(piece.polygon)).count():
                    edges.append((("terminal", number), ("piece", piece.index), ("touch", None)))
            for other in range(number + 1, len(terminals)):
                if terminals[other].layer == terminal.layer and \
                        terminal.region.interacting(terminals[other].region).count():
                    edges.append((("terminal", number), ("terminal", other), ("touch", None)))
        for number, pin in enumerate(self.pins):
            if pin.piece >= 0:
                edges.append((("pin", number), ("piece", pin.piece), ("pin", number)))
        return edges

    def names(self):
        """Pin names of every net."""
        found = {}
        for pin in self.pins:
            found.setdefault(pin.net, set()).add(pin.name)
        return found
