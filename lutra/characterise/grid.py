"""Table grids and run conditions shared by every cell"""

from .run import FEMTO, PICO

SLEWS = tuple(value * PICO for value in (2, 5, 10, 20, 40))
LOADS = tuple(value * FEMTO for value in (2, 5, 10, 20, 40))
CAP_SLEW, CAP_LOAD = 50 * PICO, 5 * FEMTO
NOMINAL_SLEW, NOMINAL_LOAD = 10 * PICO, 10 * FEMTO

