"""Mirror symmetry of matched devices"""

import klayout.db as db

from .findings import Finding

# Axes and heights must agree to one database unit (0.001 um). Placement sets both devices of a
# pair about their slot's centre line in whole grid steps, so a symmetric pair agrees exactly,
# and one grid step (0.005 um) of one device moves its pair's axis by 0.0025 um.
TOLERANCE = 0.001


def check(drawn, description, trace):
    """Each mirrored pair: mirror images at one height, and one axis for all the pairs of a stack."""
    findings, axes = [], {}
    worst = 0.0 if description["mirrored"] else None
    stack_of = {part: index for index, stack in enumerate(description["stacks"]) for row in stack for part in row}
    limit = round(TOLERANCE / drawn.dbu)
    for first, second in description["mirrored"]:
        if first not in trace.devices or second not in trace.devices:
            continue
        one, other = trace.devices[first][0], trace.devices[second][0]
        label = f"{first}/{second}"

        # axis and height from the outlines: span is the sum of the four side edges, four times the axis
        span = one.box.left + one.box.right + other.box.left + other.box.right
        rise = (other.box.bottom + other.box.top) - (one.box.bottom + one.box.top)
        place = (round(span / 4 * drawn.dbu, 3), round((one.box.center().y) * drawn.dbu, 3))
        worst = max(worst, abs(rise) / 2 * drawn.dbu)
        if abs(rise) > 2 * limit:
            findings.append(Finding("symmetry", label, *place,
                                    f"{second} stands {rise / 2 * drawn.dbu:+.4f} um above {first}, "
                                    f"tolerance {TOLERANCE:.3f} um"))
            continue

        # mirror image: the first device reflected about the axis covers the second exactly
        if span % 2 or rise % 2:
            difference = -1.0
        else:
            mirror = db.ICplxTrans(1, 180, True, span // 2, rise // 2)
            difference = _difference(drawn, one, other, mirror)
        if difference:
            findings.append(Finding("symmetry", label, *place,
                                    f"{first} and {second} are not mirror images about x = {place[0]:.4f} um"
                                    + (f" ({difference:.4f} um2 differ)" if difference > 0 else "")))
            continue
        axes.setdefault(stack_of.get(first), []).append((span, label, place))

    # one axis per stack
    for stack, found in axes.items():
        if stack is None:
            continue
        low, high = min(found), max(found)
        spread = (high[0] - low[0]) / 4 * drawn.dbu
        worst = max(worst, spread)
        if high[0] - low[0] > 4 * limit:
            findings.append(Finding("symmetry", f"{low[1]} {high[1]}", *high[2],
                                    f"axis of {high[1]} is {spread:.4f} um right of that of {low[1]} "
                                    f"in stack {stack}, tolerance {TOLERANCE:.3f} um"))
    return findings, worst


def _difference(drawn, one, other, mirror):
    """Area in um2 by which the reflected first device and the second one differ, over every layer."""
    area = 0
    for index in drawn.layout.layer_indexes():
        mine = _shapes(drawn, one, index).transformed(mirror)
        theirs = _shapes(drawn, other, index)
        area += (mine ^ theirs).area()
    return area * drawn.dbu ** 2


def _shapes(drawn, device, index):
    cell = drawn.layout.cell(device.instance.cell_index)
    return db.Region(cell.begin_shapes_rec(index)).transformed(device.instance.cplx_trans)
