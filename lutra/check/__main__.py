"""Layout checker command"""

import argparse
import sys
import time
from pathlib import Path

from .. import rules
from ..slices import SLICES
from . import kit
from .inputs import CheckError
from .run import check_slice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.check",
                                     description="Check generated slices against the template and the kit.")
    parser.add_argument("build", nargs="?", default="build", help="build folder with gds/ and nets/")
    parser.add_argument("cells", nargs="*", help="slices to check (default: every slice)")
    args = parser.parse_args(argv)
    out = Path(args.build)
    try:
        table = rules.load()
        figures = kit.load()
    except (rules.RuleError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed, broken = 0, 0
    for name in args.cells or list(SLICES):
        start = time.process_time()
        try:
            findings, line = check_slice(name, out / "gds" / f"{name}.gds", out / "nets" / f"{name}.json",
                                         table, figures)
        except CheckError as error:
            print(f"error: {error}", flush=True)
            broken += 1
            continue
        for finding in findings:
            print(finding.line(name))
        print(f"{line} ({time.process_time() - start:.1f} s)", flush=True)
        failed += bool(findings)
    if broken:
        print(f"check-layout: {broken} slice{'s' if broken > 1 else ''} could not be checked", file=sys.stderr)
        return 2
    if failed:
        print(f"check-layout: findings in {failed} slice{'s' if failed > 1 else ''}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
