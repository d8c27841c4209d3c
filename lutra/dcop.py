"""DC operating point of a cell's npn13G2"""

import argparse
import ast
import math
import operator
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cores

REFERENCE_A = 0.5e-3
TRIMS_PCT = (-20, 0, 20)
RANGE = ((0, 3.42), (0, 3.78), (85, 3.42), (85, 3.78))
MIXED = (("hbt_wcs", "res_bcs", 0, 3.42), ("hbt_bcs", "res_wcs", 85, 3.78))
SECTIONS = ("typ", "wcs", "bcs")
BVCEO_TARGET_V = 1.6
# Newton settings of each try: an operating point that ngspice misses at one is tried at the next,
# the last with a 1 Gohm shunt on every node (nanoamperes against the microamperes of the
# smallest base current); anything but a missed convergence fails at once
SOLVES = ("itl1=300", "itl1=1000", "itl1=1000 rshunt=1e9")
MISSED = re.compile(r"timestep too small|no convergence|could not be simulated|op failed|iteration limit", re.I)
FIGURES = ("vce_max_v", "vbc_max_v", "vbc_min_v", "ic_nx_max_ma", "bvceo_margin_v")
UNITS = {"vce_max_v": "V", "vbc_max_v": "V", "vbc_min_v": "V", "ic_nx_max_ma": "mA", "bvceo_margin_v": "V"}

# a stored state: each step of its sequence moves the drives over SEQUENCE_POINTS operating points,
# and an output pair must end on the side it was written to with HELD_SHARE of the written
# difference, which must itself reach WRITTEN_LEAST
SEQUENCE_POINTS = 20
WRITTEN_LEAST = 0.1
HELD_SHARE = 0.5
# A port that a step releases is held to its source through a conductance that falls from
# PIN_SIEMENS by RELEASE_DECADES over the step and is exactly zero at its end, so that the cell
# takes the port over gradually and every later point sees no source on it.
RELEASE = "open"
PIN_SIEMENS = 1.0
RELEASE_DECADES = 9

BIAS = "lutra_bias"
LOAD = "lutra_tail"
FIXTURE = Path("build/extracted/lutra_bias.spice")
LOAD_NETLIST = Path("build/extracted/lutra_tail.spice")
LIMITS = Path("signoff/lutra.limits.toml")
SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# nets that every instance shares, by port name
SHARED = {"VCC": "vcc", "VEE": "0", "VB": "vb", "IREF": "iref", "T": "t"}
# a tail's collector T sits one Vbe below VCC, as under the on side of a pair
TOP = "XQON{name} vcc vcc {node} 0 npn13G2 Nx=1"
GROUND = ("0", "gnd")
BEGIN, END = "dcop probes begin", "dcop probes end"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)


class DcopError(Exception):
    """A netlist, a header, a run or an output line that gives no figure."""


@dataclass(frozen=True)
class Point:
    hbt: str
    res: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.hbt}, {self.res}, {self.temp:g} C, {self.vdd:.2f} V"

    @property
    def tag(self):
        return f"{self.hbt}_{self.res}_{self.temp:g}C_{self.vdd:.2f}V"


@dataclass(frozen=True)
class Device:
    name: str
    path: str
    collector: str
    base: str
    emitter: str
    nx: float

    @property
    def current_probe(self):
        return f"@q.{self.path}.qnpn13g2[ic]"


@dataclass
class State:
    """Drives of one logic state; a stored state also has later steps, each changing some drives or
    releasing them."""
    drives: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)

    @property
    def label(self):
        if not self.drives:
            return "no input driven"
        parts = [", ".join(f"{port} released" if expression == RELEASE else f"{port} at {expression}"
                           for port, expression in step.items())
                 for step in [self.drives, *self.steps]]
        return ", then ".join(parts)

    @property
    def releases(self):
        """The step (1 for the first later step) in which each released port, by upper-case name,
        is let go."""
        return {port.upper(): number for number, step in enumerate(self.steps, 1)
                for port, expression in step.items() if expression == RELEASE}


@dataclass(frozen=True)
class Run:
    point: Point
    trim_pct: int
    state: int
    state_label: str

    @property
    def label(self):
        trim = f"{self.trim_pct:+d}" if self.trim_pct else "0"
        return f"{self.point.label}, trim {trim} %, {self.state_label}"

    @property
    def tag(self):
        return f"{self.point.tag}_trim{self.trim_pct:+d}_state{self.state + 1}"


# netlist reading
def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DcopError(f"continuation line with nothing to continue: {stripped!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(path):
    """Return every .subckt of a netlist file as name -> (spelling, ports, instance lines)."""
    path = Path(path)
    if not path.is_file():
        raise DcopError(f"missing netlist {path}")
    subckts, name = {}, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise DcopError(f"{path}: .subckt without a name")
            name = words[1].lower()
            subckts[name] = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            name = None
        elif name is not None and key.startswith("x"):
            subckts[name][2].append(words)
    return subckts


def instance_parts(words):
    """Split an X line into name, nodes, model and parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    if not plain:
        raise DcopError(f"instance {words[0]} names no subcircuit")
    return words[0], plain[:-1], plain[-1].lower(), parameters


def devices_of(subckts, cell, prefix, name_prefix="", nets=None):
    """List the npn13G2 of an instance of a cell, flattening any subcircuit that the file defines."""
    if cell.lower() not in subckts:
        raise DcopError(f"no .subckt {cell} in the netlist")
    _, ports, body = subckts[cell.lower()]
    nets = nets or {}
    found = []

    def net(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        if node in nets:
            return nets[node]
        return f"{prefix}.{node}"

    for words in body:
        name, nodes, model, parameters = instance_parts(words)
        path = f"{prefix}.{name.lower()}"
        shown = f"{name_prefix}.{name}" if name_prefix else name
        if model == "npn13g2":
            if len(nodes) < 3:
                raise DcopError(f"npn13G2 {shown} has {len(nodes)} terminals, at least 3 expected")
            nx = parameters.get("nx", "1")
            if not NUMBER.match(nx) or float(nx) <= 0:
                raise DcopError(f"npn13G2 {shown} has Nx {nx!r}, a positive number expected")
            found.append(Device(shown, path, *(net(node) for node in nodes[:3]), float(nx)))
        elif model in subckts:
            inner_ports = [port.lower() for port in subckts[model][1]]
            if len(inner_ports) != len(nodes):
                raise DcopError(f"{shown} connects {len(nodes)} nets to {model}, which has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, (net(node) for node in nodes)))
            found += devices_of(subckts, model, path, shown, mapping)
    return found


def cell_of(subckts, path):
    """The one subcircuit of a netlist file, when the cell is not named."""
    if len(subckts) != 1:
        raise DcopError(f"{path} holds {len(subckts)} subcircuits; name the cell with --cell")
    return next(iter(subckts.values()))[0]


# header
HBT_LINE = re.compile(r"^(\s*\.lib\s+\S*cornerHBT\.lib\s+)(\S+)(\s*)$", re.I | re.M)
RES_LINE = re.compile(r"^(\s*\.lib\s+\S*cornerRES\.lib\s+)(\S+)(\s*)$", re.I | re.M)
TEMP_LINE = re.compile(r"^(\s*\.temp\s+)(\S+)(\s*)$", re.I | re.M)
VDD_LINE = re.compile(r"^(\s*\.param\s+vdd\s*=\s*)(\S+)(\s*)$", re.I | re.M)
HEADER_LINES = (("cornerHBT section", HBT_LINE), ("cornerRES section", RES_LINE),
                (".temp", TEMP_LINE), (".param vdd", VDD_LINE))


def check_header(text):
    for what, pattern in HEADER_LINES:
        count = len(pattern.findall(text))
        if count != 1:
            raise DcopError(f"the header holds {count} {what} lines, exactly one expected")


def corner_sections(text):
    """Return the hbt and res sections of a corner's header."""
    check_header(text)
    return HBT_LINE.search(text).group(2).lower(), RES_LINE.search(text).group(2).lower()


def rewrite_header(text, point):
    """Set a header's cornerHBT and cornerRES sections, .temp and vdd to one point."""
    check_header(text)
    for pattern, value in ((HBT_LINE, point.hbt), (RES_LINE, point.res),
                           (TEMP_LINE, f"{point.temp:g}"), (VDD_LINE, f"{point.vdd:g}")):
        text = pattern.sub(lambda match: match.group(1) + value + match.group(3), text)
    return text


def header_params(text):
    """Return the numeric .param values of a header, vdd left out."""
    params = {}
    for line in text.splitlines():
        words = line.strip().split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[1]):
            if NUMBER.match(value) and name.lower() != "vdd":
                params[name.lower()] = float(value)
    return params


def points_of(header_text):
    """The four range points at the corner's own sections, then the two mixed pairings."""
    hbt, res = corner_sections(header_text)
    own = [Point(hbt, res, temp, vdd) for temp, vdd in RANGE]
    return own + [Point(*mixed) for mixed in MIXED]


def parse_point(text):
    """Read a point given as HBT,RES,TEMP,VCC, for example typ,typ,27,3.6."""
    words = [word.strip().lower() for word in text.split(",")]
    if len(words) != 4:
        raise DcopError(f"point {text!r}: expected HBT,RES,TEMP,VCC such as typ,typ,27,3.6")
    hbt, res = (word.split("_", 1)[-1] for word in words[:2])
    if hbt not in SECTIONS or res not in SECTIONS or not all(NUMBER.match(word) for word in words[2:]):
        raise DcopError(f"point {text!r}: sections are typ, wcs or bcs, then a temperature and a VCC")
    return Point(f"hbt_{hbt}", f"res_{res}", float(words[2]), float(words[3]))


# logic states
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    """Evaluate an expression of numbers, names, + - * / and parentheses."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise DcopError(f"{expression!r} names {node.id}, which is neither vdd nor a corner parameter")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        raise DcopError(f"can't evaluate {expression!r}: only numbers, names, + - * / and parentheses")

    try:
        result = value(ast.parse(expression.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise DcopError(f"can't evaluate {expression!r}") from None
    if not math.isfinite(result):
        raise DcopError(f"{expression!r} is not finite")
    return result


def parse_drives(text, part):
    """Read one set of drives such as A=vdd,A_N=vdd-0.3."""
    drives = {}
    for item in part.split(","):
        if "=" not in item:
            raise DcopError(f"state {text!r}: expected PORT=EXPRESSION pairs separated by commas")
        port, expression = (word.strip() for word in item.split("=", 1))
        if not port or not expression:
            raise DcopError(f"state {text!r}: a port or an expression is empty")
        if port.upper() in (name.upper() for name in drives):
            raise DcopError(f"state {text!r} drives {port} twice in one step")
        drives[port] = expression
    return drives


def parse_state(text):
    """Read a state such as A=vdd,A_N=vdd-0.3, or a stored state whose steps are separated by
    semicolons, such as "CLK=vdd-vbe_ef,CLK_N=vdd-vbe_ef-0.3,D=vdd,D_N=vdd-0.3 ;
    CLK=vdd-vbe_ef-0.3,CLK_N=vdd-vbe_ef". The first step drives every port of the state, and each
    later one changes some of them. A later step may release a port (Q=open), which is then an
    output of the cell and is driven no more."""
    steps = [parse_drives(text, part) for part in text.split(";")]
    for step in steps:
        for port, expression in step.items():
            if expression.lower() == RELEASE:
                step[port] = RELEASE
    spelled = {port.upper(): port for port in steps[0]}
    first_released = [port for port, expression in steps[0].items() if expression == RELEASE]
    if first_released:
        raise DcopError(f"state {text!r}: the first step releases {first_released[0]}, which only a later "
                        "step can do")
    released = set()
    for step in steps[1:]:
        extra = [port for port in step if port.upper() not in spelled]
        if extra:
            raise DcopError(f"state {text!r}: a later step drives {extra[0]}, which the first step does not")
        again = [port for port in step if port.upper() in released]
        if again:
            raise DcopError(f"state {text!r}: a later step drives {again[0]} after its release")
        released |= {port.upper() for port, expression in step.items() if expression == RELEASE}
    return State(steps[0], [{spelled[port.upper()]: value for port, value in step.items()} for step in steps[1:]])


def output_pairs(state, ports):
    """Pairs of ports (X, X_N) that the state leaves undriven or releases, and the testbench leaves
    open."""
    driven = {port.upper() for port in state.drives} - set(state.releases)
    known = {port.upper(): port for port in ports}
    pairs = []
    for port in ports:
        upper = port.upper()
        if upper in driven or upper in SHARED or upper.endswith("_N"):
            continue
        complement = known.get(upper + "_N")
        if complement and complement.upper() not in driven:
            pairs.append((port, complement))
    return pairs


def check_states(states, ports):
    """Every state drives the same signal ports of the cell."""
    known = {port.upper(): port for port in ports}
    for state in states:
        for port in state.drives:
            if port.upper() not in known:
                raise DcopError(f"state drives {port}, which is not a port of the cell ({' '.join(ports)})")
            if port.upper() in SHARED:
                raise DcopError(f"state drives {port}, which the testbench ties itself")
    driven = [sorted(port.upper() for port in state.drives) for state in states]
    if any(ports_driven != driven[0] for ports_driven in driven):
        raise DcopError("the states drive different sets of ports")
    # the nets of the cell under test are named once for every state
    released = [sorted(state.releases) for state in states]
    if any(ports_released != released[0] for ports_released in released):
        raise DcopError("the states release different sets of ports")
    for state in states:
        if state.steps and not output_pairs(state, ports):
            raise DcopError(f"the stored state {state.label} leaves no output pair (X and X_N) to hold")


def drive_levels(state, vdd, params):
    """Voltage of every driven port at one VCC, in the state's first step."""
    names = dict(params, vdd=vdd)
    return {port: evaluate(expression, names) for port, expression in state.drives.items()}


def sequence_levels(state, vdd, params):
    """Voltage of every driven port at the end of each step of a stored state."""
    names = dict(params, vdd=vdd)
    levels = [drive_levels(state, vdd, params)]
    for step in state.steps:
        changed = {port: evaluate(expression, names) for port, expression in step.items()
                   if expression != RELEASE}
        levels.append(dict(levels[-1], **changed))
    return levels


# deck
def node_of(port, drives, suffix="", released=()):
    """Net of a cell's port: shared, driven, or open; a released port's source drives in_PORT and
    the cell's port is open_PORT."""
    upper = port.upper()
    if upper == "T":
        return f"t{suffix}"
    if upper in SHARED:
        return SHARED[upper]
    if upper in released:
        return f"open_{port.lower()}"
    if any(upper == driven.upper() for driven in drives):
        return f"in_{port.lower()}"
    return f"open_{port.lower()}"


def instance(name, cell, ports, drives=(), suffix="", released=()):
    """One instance line, with the diode that feeds its T port where it has one."""
    line = f"{name} {' '.join(node_of(port, drives, suffix, released) for port in ports)} {cell}"
    if any(port.upper() == "T" for port in ports):
        line = TOP.format(name=suffix, node=f"t{suffix}") + "\n" + line
    return line


def probes_of(devices):
    """The vectors that the deck prints: node voltages, then collector currents."""
    nodes = []
    for device in devices:
        for node in (device.collector, device.base, device.emitter):
            if node not in GROUND and f"v({node})" not in nodes:
                nodes.append(f"v({node})")
    return nodes + [device.current_probe for device in devices]


def last_index(levels):
    """Index of the last operating point of a sequence of levels."""
    return (len(levels) - 1) * SEQUENCE_POINTS


def written_index(pair, releases=None):
    """Point at which an output pair's written value is read: the end of the first step, or for a
    released pair the last point at which its sources still hold it."""
    steps = [(releases or {}).get(port.upper(), 1) for port in pair]
    return (max(steps) - 1) * SEQUENCE_POINTS


def sequence_probes(setup, levels, pairs, releases=None):
    """The printed vectors of a stored state: every probe at the last point, then each output
    pair at its written and its last point, without repeats."""
    last = last_index(levels)
    released = set(releases or {})
    printed = [f"{probe}[{last}]" for probe in setup.probes]
    for pair in pairs:
        for port in pair:
            for index in (written_index(pair, releases), last):
                name = f"v({node_of(port, levels[0], released=released)})[{index}]"
                if name not in printed:
                    printed.append(name)
    return printed


def release_points(step, last):
    """pwl points of the conductance that holds a port released in a step (1 for the first later
    step) to its source."""
    begin = (step - 1) * SEQUENCE_POINTS
    points = {0: PIN_SIEMENS, begin: PIN_SIEMENS}
    for index in range(1, SEQUENCE_POINTS):
        points[begin + index] = PIN_SIEMENS * 10 ** (-RELEASE_DECADES * index / (SEQUENCE_POINTS - 1))
    points[begin + SEQUENCE_POINTS] = 0.0
    points[max(last, begin + SEQUENCE_POINTS)] = 0.0
    return ", ".join(f"{index}, {value:.6e}" for index, value in points.items())


def deck_text(setup, run, levels, options=SOLVES[0], pairs=(), releases=None):
    """An operating point at one set of levels, or, given a list of sets, a DC sweep through them
    in which each point starts from the one before and the ports in releases are let go in their
    steps."""
    sequence = isinstance(levels, list)
    lines = [f"* dcop {setup.cell} at {run.label}",
             ".include header.spice"]
    lines += [f".include {path}" for path in setup.includes]
    lines += ["* more Newton steps than the default, as in the sizing study",
              f".options {options}", "",
              "VCC vcc 0 {vdd}",
              f"ITRIM 0 iref {run.trim_pct / 100 * REFERENCE_A:.6e}"]
    if setup.fixture_ports is not None:
        lines.append(instance("XBIAS", BIAS, setup.fixture_ports))
    for number in range(1, setup.vb_load + 1):
        lines.append(instance(f"XLOAD{number}", LOAD, setup.load_ports, suffix=f"_load{number}"))
    if not sequence:
        for port, volts in levels.items():
            lines.append(f"VIN_{port.upper()} in_{port.lower()} 0 {volts:.6f}")
        lines.append(instance("XDUT", setup.cell, setup.ports, levels))
        lines += ["", ".control", "set num_threads=1", "op", f"echo {BEGIN}"]
        lines += [f"print {probe}" for probe in setup.probes]
        lines += [f"echo {END}", ".endc", ".end", ""]
        return "\n".join(lines)

    # walk the drives through the steps, one operating point per unit of VSTEP; an op command
    # would start each step afresh and could settle on either stored value
    last = last_index(levels)
    lines.append("VSTEP step 0 0")
    releases = releases or {}
    for port in levels[0]:
        points = ", ".join(f"{index * SEQUENCE_POINTS}, {step[port]:.6f}" for index, step in enumerate(levels))
        lines.append(f"BIN_{port.upper()} in_{port.lower()} 0 V = pwl(v(step), {points})")
        if port.upper() in releases:
            source, node = f"in_{port.lower()}", f"open_{port.lower()}"
            lines.append(f"BPIN_{port.upper()} {source} {node} I = (v({source}) - v({node})) * "
                         f"pwl(v(step), {release_points(releases[port.upper()], last)})")
    lines.append(instance("XDUT", setup.cell, setup.ports, levels[0], released=set(releases)))
    currents = " ".join(device.current_probe for device in setup.devices)
    lines += ["", ".control", "set num_threads=1", f"save all {currents}", f"dc VSTEP 0 {last} 1",
              f"echo {BEGIN}"]
    lines += [f"print {probe}" for probe in sequence_probes(setup, levels, pairs, releases)]
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def held_values(values, levels, pairs, releases=None):
    """Written and held difference of each output pair of a stored state, from the printed values."""
    last = last_index(levels)
    released = set(releases or {})
    found = {}
    for true, complement in pairs:
        nodes = [node_of(port, levels[0], released=released) for port in (true, complement)]
        found[(true, complement)] = tuple(values[f"v({nodes[0]})[{index}]"] - values[f"v({nodes[1]})[{index}]"]
                                          for index in (written_index((true, complement), releases), last))
    return found


def check_held(held, label):
    """Every output pair ends on the side it was written to, with HELD_SHARE of its written difference."""
    for (true, complement), (written, kept) in held.items():
        if abs(written) < WRITTEN_LEAST:
            raise DcopError(f"{true} - {complement} is {written * 1e3:+.0f} mV after the first step at {label}, "
                            "so the state writes no value")
        if kept * (1 if written > 0 else -1) < HELD_SHARE * abs(written):
            raise DcopError(f"{true} is not held at {label}: {true} - {complement} is {kept * 1e3:+.0f} mV at "
                            f"the end against {written * 1e3:+.0f} mV as written")


# reading the output
def read_op(text, probes):
    """Return the value of every probe from ngspice's printed output."""
    lines = text.splitlines()
    if BEGIN not in (line.strip() for line in lines):
        raise DcopError("ngspice printed no probe block")
    if END not in (line.strip() for line in lines):
        raise DcopError("the probe block has no end")
    wanted = {probe.lower() for probe in probes}
    values, inside = {}, False
    for line in lines:
        stripped = line.strip()
        if stripped == BEGIN:
            inside = True
            continue
        if stripped == END:
            break
        if not inside or not stripped:
            continue
        name = stripped.split()[0].lower()
        if name not in wanted:
            raise DcopError(f"unexpected line in the probe block: {stripped!r}")
        match = re.match(r"^(\S+)\s+=\s+(\S+)$", stripped)
        if not match or not NUMBER.match(match.group(2)):
            raise DcopError(f"can't read the probe line {stripped!r}")
        if name in values:
            raise DcopError(f"{name} printed twice")
        values[name] = float(match.group(2))
    missing = [probe for probe in probes if probe.lower() not in values]
    if missing:
        raise DcopError(f"ngspice printed no value for {missing[0]}")
    return values


def device_records(values, devices, run):
    """Vce, Vbc and Ic per Nx of every device in one run."""
    def volts(node):
        return 0.0 if node in GROUND else values[f"v({node})"]

    records = []
    for device in devices:
        collector, base, emitter = (volts(node) for node in (device.collector, device.base, device.emitter))
        current = values[device.current_probe.lower()]
        # take the magnitude, so a device run in reverse is held to ICMAX too
        records.append({"device": device.name, "run": run, "vce": collector - emitter,
                        "vbc": base - collector, "ic_nx_ma": abs(current) * 1e3 / device.nx})
    return records


# worst of every run
def worst_of(records):
    """Return each figure with the record where it occurs; the first of equal values wins."""
    if not records:
        raise DcopError("no device figures to take the worst of")
    picks = {"vce_max_v": ("vce", max), "vbc_max_v": ("vbc", max),
             "vbc_min_v": ("vbc", min), "ic_nx_max_ma": ("ic_nx_ma", max)}
    worst = {}
    for figure, (key, pick) in picks.items():
        best = records[0]
        for record in records[1:]:
            if pick(record[key], best[key]) != best[key]:
                best = record
        worst[figure] = (best[key], best)
    value, record = worst["vce_max_v"]
    worst["bvceo_margin_v"] = (BVCEO_TARGET_V - value, record)
    return worst


def rounded(value):
    return round(value, 4) + 0.0


def report_lines(worst):
    """A figure line and a line naming its device, point, trim and state, for every figure."""
    lines = []
    for figure in FIGURES:
        value, record = worst[figure]
        lines.append(f"{figure} = {rounded(value):.4f}")
        lines.append(f"  at {record['device']}: {record['run'].label}")
    return lines


# limits
def limit_rows(path, bench, corner=None):
    """The rows of a limits file whose figure is one of the bench's."""
    path = Path(path)
    if not path.is_file():
        raise DcopError(f"missing limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DcopError(f"can't read {path}: {error}") from None
    rows = []
    for row in data.get("spec", []):
        bench_name, _, figure = str(row.get("figure", "")).partition(".")
        if bench_name != bench or figure not in FIGURES:
            continue
        if corner and "corners" in row and corner not in row["corners"]:
            continue
        rows.append(row)
    if not rows:
        raise DcopError(f"{path} has no row for bench {bench}")
    return rows


def judge(worst, rows):
    """Return (row, value, passed) for every row."""
    verdicts = []
    for row in rows:
        value = rounded(worst[row["figure"].partition(".")[2]][0])
        passed = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        verdicts.append((row, value, passed))
    return verdicts


def verdict_line(row, value, passed):
    bounds = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
    figure = row["figure"].partition(".")[2]
    return (f"{'PASS' if passed else 'FAIL'} {row['name']}: {figure} {value:.4f} {UNITS[figure]}, "
            f"limit {bounds}")


# runs
@dataclass
class Setup:
    cell: str
    ports: list
    devices: list
    probes: list
    includes: list
    fixture_ports: list
    load_ports: list
    vb_load: int
    header: str
    params: dict
    spiceinit: Path
    out: Path


def stage(path, folder, name):
    """Copy a netlist into the output folder and return the copy."""
    target = folder / name
    shutil.copy(path, target)
    return target.resolve()


def prepare(args, netlist, header_path, out, states):
    """Read every input and stage the netlists, before any run starts."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DcopError("PDK_ROOT is not set")
    spiceinit = Path(root) / SPICEINIT
    if not spiceinit.is_file():
        raise DcopError(f"PDK_ROOT has no {SPICEINIT}")
    if shutil.which("ngspice") is None:
        raise DcopError("ngspice is not on PATH")

    # cell under test and its npn13G2
    subckts = read_subckts(netlist)
    cell = args.cell or cell_of(subckts, netlist)
    if cell.lower() not in subckts:
        raise DcopError(f"{netlist} holds no .subckt {cell}")
    spelling, ports, _ = subckts[cell.lower()]
    check_states(states, ports)
    drives = states[0].drives if states else {}
    released = set(states[0].releases) if states else set()
    nets = {port.lower(): node_of(port, drives, released=released) for port in ports}
    devices = devices_of(subckts, cell, "xdut", "", nets)
    if not devices:
        raise DcopError(f"{cell} in {netlist} holds no npn13G2")
    header_path = Path(header_path)
    if not header_path.is_file():
        raise DcopError(f"missing header {header_path}")
    header = header_path.read_text()
    check_header(header)

    # staged netlists, the fixture and the VB load
    netlists = out / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    includes = [stage(netlist, netlists, "cell.spice")]
    is_bias = cell.lower() == BIAS
    vb_load = args.vb_load if args.vb_load is not None else (1 if is_bias else 0)
    if vb_load < 0:
        raise DcopError(f"--vb-load {vb_load}: a count of lutra_tail is 0 or more")
    fixture_ports = None
    if not is_bias:
        fixture_ports = own_ports(args.fixture, BIAS, subckts, includes, netlists, "fixture.spice")
    load_ports = None
    if vb_load:
        load_ports = own_ports(args.load_netlist, LOAD, subckts, includes, netlists, "load.spice")
    for name, fixture in ((BIAS, fixture_ports), (LOAD, load_ports)):
        unknown = [port for port in fixture or [] if port.upper() not in SHARED]
        if unknown:
            raise DcopError(f"{name} has port {unknown[0]}, which the testbench can't connect")

    return Setup(spelling, ports, devices, probes_of(devices), includes, fixture_ports, load_ports,
                 vb_load, header, header_params(header), spiceinit, out)


def own_ports(path, cell, subckts, includes, folder, name):
    """Ports of a fixture cell; its netlist is included unless the cell's own file defines it."""
    if cell in subckts:
        return subckts[cell][1]
    fixture = read_subckts(path)
    if cell not in fixture:
        raise DcopError(f"{path} holds no .subckt {cell}")
    includes.append(stage(path, folder, name))
    return fixture[cell][1]


def run_one(setup, run, state):
    """Run one operating point, or the sweep of a stored state, in its own folder, and return its
    device records, the Newton setting it needed, and each output pair's written and held
    difference where it is a stored state."""
    folder = setup.out / "runs" / run.tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(setup.spiceinit, folder / ".spiceinit")
    (folder / "header.spice").write_text(rewrite_header(setup.header, run.point))
    pairs = output_pairs(state, setup.ports) if state.steps else ()
    if state.steps:
        levels = sequence_levels(state, run.point.vdd, setup.params)
        printed = sequence_probes(setup, levels, pairs, state.releases)
    else:
        levels = drive_levels(state, run.point.vdd, setup.params)
        printed = setup.probes
    env = dict(os.environ, PDK="ihp-sg13g2")

    # try the Newton settings in turn while ngspice only misses the operating point
    for attempt, options in enumerate(SOLVES):
        (folder / "dcop.cir").write_text(deck_text(setup, run, levels, options, pairs, state.releases))
        try:
            process = subprocess.run(["ngspice", "-b", "dcop.cir"], cwd=folder, env=env,
                                     capture_output=True, text=True)
        except OSError as error:
            raise DcopError(f"can't start ngspice: {error.strerror}") from None
        log = process.stdout + process.stderr
        (folder / "ngspice.log").write_text(log)
        first_error = next((line.strip() for line in log.splitlines() if re.match(r"^\s*error", line, re.I)), None)
        if process.returncode == 0 and not first_error:
            break
        if not MISSED.search(log) or attempt == len(SOLVES) - 1:
            raise DcopError(f"ngspice failed at {run.label} (exit {process.returncode}"
                            f"{', ' + first_error if first_error else ''}"
                            f"{', also with ' + options.replace('=', ' ') if attempt else ''}); "
                            f"see {folder / 'ngspice.log'}")
    try:
        values = read_op(process.stdout, printed)
    except DcopError as error:
        raise DcopError(f"{error} at {run.label}; see {folder / 'ngspice.log'}") from None
    held = None
    if state.steps:
        held = held_values(values, levels, pairs, state.releases)
        check_held(held, f"{run.label} (see {folder / 'ngspice.log'})")
        last = last_index(levels)
        values = {probe.lower(): values[f"{probe}[{last}]".lower()] for probe in setup.probes}
    records = device_records(values, setup.devices, run)
    return records, (options if attempt else None), held


def plan(points, trims, states):
    return [Run(point, trim, index, state.label)
            for point in points for trim in trims for index, state in enumerate(states)]


def measure(setup, points, trims, states, jobs):
    """Run every point, trim and state in parallel and return the worst figures."""
    runs = plan(points, trims, states)
    print(f"dcop {setup.cell}: {len(runs)} ngspice runs ({len(points)} points, {len(trims)} trims, "
          f"{len(states)} states) on {jobs} workers in {setup.out / 'runs'}", flush=True)

    def work(run):
        try:
            records, retried, held = run_one(setup, run, states[run.state])
            return records, retried, held, None
        except DcopError as error:
            return None, None, None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(work, runs))
    failures = [error for _, _, _, error in results if error]
    if failures:
        raise DcopError(f"{len(failures)} of {len(runs)} runs failed, the first: {failures[0]}")

    # no line below holds an equals sign, so that signoff reads no figure from it
    for run, (_, retried, _, _) in zip(runs, results):
        if retried:
            print(f"dcop {setup.cell}: {run.label} converged only with {retried.replace('=', ' ')}", flush=True)
    for line in held_lines(setup.cell, states, runs, [held for _, _, held, _ in results]):
        print(line, flush=True)
    print(f"dcop {setup.cell}: all {len(runs)} runs done", flush=True)
    return worst_of([record for records, _, _, _ in results for record in records])


def held_lines(cell, states, runs, helds):
    """One line for each output pair of each stored state: the range of its held and written
    differences over the runs."""
    lines = []
    for index, state in enumerate(states):
        found = [held for run, held in zip(runs, helds) if run.state == index and held]
        if not found:
            continue
        for pair in found[0]:
            written = [held[pair][0] for held in found]
            kept = [held[pair][1] for held in found]
            lines.append(f"dcop {cell}: {state.label}: {pair[0]} - {pair[1]} held at {min(kept) * 1e3:+.0f} to "
                         f"{max(kept) * 1e3:+.0f} mV in {len(found)} runs, written at {min(written) * 1e3:+.0f} "
                         f"to {max(written) * 1e3:+.0f} mV")
    return lines


# command line
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m lutra.dcop",
                                     description="Worst Vce, Vbc and Ic per Nx of every npn13G2 of a cell, "
                                                 "over the range points, mixed pairings, IREF trims and logic states.")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench: netlist, header and folder from SIGNOFF_*, figures only")
    parser.add_argument("--cell", help="cell under test (default: the one .subckt of the netlist)")
    parser.add_argument("--netlist", help="netlist of the cell under test")
    parser.add_argument("--header", help="corner header of .lib, .temp and .param lines, as signoff writes it")
    parser.add_argument("--corner", help="corner name, for the limits rows that name corners")
    parser.add_argument("--state", action="append", default=[], metavar="PORT=EXPR,...[;PORT=EXPR,...]",
                        help="one static logic state, such as A=vdd,A_N=vdd-0.3, or a stored state as steps "
                             "separated by ';', whose first step must have one solution (a latch written while "
                             "transparent) and whose output pairs must end on the value written; repeat for "
                             "each state")
    parser.add_argument("--out", help="folder for the run folders (default: $SIGNOFF_DIR, else build/dcop/CELL)")
    parser.add_argument("--bench", help="judge the figures against the rows of this bench in the limits file")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that holds the rows")
    parser.add_argument("--vb-load", type=int, help="lutra_tail instances on VB (default 1 for lutra_bias, else 0)")
    parser.add_argument("--fixture", default=str(FIXTURE), help="netlist of the lutra_bias fixture")
    parser.add_argument("--load-netlist", default=str(LOAD_NETLIST), help="netlist of the lutra_tail VB load")
    parser.add_argument("--point", action="append", default=[], metavar="HBT,RES,TEMP,VCC",
                        help="run only these points, such as typ,typ,27,3.6 (default: the corner's six)")
    parser.add_argument("--trim", action="append", type=int, default=[], metavar="PCT",
                        help="run only these IREF trims in percent (default: -20, 0 and 20)")
    parser.add_argument("--jobs", type=int, default=cores())
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    try:
        netlist, header, out, corner = args.netlist, args.header, args.out, args.corner
        if args.signoff:
            missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                       if not os.environ.get(name)]
            if missing:
                raise DcopError(f"{', '.join(missing)} not set; signoff sets them for a bench command")
            netlist = netlist or os.environ["SIGNOFF_NETLIST"]
            header = header or os.environ["SIGNOFF_HEADER"]
            out = out or os.environ["SIGNOFF_DIR"]
            corner = corner or os.environ["SIGNOFF_CORNER"]
        if not netlist or not header:
            raise DcopError("give --netlist and --header, or run with --signoff under signoff")
        out = Path(out or Path("build/dcop") / (args.cell or Path(netlist).stem)).resolve()

        # the runs to make
        states = [parse_state(text) for text in args.state] or [State()]
        setup = prepare(args, netlist, header, out, states)
        points = [parse_point(text) for text in args.point] or points_of(setup.header)
        trims = args.trim or list(TRIMS_PCT)
        rows = None
        if args.bench and not args.signoff:
            rows = limit_rows(args.limits, args.bench, corner)

        worst = measure(setup, points, trims, states, args.jobs)
    except DcopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for line in report_lines(worst):
        print(line)
    print(f"dcop {setup.cell}: {time.monotonic() - started:.1f} s wall", flush=True)
    if rows is None:
        return 0
    verdicts = judge(worst, rows)
    for verdict in verdicts:
        print(verdict_line(*verdict))
    return 0 if all(passed for _, _, passed in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
