"""Slice template"""

# grid and outline
GRID = 0.005
ORIGIN_GRID = 0.48
WIDTH_STEP = 0.96
HEIGHT = 50.40

# rails, stacked Metal1 to Metal3 along the top and bottom edges
RAIL_WIDTH = 3.84
RAIL_METALS = ("Metal1", "Metal2", "Metal3")
VEE_RAIL = (0.0, RAIL_WIDTH)
VCC_RAIL = (HEIGHT - RAIL_WIDTH, HEIGHT)

# tail-bias line
VB_METAL = "Metal3"
VB_WIDTH = 0.96
VB_CENTRE = 5.76
VB_TRACK = (VB_CENTRE - VB_WIDTH / 2, VB_CENTRE + VB_WIDTH / 2)

# substrate ring, tied to VEE
RING_WIDTH = 0.96
# The ring's Activ sits 0.12 um inside its pSD on every side, so that a lone slice
# meets pSD.c1 and the Activ of two abutted slices keeps Act.b apart.
RING_ACTIV_INSET = 0.12
# The top segment stops short of the VCC rail, because its Metal1 is on VEE and the
# rail's Metal1 is wide.
RING_RAIL_GAP = 0.48
RING_TOP = (VCC_RAIL[0] - RING_RAIL_GAP - RING_WIDTH, VCC_RAIL[0] - RING_RAIL_GAP)

# Maximum DC current densities from the SG13G2 Process Specification, section "Maximum
# Current Densities" (11 years at 105 C): mA per um of width on a metal, mA per cut on a via
# or contact. The kit's tech LEF gives the same DCCURRENTDENSITY figures, and the layout
# checker stops when it reads any other. Metal1 narrower than 0.36 um may carry 0.36 mA, but
# width times JMAX is used at every width.
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Via1": 0.4, "Via2": 0.4, "Cont": 0.3}

# signal wiring
PAIR_PITCH = 1.44
PAIR_TO_PAIR = 2.88
BIAS_WIRE = 0.80
BASE_WIRE = 0.40
BASE_CURRENT_MA = 0.05
# least npn13G2 current gain assumed when a base wire is sized
BETA_MIN = 50
# Wires above BIAS_WIRE grow with their current in these steps, up to the widest that keeps
# the wide-metal space on the pair pitch.
WIRE_STEP = 0.04
BIAS_WIRE_MAX = 1.20
WIDE_WIRE = 3.0
WIDE_PITCH = 4.32
WIDE_CURRENT_MA = round(BIAS_WIRE_MAX * min(JMAX["Metal2"], JMAX["Metal3"]), 3)
EDGE_BAND = 1.44

# device zone: every npn13G2 and resistor stands between the VB track and the ring's top segment
DEVICE_FLOOR = VB_TRACK[1]
DEVICE_CEILING = RING_TOP[0]

# routing grid: Metal3 track heights and jog positions are chosen on this step
TRACK_STEP = 0.24
# a net's track may run at most this far above or below its own terminals
ROUTE_WINDOW = 4.8
# jog positions tried for each port, one routing step apart from the edge band inwards
JOG_CHOICES = 6
# A net split over two tracks tries bridges this far apart, on as many of the cheapest heights of
# its own track and of its second track as given here.
BRIDGE_STEP = 0.48
BRIDGE_TRACKS = (6, 12)

# lanes: the input lane at the left edge and the output lane at the right edge share
# these heights, so that a slice's output meets the next slice's input by abutment.
# They sit just above the collectors of a pair in the fourth row of a stack, where a
# buffer's output tracks run, so that only the inputs jog.
LANE_P = 33.12
LANE_N = round(LANE_P + PAIR_PITCH, 3)
LANE_METAL = "Metal3"

# pins
PIN_METAL = "Metal3"
PIN_LENGTH = 0.96

# supply
VCC_NOMINAL = 3.6
VCC_RANGE = (3.42, 3.78)
TEMPERATURE_RANGE = (0, 85)

# headroom of each stack: tail node, feasible headroom drop and the chosen drop, in V.
# The CML and ECL stacks take diode-connected npn13G2 in place of an rsil resistor, because a
# resistor's drop follows the IREF trim and leaves the window at +/-20 %. The CML interval and
# drop are those of the sizing study (tt 27 C 3.6 V for the drop); the ECL diode's drop tracks
# Vbe, so it stands just above an interval that holds for a drop fixed over temperature.
HEADROOM = {
    "cml_buffer": {"tail_node": "VCC - Vbe", "feasible": (1.49, 1.73), "chosen": 1.64,
                   "element": "two diode-connected npn13G2"},
    "ecl_latch": {"tail_node": "VCC - 2 Vbe", "feasible": (0.61, 0.79), "chosen": 0.80,
                  "element": "one diode-connected npn13G2"},
    "e2cl_latch": {"tail_node": "VCC - 3 Vbe", "feasible": None, "chosen": None},
}
DEGENERATION_V = 0.20

# GDS layers of the kit
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TEXT": (63, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}


# Template numbers that stand above a kit rule, each with the rule it must keep clear of.
# The rule table checks them when it loads, so a kit whose rule outgrows one stops the build.
MARGINS = {
    "RING_RAIL_GAP": (RING_RAIL_GAP, "M1_e", "VEE ring Metal1 to the wide VCC rail Metal1"),
    "RING_ACTIV_INSET": (RING_ACTIV_INSET, "pSD_c1", "pSD enclosure of the ring's Activ"),
    "PAIR_GAP": (round(PAIR_PITCH - BIAS_WIRE_MAX, 3), "Mn_e", "space between the two widest bias wires of a pair"),
    "EDGE_GAP": (round(EDGE_BAND - RING_WIDTH, 3), "pSD_b", "the ring's pSD to a device at the edge band"),
}


def snap(value, step=GRID):
    """Round a length in um to the drawing grid."""
    return round(round(value / step) * step, 3)


def slice_width(width):
    """Round a width up to the slice width step."""
    steps = -(-round(width / GRID) // round(WIDTH_STEP / GRID))
    return round(steps * WIDTH_STEP, 3)


def up(value, step=GRID):
    """Round a length up to a step."""
    return round(-(-round(value * 1e6) // round(step * 1e6)) * step, 3)


def cuts(current, layer):
    """Least number of cuts of a via layer that carries a DC current in mA."""
    return max(1, -(-round(current * 1e6) // round(JMAX[layer] * 1e6)))


def metal_width(current, layer):
    """Least width of a metal that carries a DC current in mA, on the drawing grid."""
    return up(current / JMAX[layer])
