"""lutra_tail"""

from ..slice import Part, Slice

SIZE = {"diode_nx": 4, "tail_nx": 2, "degeneration": (2.0, 1.28), "tail_ma": 1.0}


def lutra_tail():
    size = SIZE
    current = size["tail_ma"]
    diode = {"Nx": size["diode_nx"]}
    parts = [
        Part("QT", "npn13G2", {"Nx": size["tail_nx"]}, {"B": "VB", "C": "TC", "E": "TE"}, current),
        Part("RE", "rppd", {"w": size["degeneration"][0], "l": size["degeneration"][1]},
             {"PLUS": "TE", "MINUS": "VEE"}, current),
        Part("QDB", "npn13G2", diode, {"B": "DH", "C": "DH", "E": "TC"}, current),
        Part("QDA", "npn13G2", diode, {"B": "T", "C": "T", "E": "DH"}, current),
    ]
    stacks = [[["QT", "RE"], ["QDB"], ["QDA"]]]
    return Slice("lutra_tail", parts, stacks, outputs=["T"], ports=("T", "VB", "VCC", "VEE"),
                 port_currents={"T": current})
