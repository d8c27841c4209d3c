"""Corners, levels and cell logic for characterisation"""

import ast
import math
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg}


class SetupError(Exception):
    """A corner, a level or a cell that can't be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)

    def header(self, pdk_root):
        """Model libraries, temperature and parameters, as signoff writes them for a corner."""
        models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
        mos = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}.get(self.process)
        if mos is None:
            raise SetupError(f"corner {self.name}: unknown process {self.process!r}")
        lines = [f"* {self.name}",
                 f".lib {models}/cornerMOSlv.lib mos_{mos}",
                 f".lib {models}/cornerMOShv.lib mos_{mos}",
                 f".lib {models}/cornerRES.lib res_{self.res}",
                 f".lib {models}/cornerCAP.lib cap_{self.cap}",
                 f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in sorted(self.params.items())]
        return "\n".join(lines) + "\n"

    def names(self):
        return {"vdd": self.vdd, **self.params}


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None


def finite(value):
    """A finite float from a TOML value, or None."""
    if isinstance(value, bool):
        return None
    try:
        value = float(value)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def corners(limits):
    """Return the corners of the limits file by name."""
    found = {}
    for entry in read_toml(limits).get("corner", []):
        # check the numbers first, so that a garbled value is named
        numbers = {key: entry[key] for key in ("vdd", "temp") if key in entry}
        for key, value in {**numbers, **entry.get("params", {})}.items():
            if finite(value) is None:
                raise SetupError(f"{limits}: {key} of corner {entry.get('name')} is not a number")
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=finite(entry["vdd"]),
                            temp=finite(entry["temp"]), res=entry.get("res", "typ"),
                            cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"),
                            params={k: finite(v) for k, v in entry.get("params", {}).items()})
        except KeyError as missing:
            raise SetupError(f"{limits}: a corner has no {missing.args[0]}") from None
        found[corner.name] = corner
    if not found:
        raise SetupError(f"{limits} names no corner")
    return found


def evaluate(expression, names):
    """Value of a level such as "vdd - 0.3" or "vdd - 2 * vbe_ef"."""
    # TOML and Python both take true as the number 1, which no level means
    if isinstance(expression, bool):
        raise SetupError(f"level {expression!r} is not arithmetic on numbers and corner parameters")
    if isinstance(expression, (int, float)):
        if not math.isfinite(expression):
            raise SetupError(f"level {expression!r} is not a finite number")
        return float(expression)

    def walk(node):
        if (isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
                and not isinstance(node.value, bool)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise SetupError(f"level {expression!r} names {node.id}, which the corner lacks")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise SetupError(f"level {expression!r} is not arithmetic on numbers and corner parameters")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise SetupError(f"level {expression!r} can't be read") from None
    try:
        value = walk(tree.body)
    except ZeroDivisionError:
        value = math.inf
    if not math.isfinite(value):
        raise SetupError(f"level {expression!r} is not a finite number")
    return value


@dataclass(frozen=True)
class Logic:
    """A differential cell: its input pairs, each output's function of the true input, how long an
    edge run lasts after the input ramp, and whether its outputs follow the input (an emitter
    follower) rather than switch between two levels (a current switch)."""
    pairs: tuple
    outputs: dict
    settle: float = 300e-12
    follower: bool = False

    def inputs(self):
        return [pin for pair in self.pairs for pin in pair]


@dataclass(frozen=True)
class Latch:
    """A differential D-latch, transparent while its clock is high: data and clock pairs, each
    output's sense from data and its Liberty function of the stored state."""
    data: tuple = ("D", "D_N")
    clock: tuple = ("CLK", "CLK_N")
    outputs: dict = field(default_factory=lambda: {"Q": ("positive_unate", "IQ"),
                                                   "Q_N": ("negative_unate", "IQN")})
    states: tuple = ("IQ", "IQN")

    @property
    def pairs(self):
        return (self.data, self.clock)

    def inputs(self):
        return [pin for pair in self.pairs for pin in pair]


@dataclass(frozen=True)
class Divider:
    """A static divide-by-2 with no reset: a master latch transparent while the clock is high and a
    slave latch, which drives the outputs, transparent while it is low, so the outputs toggle as the
    clock falls. low names the output that is low at power-up, in state 0, and start holds the
    (net, volts) of every net that the power-up state sets."""
    clock: tuple = ("CLK", "CLK_N")
    outputs: tuple = ("Q", "Q_N")
    states: tuple = ("IQ", "IQN")
    low: str = "Q"
    start: tuple = ()

    @property
    def pairs(self):
        return (self.clock,)

    def inputs(self):
        return list(self.clock)

    def functions(self):
        """Liberty function of each output: the state that is 0 at power-up drives the low output."""
        return {pin: self.states[0] if pin == self.low else self.states[1] for pin in self.outputs}

    def high_in(self, pin, value):
        """Whether an output is high in state value (0 or 1)."""
        return (pin == self.low) == (value == 1)


# outputs: pin -> (related pin, sense, Liberty function)
LOGIC = {
    "lutra_buf_x1": Logic(pairs=(("A", "A_N"),),
                          outputs={"Y": ("A", "positive_unate", "A"),
                                   "Y_N": ("A", "negative_unate", "!A")}),
    "lutra_buf_x2": Logic(pairs=(("A", "A_N"),),
                          outputs={"Y": ("A", "positive_unate", "A"),
                                   "Y_N": ("A", "negative_unate", "!A")}),
    "lutra_ef1": Logic(pairs=(("A", "A_N"),),
                       outputs={"Y": ("A", "positive_unate", "A"),
                                "Y_N": ("A", "negative_unate", "!A")}, follower=True),
    "lutra_ef2": Logic(pairs=(("A", "A_N"),),
                       outputs={"Y": ("A", "positive_unate", "A"),
                                "Y_N": ("A", "negative_unate", "!A")}, follower=True),
    "lutra_latch_ecl": Latch(),
    "lutra_latch_e2cl": Latch(),
    "lutra_div2_ecl": Divider(),
    "lutra_div2_e2cl": Divider(),
}


def cell_entry(config, cell):
    entries = [entry for entry in read_toml(config).get("cell", []) if entry.get("name") == cell]
    if not entries:
        raise SetupError(f"{config} has no [[cell]] {cell}")
    return entries[0]


def cell_levels(config, cell):
    """Return the levels of a cell's pins from the signoff configuration."""
    levels = cell_entry(config, cell).get("levels")
    if not levels:
        raise SetupError(f"{config}: cell {cell} has no levels")
    return levels


def start_levels(config, cell, divider, corner):
    """The output of a divider that is low at power-up, and the (net, volts) of every net of its
    start in the [[cell]] (or the library), which signoff takes as state 0."""
    start = cell_entry(config, cell).get("start") or read_toml(config).get("library", {}).get("start")
    if not isinstance(start, dict) or not start:
        raise SetupError(f"{config}: cell {cell} has no start")
    given = {str(net).upper(): level for net, level in start.items()}
    missing = [pin for pin in divider.outputs if pin.upper() not in given]
    if missing:
        raise SetupError(f"{config}: the start of {cell} gives no level for {missing[0]}")
    nets = tuple((str(net), evaluate(level, corner.names())) for net, level in start.items())
    values = {pin: dict((net.upper(), volts) for net, volts in nets)[pin.upper()] for pin in divider.outputs}
    first, second = divider.outputs
    if values[first] == values[second]:
        raise SetupError(f"{config}: the start of {cell} puts {first} and {second} at one level")
    return (first if values[first] < values[second] else second), nets


def pin_levels(levels, pin, corner):
    """Low and high level of one pin at a corner: an input's drive, an output's highest low and
    lowest high level."""
    if pin not in levels:
        raise SetupError(f"no levels for {pin}")
    given = levels[pin]
    found = [evaluate(level, corner.names()) for level in given] if isinstance(given, list) else []
    if len(found) != 2 or found[0] >= found[1]:
        raise SetupError(f"levels of {pin} must be [low, high]")
    return tuple(found)


def pair_levels(levels, pair, corner):
    """Low and high level of an input pair at a corner; both pins of the pair must have them."""
    values = [pin_levels(levels, pin, corner) for pin in pair]
    if values[0] != values[1]:
        raise SetupError(f"{pair[0]} and {pair[1]} have different levels")
    return values[0]


def library_cells(config):
    """Cells of the signoff configuration's library, in its order."""
    cells = read_toml(config).get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells:
        raise SetupError(f"{config}: the library lists no cells")
    return cells


def fixture(config):
    """The VB fixture line of the signoff configuration's library."""
    line = read_toml(config).get("library", {}).get("fixture", "")
    if "lutra_bias" not in line:
        raise SetupError(f"{config}: the library's fixture is not lutra_bias")
    return line
