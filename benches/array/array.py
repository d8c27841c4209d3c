#!/usr/bin/env python3
# Abutment array against a lone slice

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import printed  # noqa: E402

# The first letter of a signal state is the input of the left and middle slices, the second that
# of the right slice, so the joined outputs of the middle and right slices are driven in phase in
# hh and ll and against each other in hl and lh.
IN_PHASE = ("hh", "ll")
OPPOSED = ("hl", "lh")
SIGNAL_STATES = IN_PHASE + OPPOSED
KINDS = ("cml", "follower", "tail", "bias", "chain")

# A chain's states are named by the clock level and the value of Q that was set, h for high and
# l for low; its deck prints each figure at the last point of a DC sweep.
CHAIN_STATES = ("h0", "h1", "l0", "l1")
CHAIN_NAMES = tuple(f"{name}[last]" for name in (
    "v(q)", "v(q_n)", "v(ql)", "v(ql_n)", "v(xdut.clk)", "v(xdut.clk_n)", "v(clkl)", "v(clkl_n)", "i(vsup)", "i(vsup1)"))

TAIL_NAMES = ("i(vt0)", "i(vt)", "i(vtl)")
TRIMS = ("0", "up", "down")
BIAS_NAMES = ("v(vb)", "v(vbl)", "i(vsup)", "i(vsup1)", "i(vt1)", "i(vt2)", "i(vt3)", "i(vtl)")


class ArrayError(Exception):
    """A log that gives no array figure."""


def signal_names(net):
    """The printed names of a signal deck whose outputs are NET0 (left), NET1 (joined) and NET (lone)."""
    return (f"v({net}0)", f"v({net}0_n)", f"v(xdut.{net}1)", f"v(xdut.{net}1_n)", f"v({net})", f"v({net}_n)",
            "i(vsup)", "i(vsup1)")


# ngspice log
def read_signal(text, net="y"):
    """Return {state: {name: value}} of the four signal states."""
    return printed.read_states(text, SIGNAL_STATES, signal_names(net), ArrayError)


def read_tail(text):
    """Return {name: value} printed after the 'state op' marker."""
    return printed.read_states(text, ("op",), TAIL_NAMES, ArrayError)["op"]


def read_chain(text):
    """Return {state: {name: value}} of the four states of a chain, names without their [last]."""
    states = printed.read_states(text, CHAIN_STATES, CHAIN_NAMES, ArrayError)
    return {state: {name[:-len("[last]")]: value for name, value in values.items()} for state, values in states.items()
            if state in CHAIN_STATES}


def read_bias(text):
    """Return {state: {name: value}} of the untrimmed and the two trimmed states."""
    return printed.read_states(text, TRIMS, BIAS_NAMES, ArrayError)


# figures
def ratio(value, reference, what):
    if not reference > 0:
        raise ArrayError(f"{what} is {reference:g}, so the array has no ratio to it")
    return value / reference


def error_pct(values, reference, what):
    """Largest unsigned deviation in percent of each value from reference."""
    return 100 * max(abs(ratio(value, reference, what) - 1) for value in values)


def supply_error(states, names, count=3):
    """Largest deviation of the array's supply from that of count lone slices, over the given states."""
    return max(error_pct([states[name]["i(vsup)"]], count * states[name]["i(vsup1)"],
                         f"the lone slice's supply in state {name}")
               for name in names)


def instance_swings(states, net):
    """Differential swing of the left, middle and right slices, for high and for low inputs.

    The joined outputs carry half the sum of the middle and right swings in phase and half their
    difference when opposed, which splits them.
    """
    left, joined = (f"v({net}0)", f"v({net}0_n)"), (f"v(xdut.{net}1)", f"v(xdut.{net}1_n)")
    swings = []
    for sign, phase, opposed in ((1, "hh", "hl"), (-1, "ll", "lh")):
        own = sign * (states[phase][left[0]] - states[phase][left[1]])
        together = sign * (states[phase][joined[0]] - states[phase][joined[1]])
        apart = sign * (states[opposed][joined[0]] - states[opposed][joined[1]])
        swings.append((own, together + apart, together - apart))
    return swings


def signal_figures(states, net="y", cml=True):
    """Swing and levels of every array output against the lone slice, and the array's supply.

    The left slice's outputs are compared in every state, the joined outputs only in phase. When
    opposed, the two joined outputs must sit at the same level, which they do only while the
    middle and right slices match.
    """
    left, joined = (f"v({net}0)", f"v({net}0_n)"), (f"v(xdut.{net}1)", f"v(xdut.{net}1_n)")
    lone = (f"v({net})", f"v({net}_n)")
    high, low = states["hh"], states["ll"]

    swings = [high[left[0]] - low[left[0]], low[left[1]] - high[left[1]],
              high[joined[0]] - low[joined[0]], low[joined[1]] - high[joined[1]]]
    levels = [abs(states[state][array] - states[state][single])
              for state in SIGNAL_STATES for array, single in zip(left, lone)]
    levels += [abs(states[state][array] - states[state][single])
               for state in IN_PHASE for array, single in zip(joined, lone)]
    values = {
        "swing_min_mv": 1e3 * min(swings),
        "level_error_mv": 1e3 * max(levels),
        "joined_error_mv": 1e3 * max(abs(states[state][joined[0]] - states[state][joined[1]])
                                     for state in OPPOSED),
    }

    if cml:
        errors = []
        for swing in instance_swings(states, net):
            mean = sum(swing) / 3
            errors.append(error_pct(swing, mean, "the mean differential swing of the three slices"))
        values["share_error_pct"] = max(errors)
    values["supply_error_pct"] = supply_error(states, IN_PHASE)
    values["supply_ma"] = 1e3 * max(states[state]["i(vsup)"] for state in IN_PHASE)
    return values


def tail_figures(point):
    """Each tail against a third of the array's current and against the lone tail.

    The middle and right slices share T, so their tails are seen together.
    """
    left, pair, lone = point["i(vt0)"], point["i(vt)"], point["i(vtl)"]
    tails = [left, pair / 2]
    return {
        "share_error_pct": error_pct(tails, (left + pair) / 3, "a third of the array's tail current"),
        "tail_error_pct": error_pct(tails, lone, "the lone tail current"),
        "array_ma": 1e3 * (left + pair),
    }


def bias_figures(states):
    """VB, the tails it sets and the supply of the array against the lone lutra_bias, at each trim."""
    return {
        "vb_error_mv": 1e3 * max(abs(states[trim]["v(vb)"] - states[trim]["v(vbl)"]) for trim in TRIMS),
        "tail_error_pct": max(error_pct([states[trim][f"i(vt{index})"] for index in (1, 2, 3)],
                                        states[trim]["i(vtl)"], f"the lone tail current at trim {trim}")
                              for trim in TRIMS),
        "supply_error_pct": supply_error(states, TRIMS),
        "supply_ma": 1e3 * states["0"]["i(vsup)"],
    }


def chain_figures(states):
    """The divider's outputs and clock in a chain against the lone pair, with Q held low and high
    at either clock level, and the chain's supply against the lone pair's."""
    swings = []
    for clock in "hl":
        high, low = states[f"{clock}1"], states[f"{clock}0"]
        swings += [high["v(q)"] - low["v(q)"], low["v(q_n)"] - high["v(q_n)"]]
    return {
        "swing_min_mv": 1e3 * min(swings),
        "level_error_mv": 1e3 * max(abs(values[array] - values[lone]) for values in states.values()
                                    for array, lone in (("v(q)", "v(ql)"), ("v(q_n)", "v(ql_n)"))),
        "clock_error_mv": 1e3 * max(abs(values[array] - values[lone]) for values in states.values()
                                    for array, lone in (("v(xdut.clk)", "v(clkl)"), ("v(xdut.clk_n)", "v(clkl_n)"))),
        "supply_error_pct": supply_error(states, CHAIN_STATES, count=1),
        "supply_ma": 1e3 * max(values["i(vsup)"] for values in states.values()),
    }


def figures(text, kind, net="y"):
    if kind == "cml":
        return signal_figures(read_signal(text, net), net, cml=True)
    if kind == "follower":
        return signal_figures(read_signal(text, net), net, cml=False)
    if kind == "tail":
        return tail_figures(read_tail(text))
    if kind == "bias":
        return bias_figures(read_bias(text))
    if kind == "chain":
        return chain_figures(read_chain(text))
    raise ArrayError(f"unknown kind {kind!r}; the kinds are {', '.join(KINDS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of an abutment array from the log of its deck.")
    parser.add_argument("kind", choices=KINDS,
                        help="cml and follower arrays, lutra_tail_array, lutra_bias_array, or a follower clocking a divider")
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--net", default="y", help="stem of the output nets of a signal deck (default: y)")
    args = parser.parse_args(argv)
    try:
        path = printed.log_of(args.log, ArrayError)
        values = figures(path.read_text(), args.kind, args.net)
    except ArrayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
