"""lutra_buf_x1 and lutra_buf_x2"""

from ..slice import Part, Slice

# pair Nx, folded rsil loads (w, strip l, strips), headroom diodes Nx, tail Nx and its rppd degeneration (w, l)
DRIVES = {
    1: {"pair_nx": 1, "load": (0.7, 6.41, 4), "diode_nx": 4, "tail_nx": 2, "degeneration": (2.0, 1.28),
        "tail_ma": 1.0},
    2: {"pair_nx": 2, "load": (1.4, 6.335, 4), "diode_nx": 8, "tail_nx": 4, "degeneration": (4.0, 1.28),
        "tail_ma": 2.0},
}


def _buffer(name, drive):
    size = DRIVES[drive]
    current = size["tail_ma"]
    load_w, load_l, strips = size["load"]
    load = {"w": load_w, "l": load_l, "strips": strips}
    diode = {"Nx": size["diode_nx"]}
    parts = [
        Part("QT", "npn13G2", {"Nx": size["tail_nx"]}, {"B": "VB", "C": "TC", "E": "TE"}, current),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]},
             {"PLUS": "TE", "MINUS": "VEE"}, current),
        Part("QDB", "npn13G2", diode, {"B": "DH", "C": "DH", "E": "TC"}, current),
        Part("QDA", "npn13G2", diode, {"B": "S", "C": "S", "E": "DH"}, current),
        Part("Q1", "npn13G2", {"Nx": size["pair_nx"]}, {"B": "A", "C": "Y_N", "E": "S"}, current),
        Part("Q2", "npn13G2", {"Nx": size["pair_nx"]}, {"B": "A_N", "C": "Y", "E": "S"}, current, mirror=True),
        Part("RL1", "rsil", load, {"PLUS": "VCC", "MINUS": "Y_N"}, current, mirror=True, above="Q1"),
        Part("RL2", "rsil", load, {"PLUS": "VCC", "MINUS": "Y"}, current, above="Q2"),
    ]
    stacks = [[["QT", "RE"], ["QDB"], ["QDA"], ["Q1", "Q2"], ["RL1", "RL2"]]]
    return Slice(name, parts, stacks,
                 pairs=[("A", "A_N"), ("Y", "Y_N")],
                 mirrored=[("Q1", "Q2"), ("RL1", "RL2")],
                 inputs=["A", "A_N"], outputs=["Y", "Y_N"],
                 ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"),
                 emitter_nets=["S"])


def lutra_buf_x1():
    return _buffer("lutra_buf_x1", 1)


def lutra_buf_x2():
    return _buffer("lutra_buf_x2", 2)
