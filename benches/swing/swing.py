#!/usr/bin/env python3
# Static swing of a CML buffer

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import printed  # noqa: E402

STATES = ("0", "1")
VALUES = ("v(y)", "v(y_n)", "i(vsup)")


class SwingError(Exception):
    """A log that gives no swing."""


# ngspice log
def read_states(text, states=STATES, values=VALUES):
    """Return {state: {name: value}} from the 'state N' markers and print lines of a log."""
    return printed.read_states(text, states, values, SwingError)


# figures
def figures(states):
    """Swing of each output, least and greatest, and the larger supply current of the two states.

    State 0 holds A high, so Y is high there and low in state 1. A swing is signed, so an
    output that moves the wrong way gives a negative figure.
    """
    swing_y = states["0"]["v(y)"] - states["1"]["v(y)"]
    swing_y_n = states["1"]["v(y_n)"] - states["0"]["v(y_n)"]
    return {
        "swing_min_mv": 1e3 * min(swing_y, swing_y_n),
        "swing_max_mv": 1e3 * max(swing_y, swing_y_n),
        "supply_ma": 1e3 * max(states[state]["i(vsup)"] for state in STATES),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the swing figures from the log of a swing deck.")
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        path = printed.log_of(args.log, SwingError)
        values = figures(read_states(path.read_text()))
    except SwingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
