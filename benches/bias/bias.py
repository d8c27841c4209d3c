#!/usr/bin/env python3
# Start-up of lutra_bias from a supply ramp

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import printed  # noqa: E402

# run length of bias.cir and its settling window
STOP = 6e-6
WINDOW = 1e-6

# end band, late peak-to-peak of VB as a share of it, least live tail current
BAND = 0.02
SETTLED = 0.1
LIVE_A = 0.3e-3

VB, TAIL = "v(vb)", "i(vt)"


class BiasError(Exception):
    """A log or waveform that gives no start-up figure."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BiasError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BiasError(f"{where}: {text}")
    return value


# ngspice log and waveform
def read_point(text, names=(VB, TAIL)):
    """Return {name: value} printed after the 'state op' marker of a log."""
    return printed.read_states(text, ("op",), names, BiasError)["op"]


def read_wave(path, names=(VB, TAIL)):
    """Return the time column and one column per name from a wrdata file with its header."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"ngspice wrote no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", *names]:
        raise BiasError(f"{path}: the header is not 'time {' '.join(names)}'")
    columns = [[] for _ in range(len(names) + 1)]
    for index, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise BiasError(f"{path}:{index}: expected {len(columns)} columns, got {len(words)}")
        for column, word in zip(columns, words):
            column.append(number(word, f"{path}:{index}"))
        if len(columns[0]) > 1 and columns[0][-1] <= columns[0][-2]:
            raise BiasError(f"{path}:{index}: time {columns[0][-1]:g} does not follow {columns[0][-2]:g}")
    if len(columns[0]) < 2:
        raise BiasError(f"{path} holds no waveform")
    return columns[0], dict(zip(names, columns[1:]))


# figures
def figures(point, times, waves, stop=STOP):
    """Whether the run ends at the operating point, settled, with a live reference."""
    if abs(times[-1] - stop) > 1e-3 * stop:
        raise BiasError(f"the run ends at {times[-1]:g} s, not at {stop:g} s")
    late = [value for time, value in zip(times, waves[VB]) if time >= stop - WINDOW]
    vb_op, tail_op = point[VB], point[TAIL]
    vb_end, tail_end = waves[VB][-1], waves[TAIL][-1]
    vb_pp = max(late) - min(late)

    near = (abs(vb_end - vb_op) <= BAND * abs(vb_op)
            and abs(tail_end - tail_op) <= BAND * abs(tail_op))
    settled = vb_pp <= SETTLED * BAND * abs(vb_op)
    live = tail_op > LIVE_A
    return {
        "starts": 1 if near and settled and live else 0,
        "vb_op_v": vb_op,
        "vb_end_v": vb_end,
        "tail_op_ma": 1e3 * tail_op,
        "tail_end_ma": 1e3 * tail_end,
        "vb_pp_mv": 1e3 * vb_pp,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the start-up figures of the bias deck.")
    parser.add_argument("folder", nargs="?", help="run folder with run.log and bias.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            folder = Path(args.folder)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise BiasError("no folder given and SIGNOFF_DIR is not set")
        if not (folder / "run.log").is_file():
            raise BiasError(f"no log {folder / 'run.log'}")
        point = read_point((folder / "run.log").read_text())
        times, waves = read_wave(folder / "bias.txt")
        values = figures(point, times, waves)
    except BiasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
