"""lutra_latch_ecl and lutra_latch_e2cl"""

from dataclasses import dataclass, field

from .. import template
from ..slice import Part, Slice

PORTS = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")

# Largest DC current of a part at zero trim over the tt and slow range points, rounded up (mA).
CORE_MA = 1.7
FOLLOWER_MA = 1.2

# rsil loads: four series strips folded over their own column
LOAD = {"w": 1.05, "l": 6.37, "strips": 4}

STYLES = {
    "ecl": {"clock_nx": 2, "diode_nx": 8, "tail_nx": 3, "degeneration": {"w": 3.0, "l": 1.28}},
    "e2cl": {"clock_nx": 2, "diode_nx": None, "tail_nx": 2, "degeneration": {"w": 3.3, "l": 1.28}},
}
# A resistor between the emitters of the E2CL data and storage pairs keeps about 40 uA in
# the pair that the clock has switched off, so that its emitters stay near the on level. Without
# it the falling clock first discharges the storage pair's emitters through the clock pair, and
# the low output rises by nearly half its swing (latch sizing study, section "Clock kick").
BRIDGE = {"w": 0.5, "l": 3.0, "segments": 3, "horizontal": True}
BRIDGE_MA = 0.1

FOLLOWER = {"Nx": 2}
PULL_L1 = {"w": 1.0, "l": 9.845}

# Lanes of the inputs (P and N heights). The outputs leave on the template's lanes, but the
# inputs enter lower, where their tracks run, because the cross-coupled outputs need the heights
# of the template's lanes across the whole slice.
LANES = {
    "ecl": {"D": 28.56, "CLK": 21.60},
    "e2cl": {"D": 21.60, "CLK": 14.40},
}


@dataclass
class Core:
    """One latch's parts, stacks, mirrored pairs and nets, ready to go into a slice."""
    parts: list
    stacks: list
    mirrored: list
    pairs: list
    emitter_nets: list
    signal_nets: list = field(default_factory=list)


def core(style, prefix="", nets=None):
    """The latch of a style ("ecl" or "e2cl") with its part names and inner nets prefixed.

    nets maps the port names (D, D_N, CLK, CLK_N, Q, Q_N) to the nets that they join, so that a
    divider can place a master and a slave; VB, VCC and VEE keep their names.
    """
    if style not in STYLES:
        raise ValueError(f"latch style {style!r}: the styles are {', '.join(STYLES)}")
    nets = dict(nets or {})
    unknown = sorted(set(nets) - set(PORTS))
    if unknown:
        raise ValueError(f"latch nets {', '.join(unknown)}: the ports are {', '.join(PORTS)}")
    size = STYLES[style]

    def net(name):
        if name in PORTS:
            return nets.get(name, name)
        if name in ("VB", "VCC", "VEE"):
            return name
        return prefix + name

    def part(name, kind, part_size, pins, current, mirror=False, above=""):
        pins = {terminal: net(value) for terminal, value in pins.items()}
        return Part(prefix + name, kind, part_size, pins, current, mirror, prefix + above if above else "")

    def npn(name, nx, collector, base, emitter, current=CORE_MA, mirror=False, apart=False):
        made = part(name, "npn13G2", {"Nx": nx}, {"B": base, "C": collector, "E": emitter}, current, mirror)
        made.apart = apart
        return made

    # Top pairs of the E2CL latch hang from cascodes, whose emitters are X and X_N, and take
    # their bases from the four followers.
    e2cl = style == "e2cl"
    top_n, top_p = ("X_N", "X") if e2cl else ("Q_N", "Q")
    data_p, data_n = ("DF", "DF_N") if e2cl else ("D", "D_N")
    store_p, store_n = ("QF", "QF_N") if e2cl else ("Q", "Q_N")
    clock = size["clock_nx"]

    # tail, headroom and clock pair
    parts = [npn("QT", size["tail_nx"], "SC" if e2cl else "TC", "VB", "TE"),
             part("RE", "rppd", dict(size["degeneration"]), {"PLUS": "TE", "MINUS": "VEE"}, CORE_MA)]
    rows = [["QT", "RE"]]
    if not e2cl:
        parts.append(npn("QH", size["diode_nx"], "SC", "SC", "TC"))
        rows.append(["QH"])
    parts += [npn("QC1", clock, "SD", "CLK", "SC"), npn("QC2", clock, "SS", "CLK_N", "SC", mirror=True)]
    rows.append(["QC1", "QC2"])

    # bridge of the E2CL data and storage pairs' emitters, beside the clock pair
    if e2cl:
        parts.append(part("RK", "rppd", dict(BRIDGE), {"PLUS": "SD", "MINUS": "SS"}, BRIDGE_MA, mirror=True))
        rows[-1].insert(0, "RK")

    # Data pair inside, storage pair outside, and the Q half on the left: Q, on the lower output
    # lane, then reaches further left than Q_N, which makes up for Q_N's longer columns up to the
    # upper track, so the two need no long stub to match.
    parts += [npn("QS2", 1, top_p, store_n, "SS", mirror=True), npn("QD2", 1, top_p, data_n, "SD"),
              npn("QD1", 1, top_n, data_p, "SD", mirror=True, apart=not e2cl),
              npn("QS1", 1, top_n, store_p, "SS")]
    rows.append(["QS2", "QD2", "QD1", "QS1"])

    # Two loads side by side are 6.88 um wide each with the gap that rsil needs, more than an
    # Nx = 1 column, so the transistors under them stand apart by what the loads need.
    under = ("QD1", "QD2")
    if e2cl:
        parts += [npn("QK2", 1, "Q", "VCC", "X"), npn("QK1", 1, "Q_N", "VCC", "X_N", mirror=True, apart=True)]
        rows.append(["QK2", "QK1"])
        under = ("QK1", "QK2")

    # loads
    parts += [part("RL2", "rsil", dict(LOAD), {"PLUS": "VCC", "MINUS": "Q"}, CORE_MA, mirror=True, above=under[1]),
              part("RL1", "rsil", dict(LOAD), {"PLUS": "VCC", "MINUS": "Q_N"}, CORE_MA, above=under[0])]
    rows.append(["RL2", "RL1"])
    stacks = [[[prefix + name for name in row] for row in rows]]
    mirrored = [("QC1", "QC2"), ("QD1", "QD2"), ("QS1", "QS2"), ("RL1", "RL2")]
    pairs = [("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N")]
    signal = list(PORTS)

    # Followers shift data and feedback to L1, each pulled down by rppd. The N follower comes
    # first in its row: with the data followers left of the core and the feedback followers right
    # of it, as placement sets them, the follower whose base net crosses the core's centre line
    # (DF to QD1, QF_N to QS2) then stands next to the core, which takes about 2 fF off DF and QF.
    if e2cl:
        mirrored.append(("QK1", "QK2"))
        for group, base_p, base_n, out_p, out_n in (("D", "D", "D_N", "DF", "DF_N"), ("Q", "Q", "Q_N", "QF", "QF_N")):
            follower, pull = f"QF{group}", f"RF{group}"
            parts += [npn(f"{follower}1", FOLLOWER["Nx"], "VCC", base_p, out_p, FOLLOWER_MA, mirror=True),
                      npn(f"{follower}2", FOLLOWER["Nx"], "VCC", base_n, out_n, FOLLOWER_MA),
                      part(f"{pull}1", "rppd", dict(PULL_L1), {"PLUS": out_p, "MINUS": "VEE"}, FOLLOWER_MA,
                           mirror=True),
                      part(f"{pull}2", "rppd", dict(PULL_L1), {"PLUS": out_n, "MINUS": "VEE"}, FOLLOWER_MA)]
            stacks.append([[prefix + f"{pull}2", prefix + f"{pull}1"],
                           [prefix + f"{follower}2", prefix + f"{follower}1"]])
            mirrored += [(f"{follower}1", f"{follower}2"), (f"{pull}1", f"{pull}2")]
        pairs += [("DF", "DF_N"), ("QF", "QF_N"), ("X", "X_N")]
        signal += ["X", "X_N", "DF", "DF_N", "QF", "QF_N"]

    return Core(parts, stacks,
                mirrored=[(prefix + first, prefix + second) for first, second in mirrored],
                pairs=[(net(first), net(second)) for first, second in pairs],
                emitter_nets=[net(name) for name in ("SD", "SS", "SC")],
                signal_nets=[net(name) for name in signal])


def _latch(name, style):
    latch = core(style)
    return Slice(name, latch.parts, latch.stacks,
                 pairs=latch.pairs, mirrored=latch.mirrored,
                 inputs=["D", "D_N", "CLK", "CLK_N"], outputs=["Q", "Q_N"],
                 ports=PORTS + ("VB", "VCC", "VEE"),
                 emitter_nets=latch.emitter_nets, signal_nets=latch.signal_nets,
                 lanes=lanes(style))


def lanes(style):
    found = {}
    for port, height in LANES[style].items():
        found[port] = height
        found[f"{port}_N"] = round(height + template.PAIR_PITCH, 3)
    return found


def lutra_latch_ecl():
    return _latch("lutra_latch_ecl", "ecl")


def lutra_latch_e2cl():
    return _latch("lutra_latch_e2cl", "e2cl")
