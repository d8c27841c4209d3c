"""Characterise the slices: python -m lutra.characterise"""

import argparse
import json
import os
import sys
from pathlib import Path

from .. import cores
from . import core, liberty, measure, run, setup

MADE_BY = "python -m lutra.characterise from the netlists of signoff extract"
CORNERS = ("tt", "slow")
RATE_BAND = (0.6, 1.6)


def default_cells(config):
    """Every cell of the configuration's library whose logic the characteriser knows."""
    return [cell for cell in setup.library_cells(config) if cell in setup.LOGIC]


def check_rate(results):
    """Compare each largest rate with its first-order estimate from the slew table."""
    for cell, corners in results.items():
        for name, result in corners.items():
            if "rate" not in result:
                continue
            rate = result["rate"]
            ratio = rate["largest_ghz"] / rate["estimate_ghz"]
            print(f"{cell} {name}: largest clock {rate['largest_ghz']:g} GHz, "
                  f"first-order estimate {rate['estimate_ghz']:.1f} GHz (ratio {ratio:.2f})")
            if not RATE_BAND[0] < ratio < RATE_BAND[1]:
                raise core.CharacteriseError(
                    f"{cell} {name}: the largest rate is {ratio:.2f} times its first-order estimate, "
                    f"outside {RATE_BAND[0]} to {RATE_BAND[1]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise slices on their extracted netlists.")
    parser.add_argument("--cells", nargs="+",
                        help="cells to characterise (default: every cell of the configuration's library "
                             "whose logic is known)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--limits", default="signoff/lutra.limits.toml")
    parser.add_argument("--config", default="signoff/lutra.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)

    try:
        cells = args.cells or default_cells(args.config)
        areas = {cell: liberty.area_of(Path(args.lef) / f"{cell}.lef") for cell in cells}
        results = core.characterise(cells, args.corners, args.limits, args.config,
                                    args.extracted, Path(args.out), args.jobs)
        check_rate(results)
        corners = setup.corners(args.limits)
        texts = {name: liberty.write(corners[name], {cell: results[cell][name] for cell in results},
                                     areas, MADE_BY) for name in args.corners}
    except (core.CharacteriseError, setup.SetupError, run.RunError, measure.MeasureError,
            liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    Path(args.lib).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = Path(args.lib) / f"lutra_{name}.lib"
        path.write_text(text)
        print(f"wrote {path}")
    print(f"wrote {out / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
