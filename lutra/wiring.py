"""Wiring capacitance of extracted slices"""

import argparse
import math
import re
import sys
from pathlib import Path

SUPPLIES = ("VCC", "VEE", "VB")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.I)
FEMTO = 1e-15


class WiringError(Exception):
    """A netlist or a request that the reader can't answer."""


def value_of(text):
    """Return a SPICE number such as 2.36828e-15 or 2.4f in farads, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    return value if math.isfinite(value) else None


class Wiring:
    """Wiring capacitances of one flat subcircuit."""

    def __init__(self, cell, ports, nets, couplings):
        self.cell = cell
        self.ports = list(ports)
        self._names = {net.lower(): net for net in nets}
        self._couplings = {net: {} for net in nets}
        for (first, second), value in couplings.items():
            self._couplings[first][second] = self._couplings[first].get(second, 0.0) + value
            self._couplings[second][first] = self._couplings[second].get(first, 0.0) + value

    @property
    def nets(self):
        return sorted(self._couplings, key=str.lower)

    def has(self, net):
        return net.lower() in self._names

    def name(self, net):
        """Return the netlist's spelling of a net, which SPICE matches without case."""
        try:
            return self._names[net.lower()]
        except KeyError:
            raise WiringError(f"net {net} is not in {self.cell}") from None

    def couplings(self, net):
        return dict(self._couplings[self.name(net)])

    def coupling(self, first, second):
        return self._couplings[self.name(first)].get(self.name(second), 0.0)

    def total(self, net):
        return sum(self._couplings[self.name(net)].values())

    def partner(self, net):
        """Return the other half of a differential net (X and X_N), or None."""
        net = self.name(net)
        other = net[:-2] if net.upper().endswith("_N") else net + "_N"
        return self._names.get(other.lower())

    def p_to_n(self, net):
        partner = self.partner(net)
        return self.coupling(net, partner) if partner else 0.0

    def to_ground(self, net):
        """Every coupling of the net but the one to its partner, other nets being AC ground."""
        return self.total(net) - self.p_to_n(net)

    def effective(self, net):
        """Ground plus twice the P-to-N coupling, which sees twice the swing."""
        return self.to_ground(net) + 2 * self.p_to_n(net)

    @property
    def signal_nets(self):
        return [port for port in self.ports if port.upper() not in SUPPLIES]

    def figures(self, net):
        return {"net": self.name(net), "partner": self.partner(net), "total": self.total(net),
                "ground": self.to_ground(net), "p_to_n": self.p_to_n(net),
                "effective": self.effective(net)}


def largest(items, key):
    """Return the item with the largest key, the first one on a tie."""
    if not items:
        raise WiringError("nothing to choose the largest from")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def output_load(driver, receiver=None, output="Y", input="A"):
    """Effective wiring of a buffer's output net plus the next slice's input net.

    Both polarities are worked out (Y with A, Y_N with A_N) and the larger is
    returned, with the other one under "polarities".
    """
    receiver = receiver or driver
    pairs = []
    for suffix in ("", "_N"):
        out_net, in_net = driver.name(output + suffix), receiver.name(input + suffix)
        if driver.partner(out_net) is None or receiver.partner(in_net) is None:
            raise WiringError(f"{out_net} or {in_net} has no differential partner")
        ground = driver.to_ground(out_net) + receiver.to_ground(in_net)
        p_to_n = driver.p_to_n(out_net) + receiver.p_to_n(in_net)
        pairs.append({"output": out_net, "input": in_net, "ground": ground, "p_to_n": p_to_n,
                      "effective": ground + 2 * p_to_n})
    worst = largest(pairs, key=lambda pair: pair["effective"])
    return dict(worst, driver=driver.cell, receiver=receiver.cell, polarities=pairs)


def read(path):
    """Read the wiring capacitors (C lines) of a flat extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"can't read {path}: {error.strerror}") from None

    # join continuation lines, keeping the number of the first
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    # sort every line by its kind
    cell, ports, ended = None, [], False
    nets, couplings = set(), {}
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        kind = words[0].lower()
        where = f"{path}:{number}"
        if kind == ".subckt":
            if cell is not None:
                raise WiringError(f"{where}: a second .subckt; the reader takes one flat cell")
            if len(words) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            cell, ports = words[1], words[2:]
            nets.update(ports)
            continue
        if cell is None or ended:
            if kind in (".ends", ".end") and ended:
                continue
            raise WiringError(f"{where}: {words[0]} outside the .subckt")
        if kind == ".ends":
            ended = True
        elif kind[0] == "c":
            if len(words) != 4:
                raise WiringError(f"{where}: capacitor needs two nets and a value: {line}")
            value = value_of(words[3])
            if value is None or value < 0:
                raise WiringError(f"{where}: capacitor value {words[3]!r} is not a capacitance")
            if words[1].lower() == words[2].lower():
                raise WiringError(f"{where}: capacitor {words[0]} has both ends on {words[1]}")
            nets.update(words[1:3])
            key = tuple(sorted(words[1:3], key=str.lower))
            couplings[key] = couplings.get(key, 0.0) + value
        elif kind[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise WiringError(f"{where}: instance without nodes and model: {line}")
            nets.update(nodes)
        elif kind[0] == "r":
            if len(words) < 4 or value_of(words[3]) is None:
                raise WiringError(f"{where}: resistor needs two nets and a value: {line}")
            nets.update(words[1:3])
        else:
            raise WiringError(f"{where}: unknown line kind {words[0]!r}")
    if cell is None:
        raise WiringError(f"{path}: no .subckt")
    if not ended:
        raise WiringError(f"{path}: .subckt {cell} has no .ends")

    # merge spellings that differ only in case, keeping a port's spelling
    spelling = {}
    for net in sorted(nets, key=lambda net: (net not in ports, net)):
        spelling.setdefault(net.lower(), net)
    merged = {}
    for (first, second), value in couplings.items():
        key = (spelling[first.lower()], spelling[second.lower()])
        merged[key] = merged.get(key, 0.0) + value
    return Wiring(cell, ports, set(spelling.values()), merged)


def femto(value):
    return f"{value / FEMTO:.2f}"


def table(wiring):
    rows = [("net", "partner", "total (fF)", "to ground (fF)", "P-to-N (fF)", "effective (fF)")]
    for net in wiring.signal_nets:
        figures = wiring.figures(net)
        rows.append((net, figures["partner"] or "-", femto(figures["total"]),
                     femto(figures["ground"]), femto(figures["p_to_n"]), femto(figures["effective"])))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.wiring",
                                     description="Wiring capacitance of an extracted slice.")
    parser.add_argument("netlist", help="flat netlist written by signoff extract (build/extracted/CELL.spice)")
    parser.add_argument("--net", action="append", default=[], help="also list every coupling of this net")
    args = parser.parse_args(argv)
    try:
        wiring = read(args.netlist)
        asked = [wiring.name(net) for net in args.net]
        print(f"{wiring.cell}: wiring capacitance of the signal nets")
        if wiring.signal_nets:
            print("\n".join(table(wiring)))
        else:
            print("no signal nets")

        # buffers: output plus the next input of the same cell
        if all(wiring.has(net) for net in ("Y", "Y_N", "A", "A_N")):
            load = output_load(wiring)
            other = next(pair for pair in load["polarities"] if pair["output"] != load["output"])
            print(f"output plus next input, larger polarity {load['output']} with {load['input']}: "
                  f"{femto(load['ground'])} fF to ground + 2 x {femto(load['p_to_n'])} fF P-to-N = "
                  f"{femto(load['effective'])} fF effective "
                  f"({other['output']} with {other['input']}: {femto(other['effective'])} fF)")

        # couplings of the nets asked for
        for net in asked:
            print(f"couplings of {net} (fF):")
            for other, value in sorted(wiring.couplings(net).items(), key=lambda item: -item[1]):
                print(f"  {other:24s} {femto(value)}")
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
