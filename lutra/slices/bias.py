"""lutra_bias"""

from ..slice import Part, Slice

# resistors: kind, w and total l in um, the strips of the serpentine drawn for it, and its current in mA
RESISTORS = {
    "RN": ("rsil", 0.6, 341.4, 13, 0.5),
    "RREF": ("rsil", 0.6, 141.75, 5, 0.5),
    "RPU": ("rppd", 1.0, 159.0, 7, 0.04),
    "RCH": ("rppd", 1.0, 31.6, 3, 0.2),
    "RVB": ("rppd", 1.0, 20.0, 1, 0.2),
    "RD": ("rppd", 1.0, 1.28, 1, 0.5),
}


def _resistor(name, plus, minus, lying=True):
    kind, w, total, strips, current = RESISTORS[name]
    size = {"w": w, "l": round(round(total / strips / 0.005) * 0.005, 3), "segments": strips, "horizontal": lying}
    return Part(name, kind, size, {"PLUS": plus, "MINUS": minus}, current)


def lutra_bias():
    parts = [
        _resistor("RN", "VCC", "N1"),
        _resistor("RREF", "N1", "IREF"),
        _resistor("RPU", "VCC", "G"),
        _resistor("RCH", "VCC", "HC"),
        _resistor("RVB", "VB", "VEE"),
        Part("QA", "npn13G2", {"Nx": 1}, {"B": "N1", "C": "G", "E": "IREF"}, 0.5),
        Part("QH", "npn13G2", {"Nx": 1}, {"B": "G", "C": "HC", "E": "VB"}, 0.2),
        Part("QD", "npn13G2", {"Nx": 1}, {"B": "VB", "C": "IREF", "E": "ED"}, 0.5),
        _resistor("RD", "ED", "VEE", lying=False),
    ]
    stacks = [
        [["QD", "RD"]],
        [["QA"], ["RREF"], ["RN"]],
        [["RVB"], ["QH"], ["RCH"], ["RPU"]],
    ]
    return Slice("lutra_bias", parts, stacks, inputs=["IREF"], ports=("IREF", "VB", "VCC", "VEE"),
                 port_currents={"IREF": 0.1})
