"""lutra_buf_x1 and lutra_buf_x2"""

from ..slice import Part, Slice

# device sizes of each drive: pair Nx, load and headroom rsil, tail Nx and rppd degeneration
DRIVES = {
    1: {"pair_nx": 1, "load": (0.6, 12.0), "headroom": (0.6, 12.0), "headroom_parts": 1, "tail_nx": 1,
        "degeneration": (1.0, 1.5), "tail_ma": 1.0},
    2: {"pair_nx": 2, "load": (1.2, 12.0), "headroom": (1.2, 12.0), "headroom_parts": 1, "tail_nx": 2,
        "degeneration": (2.0, 1.5), "tail_ma": 2.0},
}


def _buffer(name, drive):
    size = DRIVES[drive]
    current = size["tail_ma"]
    load_w, load_l = size["load"]
    head_w, head_l = size["headroom"]
    parts = [
        Part("Q1", "npn13G2", {"Nx": size["pair_nx"]}, "low", {"B": "A", "C": "Y_N", "E": "S"}, mirror=True),
        Part("Q2", "npn13G2", {"Nx": size["pair_nx"]}, "low", {"B": "A_N", "C": "Y", "E": "S"}),
        Part("RL1", "rsil", {"w": load_w, "l": load_l}, "high", {"PLUS": "VCC", "MINUS": "Y_N"}),
        Part("RL2", "rsil", {"w": load_w, "l": load_l}, "high", {"PLUS": "VCC", "MINUS": "Y"}, mirror=True),
        Part("QT", "npn13G2", {"Nx": size["tail_nx"]}, "low", {"B": "VB", "C": "TC", "E": "TE"}),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]}, "low",
             {"PLUS": "TE", "MINUS": "VEE"}),
    ]
    chain = ["S"] + [f"H{index}" for index in range(1, size["headroom_parts"])] + ["TC"]
    for index in range(size["headroom_parts"]):
        parts.append(Part(f"RH{index + 1}", "rsil", {"w": head_w, "l": head_l}, "high",
                          {"PLUS": chain[index], "MINUS": chain[index + 1]}))
    currents = {"A": 0.01, "A_N": 0.01, "Y": current, "Y_N": current, "S": current, "TC": current,
                "TE": current, "VB": 0.01}
    currents.update({net: current for net in chain})
    return Slice(name, parts, currents,
                 pairs=[("A", "A_N"), ("Y", "Y_N")],
                 mirrored=[("Q1", "Q2"), ("RL1", "RL2")],
                 inputs=["A", "A_N"], outputs=["Y", "Y_N"],
                 ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"))


def lutra_buf_x1():
    return _buffer("lutra_buf_x1", 1)


def lutra_buf_x2():
    return _buffer("lutra_buf_x2", 2)
