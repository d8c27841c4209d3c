"""lutra_bias"""

from ..slice import Part, Slice

# resistors: kind, w and total l in um, the strips of the serpentine drawn for it, and its current in mA
RESISTORS = {
    "RP": ("rsil", 0.8, 110.55, 5, 1.31),
    "RN": ("rsil", 0.6, 122.5, 5, 0.48),
    "RREF": ("rsil", 0.6, 140.85, 5, 0.48),
    "RPU": ("rppd", 1.0, 159.0, 7, 0.06),
    "RCH": ("rppd", 1.0, 8.0, 1, 0.34),
    "RVB": ("rppd", 1.0, 20.0, 1, 0.23),
    "RD": ("rppd", 1.0, 1.28, 1, 0.75),
}
RAIL_MA = 0.65


def _resistor(name, plus, minus, lying=True):
    kind, w, total, strips, current = RESISTORS[name]
    size = {"w": w, "l": round(round(total / strips / 0.005) * 0.005, 3), "segments": strips, "horizontal": lying}
    return Part(name, kind, size, {"PLUS": plus, "MINUS": minus}, current)


def lutra_bias():
    # the reference and the VB follower hang from VR, three diodes above VEE, so no node below VR
    # moves with VCC
    parts = [
        _resistor("RP", "VCC", "VR"),
        Part("QC3", "npn13G2", {"Nx": 1}, {"B": "VR", "C": "VR", "E": "VR2"}, RAIL_MA),
        Part("QC2", "npn13G2", {"Nx": 1}, {"B": "VR2", "C": "VR2", "E": "VR1"}, RAIL_MA),
        Part("QC1", "npn13G2", {"Nx": 1}, {"B": "VR1", "C": "VR1", "E": "VEE"}, RAIL_MA),
        _resistor("RN", "VR", "N1"),
        _resistor("RREF", "N1", "IREF"),
        _resistor("RPU", "VCC", "G"),
        _resistor("RCH", "VR", "HC", lying=False),
        _resistor("RVB", "VB", "VEE"),
        Part("QA", "npn13G2", {"Nx": 1}, {"B": "N1", "C": "G", "E": "IREF"}, 0.06),
        Part("QH", "npn13G2", {"Nx": 1}, {"B": "G", "C": "HC", "E": "VB"}, 0.34),
        Part("QD", "npn13G2", {"Nx": 1}, {"B": "VB", "C": "IREF", "E": "ED"}, 0.75),
        _resistor("RD", "ED", "VEE", lying=False),
    ]
    stacks = [
        [["QD", "RD"]],
        [["QA"], ["RREF"], ["RN"]],
        [["QC1"], ["QC2"], ["QC3"], ["RP"]],
        [["RVB"], ["QH"], ["RCH"], ["RPU"]],
    ]
    return Slice("lutra_bias", parts, stacks, inputs=["IREF"], ports=("IREF", "VB", "VCC", "VEE"),
                 port_currents={"IREF": 0.1})
