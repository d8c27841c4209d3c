"""lutra_tail"""

from ..slice import Part, Slice

SIZE = {"diode_nx": 4, "tail_nx": 2, "degeneration": (2.0, 1.28), "tail_ma": 1.0}


def lutra_tail():
    size = SIZE
    current = size["tail_ma"]
    diode = {"Nx": size["diode_nx"]}
    parts = [
        Part("QDA", "npn13G2", diode, "low", {"B": "T", "C": "T", "E": "DH"}),
        Part("QDB", "npn13G2", diode, "low", {"B": "DH", "C": "DH", "E": "TC"}),
        Part("QT", "npn13G2", {"Nx": size["tail_nx"]}, "low", {"B": "VB", "C": "TC", "E": "TE"}),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]}, "low",
             {"PLUS": "TE", "MINUS": "VEE"}),
    ]
    currents = {"T": current, "DH": current, "TC": current, "TE": current}
    return Slice("lutra_tail", parts, currents, outputs=["T"], ports=("T", "VB", "VCC", "VEE"))
