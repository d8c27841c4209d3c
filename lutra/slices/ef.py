"""lutra_ef1 and lutra_ef2"""

from ..slice import Part, Slice

# followers at 0.5 mA per Nx; rppd pull-downs (w, l) for 1.0 mA at the middle of L1 and L2 (tt, 27 C)
FOLLOWER = {"Nx": 2}
CURRENT = 1.0
PULL_L1 = {"w": 1.0, "l": 9.845}
PULL_L2 = {"w": 1.0, "l": 6.565}
PORTS = ("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")


def lutra_ef1():
    parts = [
        Part("QA", "npn13G2", FOLLOWER, {"B": "A", "C": "VCC", "E": "Y"}, CURRENT),
        Part("QB", "npn13G2", FOLLOWER, {"B": "A_N", "C": "VCC", "E": "Y_N"}, CURRENT, mirror=True),
        Part("RA", "rppd", PULL_L1, {"PLUS": "Y", "MINUS": "VEE"}, CURRENT),
        Part("RB", "rppd", PULL_L1, {"PLUS": "Y_N", "MINUS": "VEE"}, CURRENT, mirror=True),
    ]
    stacks = [[["RA", "RB"], ["QA", "QB"]]]
    return Slice("lutra_ef1", parts, stacks,
                 pairs=[("A", "A_N"), ("Y", "Y_N")],
                 mirrored=[("QA", "QB"), ("RA", "RB")],
                 inputs=["A", "A_N"], outputs=["Y", "Y_N"], ports=PORTS)


def lutra_ef2():
    # the second follower's collector returns to VCC through a diode, which keeps its Vce near one Vbe
    parts = [
        Part("Q1A", "npn13G2", FOLLOWER, {"B": "A", "C": "VCC", "E": "MA"}, CURRENT),
        Part("Q1B", "npn13G2", FOLLOWER, {"B": "A_N", "C": "VCC", "E": "MB"}, CURRENT, mirror=True),
        Part("R1A", "rppd", PULL_L1, {"PLUS": "MA", "MINUS": "VEE"}, CURRENT),
        Part("R1B", "rppd", PULL_L1, {"PLUS": "MB", "MINUS": "VEE"}, CURRENT, mirror=True),
        Part("QDA", "npn13G2", FOLLOWER, {"B": "VCC", "C": "VCC", "E": "DA"}, CURRENT),
        Part("QDB", "npn13G2", FOLLOWER, {"B": "VCC", "C": "VCC", "E": "DB"}, CURRENT, mirror=True),
        Part("Q2A", "npn13G2", FOLLOWER, {"B": "MA", "C": "DA", "E": "Y"}, CURRENT),
        Part("Q2B", "npn13G2", FOLLOWER, {"B": "MB", "C": "DB", "E": "Y_N"}, CURRENT, mirror=True),
        Part("R2A", "rppd", PULL_L2, {"PLUS": "Y", "MINUS": "VEE"}, CURRENT),
        Part("R2B", "rppd", PULL_L2, {"PLUS": "Y_N", "MINUS": "VEE"}, CURRENT, mirror=True),
    ]
    stacks = [[["R1A", "R1B"], ["Q1A", "Q1B"]],
              [["R2A", "R2B"], ["Q2A", "Q2B"], ["QDA", "QDB"]]]
    return Slice("lutra_ef2", parts, stacks,
                 pairs=[("A", "A_N"), ("MA", "MB"), ("Y", "Y_N")],
                 mirrored=[("Q1A", "Q1B"), ("R1A", "R1B"), ("Q2A", "Q2B"), ("QDA", "QDB"), ("R2A", "R2B")],
                 inputs=["A", "A_N"], outputs=["Y", "Y_N"], ports=PORTS, signal_nets=["MA", "MB"])
