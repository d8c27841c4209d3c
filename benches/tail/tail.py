#!/usr/bin/env python3
# Mirror ratio of lutra_tail

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import printed  # noqa: E402

# QT (Nx = 2, rppd 2 x 1.28 um) against QD of lutra_bias (Nx = 1, rppd 1 x 1.28 um)
RATIO = 2.0
TAIL = "i(vt)"
REFERENCE = "@q.xbias.xqd.qnpn13g2[ic]"


class TailError(Exception):
    """A log that gives no ratio."""


# ngspice log
def read_point(text, names=(TAIL, REFERENCE)):
    """Return {name: value} printed after the 'state op' marker of a log."""
    return printed.read_states(text, ("op",), names, TailError)["op"]


# figures
def figures(point, ratio=RATIO):
    """Tail current, reference, and the unsigned error of the tail against ratio x reference."""
    tail, reference = point[TAIL], point[REFERENCE]
    if not reference > 0:
        raise TailError(f"the reference current is {reference:g} A, so the tail has no ratio to it")
    return {
        "tail_ma": 1e3 * tail,
        "reference_ma": 1e3 * reference,
        "ratio_error_pct": 100 * abs(tail / (ratio * reference) - 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the mirror-ratio figures from the log of the tail deck.")
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        path = printed.log_of(args.log, TailError)
        values = figures(read_point(path.read_text()))
    except TailError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
