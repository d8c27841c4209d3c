"""lutra_bias"""

from ..slice import Part, Slice

# resistors: kind, w and total l in um, and the strips of the serpentine drawn for it
RESISTORS = {
    "RN": ("rsil", 0.6, 341.4, 13),
    "RREF": ("rsil", 0.6, 141.75, 5),
    "RPU": ("rppd", 1.0, 159.0, 7),
    "RCH": ("rppd", 1.0, 31.6, 3),
    "RVB": ("rppd", 1.0, 20.0, 1),
    "RD": ("rppd", 1.0, 1.28, 1),
}


def _resistor(name, region, plus, minus):
    kind, w, total, strips = RESISTORS[name]
    size = {"w": w, "l": round(round(total / strips / 0.005) * 0.005, 3), "segments": strips,
            "horizontal": region == "high"}
    return Part(name, kind, size, region, {"PLUS": plus, "MINUS": minus})


def lutra_bias():
    parts = [
        _resistor("RN", "high", "VCC", "N1"),
        _resistor("RREF", "high", "N1", "IREF"),
        _resistor("RPU", "high", "VCC", "G"),
        _resistor("RCH", "high", "VCC", "HC"),
        _resistor("RVB", "high", "VB", "VEE"),
        Part("QA", "npn13G2", {"Nx": 1}, "low", {"B": "N1", "C": "G", "E": "IREF"}),
        Part("QH", "npn13G2", {"Nx": 1}, "low", {"B": "G", "C": "HC", "E": "VB"}),
        Part("QD", "npn13G2", {"Nx": 1}, "low", {"B": "VB", "C": "IREF", "E": "ED"}),
        _resistor("RD", "low", "ED", "VEE"),
    ]
    currents = {"N1": 0.5, "IREF": 0.5, "G": 0.04, "HC": 0.2, "ED": 0.5}
    return Slice("lutra_bias", parts, currents, inputs=["IREF"], ports=("IREF", "VB", "VCC", "VEE"))
