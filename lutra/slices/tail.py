"""lutra_tail"""

from ..slice import Part, Slice

SIZE = {"nx": 1, "degeneration": (1.0, 1.5), "headroom": (0.6, 12.0), "headroom_parts": 1, "tail_ma": 1.0}


def lutra_tail():
    size = SIZE
    current = size["tail_ma"]
    head_w, head_l = size["headroom"]
    parts = [
        Part("QT", "npn13G2", {"Nx": size["nx"]}, "low", {"B": "VB", "C": "TC", "E": "TE"}),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]}, "low",
             {"PLUS": "TE", "MINUS": "VEE"}),
    ]
    chain = ["T"] + [f"H{index}" for index in range(1, size["headroom_parts"])] + ["TC"]
    for index in range(size["headroom_parts"]):
        parts.append(Part(f"RH{index + 1}", "rsil", {"w": head_w, "l": head_l}, "high",
                          {"PLUS": chain[index], "MINUS": chain[index + 1]}))
    currents = {net: current for net in chain + ["TE"]}
    return Slice("lutra_tail", parts, currents, outputs=["T"], ports=("T", "VB", "VCC", "VEE"))
