"""lutra_gap"""

from ..slice import Slice


def lutra_gap():
    """An empty slice: rails, ring and VB, no lanes."""
    return Slice("lutra_gap", parts=[], ports=("VB", "VCC", "VEE"), min_width=3.84)
