"""Layout checker command"""

import argparse
import sys
import time
from pathlib import Path

from .. import rules
from ..slices import SLICES
from . import kit, pending
from .inputs import CheckError
from .run import check_slice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.check",
                                     description="Check generated slices against the template and the kit.")
    parser.add_argument("build", nargs="?", default="build", help="build folder with gds/ and nets/")
    parser.add_argument("cells", nargs="*", help="slices to check (default: every slice)")
    parser.add_argument("--pending", default="signoff/pending",
                        help="open list whose check:CELL:CHECK[:NET] rows hold findings open")
    args = parser.parse_args(argv)
    out = Path(args.build)
    try:
        table = rules.load()
        figures = kit.load()
        rows = pending.read(args.pending)
    except (rules.RuleError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    names = args.cells or list(SLICES)
    failed, broken, held = 0, 0, 0
    for name in names:
        start = time.process_time()
        try:
            findings, line = check_slice(name, out / "gds" / f"{name}.gds", out / "nets" / f"{name}.json",
                                         table, figures)
        except CheckError as error:
            print(f"error: {error}", flush=True)
            broken += 1
            continue
        unlisted = 0
        for finding in findings:
            row = pending.cover(rows, name, finding)
            if row is None:
                print(finding.line(name))
                unlisted += 1
            else:
                print(f"{finding.line(name)} [open: {row.reason}]")
                held += 1
        print(f"{line} ({time.process_time() - start:.1f} s)", flush=True)
        failed += bool(unlisted)

    # a row that holds nothing open must go, as signoff asks of its own rows; a row with a pattern
    # for its cell is judged only when every slice was checked
    stale = [row for row in rows if not row.used
             and (row.cell in names if args.cells else any(row.about(name) for name in names))]
    for row in stale:
        print(f"check-layout: nothing fails under the open row {row.key}: remove the row", file=sys.stderr)
    if held:
        print(f"check-layout: {held} finding{'s' if held > 1 else ''} held open by signoff/pending", flush=True)
    if broken:
        print(f"check-layout: {broken} slice{'s' if broken > 1 else ''} could not be checked", file=sys.stderr)
        return 2
    if failed:
        print(f"check-layout: findings in {failed} slice{'s' if failed > 1 else ''} that no open row holds",
              file=sys.stderr)
        return 1
    if stale:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
