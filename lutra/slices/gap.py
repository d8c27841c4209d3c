"""lutra_gap"""

from ..slice import Slice


def lutra_gap():
    """An empty slice: rails, ring and VB, no lanes."""
    spec = Slice("lutra_gap", parts=[], currents={}, ports=("VB", "VCC", "VEE"))
    spec.min_width = 3.84
    return spec
