"""lutra_div2_ecl and lutra_div2_e2cl"""

from .. import template
from ..slice import Slice
from . import latch

PORTS = ("CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE")
OUTER = ("CLK", "CLK_N", "Q", "Q_N", "MQ", "MQ_N")

# The master takes the slave's outputs crossed and is transparent while CLK is high. The slave
# takes the master's outputs MQ and MQ_N, and CLK and CLK_N swapped.
MASTER = {"D": "Q_N", "D_N": "Q", "Q": "MQ", "Q_N": "MQ_N"}
SLAVE = {"D": "MQ", "D_N": "MQ_N", "CLK": "CLK_N", "CLK_N": "CLK"}

# CLK enters on the template's lanes, where the followers that drive it leave, and jogs down to
# the clock pairs just inside the edge band. The room keeps its two jog columns clear of devices.
JOG_ROOM = 2 * template.PAIR_PITCH

# Room between the two ECL cores for the four bridge columns of Q, Q_N, MQ and MQ_N, one
# half pair pitch apart, and their space to the devices on either side.
BRIDGE_ROOM = 3.36


def _divider(name, style, lone, bridged):
    master = latch.core(style, "M", MASTER)
    slave = latch.core(style, "S", SLAVE)

    # name each pair once, since a core's data pair is the other core's output pair
    pairs = [("CLK", "CLK_N"), ("Q", "Q_N"), ("MQ", "MQ_N")]
    pairs += [pair for pair in master.pairs + slave.pairs if not set(pair) & set(OUTER)]
    signal = list(OUTER) + [net for net in master.signal_nets + slave.signal_nets if net not in OUTER]

    # In the ECL divider each output pair runs over its own core's collectors, where only one
    # pair fits, and also reaches the other core's data bases in the middle of that core. So it
    # takes those bases on a second track, bridged to its own between the cores.
    split = {}
    if bridged:
        for net, far in (("Q", master), ("Q_N", master), ("MQ", slave), ("MQ_N", slave)):
            split[net] = tuple(part.name for part in far.parts if net in part.pins.values())

    return Slice(name, master.parts + slave.parts, master.stacks + slave.stacks,
                 pairs=pairs, mirrored=master.mirrored + slave.mirrored,
                 inputs=["CLK", "CLK_N"], outputs=["Q", "Q_N"], ports=PORTS,
                 emitter_nets=master.emitter_nets + slave.emitter_nets, signal_nets=signal,
                 solved=[("M", lone), ("S", lone)], jog_room=JOG_ROOM, split=split,
                 slot_room=BRIDGE_ROOM if bridged else 0.0)


def lutra_div2_ecl():
    return _divider("lutra_div2_ecl", "ecl", latch.lutra_latch_ecl, bridged=True)


# The E2CL cores take their data through followers, which stand in stacks of their own, so the
# placement sets the master's data followers beside the slave core and the slave's beside the
# master core, and no output pair needs a second track.
def lutra_div2_e2cl():
    return _divider("lutra_div2_e2cl", "e2cl", latch.lutra_latch_e2cl, bridged=False)
