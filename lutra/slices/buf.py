"""lutra_buf_x1 and lutra_buf_x2"""

from ..slice import Part, Slice

# pair Nx, rsil loads, headroom diodes Nx, tail Nx and its rppd degeneration (w, l in um)
DRIVES = {
    1: {"pair_nx": 1, "load": (0.7, 29.6), "diode_nx": 4, "tail_nx": 2, "degeneration": (2.0, 1.28),
        "tail_ma": 1.0},
    2: {"pair_nx": 2, "load": (1.4, 29.25), "diode_nx": 8, "tail_nx": 4, "degeneration": (4.0, 1.28),
        "tail_ma": 2.0},
}


def _buffer(name, drive):
    size = DRIVES[drive]
    current = size["tail_ma"]
    load_w, load_l = size["load"]
    diode = {"Nx": size["diode_nx"]}
    parts = [
        Part("Q1", "npn13G2", {"Nx": size["pair_nx"]}, "low", {"B": "A", "C": "Y_N", "E": "S"}, mirror=True),
        Part("Q2", "npn13G2", {"Nx": size["pair_nx"]}, "low", {"B": "A_N", "C": "Y", "E": "S"}),
        Part("RL1", "rsil", {"w": load_w, "l": load_l, "horizontal": True}, "high",
             {"PLUS": "VCC", "MINUS": "Y_N"}, mirror=True),
        Part("RL2", "rsil", {"w": load_w, "l": load_l, "horizontal": True}, "high", {"PLUS": "VCC", "MINUS": "Y"}),
        Part("QDA", "npn13G2", diode, "low", {"B": "S", "C": "S", "E": "DH"}),
        Part("QDB", "npn13G2", diode, "low", {"B": "DH", "C": "DH", "E": "TC"}),
        Part("QT", "npn13G2", {"Nx": size["tail_nx"]}, "low", {"B": "VB", "C": "TC", "E": "TE"}),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]}, "low",
             {"PLUS": "TE", "MINUS": "VEE"}),
    ]
    currents = {"A": 0.01, "A_N": 0.01, "Y": current, "Y_N": current, "S": current, "DH": current,
                "TC": current, "TE": current}
    return Slice(name, parts, currents,
                 pairs=[("A", "A_N"), ("Y", "Y_N")],
                 mirrored=[("Q1", "Q2"), ("RL1", "RL2")],
                 inputs=["A", "A_N"], outputs=["Y", "Y_N"],
                 ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"))


def lutra_buf_x1():
    return _buffer("lutra_buf_x1", 1)


def lutra_buf_x2():
    return _buffer("lutra_buf_x2", 2)
