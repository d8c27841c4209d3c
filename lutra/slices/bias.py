"""lutra_bias"""

from ..slice import Part, Slice

SIZE = {
    "Rn": ("rsil", 0.6, 12.0), "Rref": ("rsil", 0.5, 12.0), "Rpu": ("rppd", 0.5, 12.0),
    "Rch": ("rppd", 0.5, 6.0), "Rvb": ("rppd", 0.5, 6.0), "Rd": ("rppd", 1.0, 1.5),
}


def lutra_bias():
    def resistor(name, region, plus, minus):
        kind, w, l = SIZE[name]
        return Part(name.upper(), kind, {"w": w, "l": l}, region, {"PLUS": plus, "MINUS": minus})

    parts = [
        resistor("Rn", "high", "VCC", "N1"),
        resistor("Rref", "high", "N1", "IREF"),
        resistor("Rpu", "high", "VCC", "G"),
        resistor("Rch", "high", "VCC", "HC"),
        Part("QA", "npn13G2", {"Nx": 1}, "low", {"B": "N1", "C": "G", "E": "IREF"}),
        Part("QH", "npn13G2", {"Nx": 1}, "low", {"B": "G", "C": "HC", "E": "VB"}),
        Part("QD", "npn13G2", {"Nx": 1}, "low", {"B": "VB", "C": "IREF", "E": "ED"}),
        resistor("Rvb", "low", "VB", "VEE"),
        resistor("Rd", "low", "ED", "VEE"),
    ]
    currents = {"N1": 0.5, "G": 0.04, "HC": 0.2, "ED": 0.5, "IREF": 0.5}
    spec = Slice("lutra_bias", parts, currents, inputs=["IREF"], ports=("IREF", "VB", "VCC", "VEE"))
    return spec
