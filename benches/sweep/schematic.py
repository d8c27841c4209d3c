#!/usr/bin/env python3
# Sweep benches on the divider schematics

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "lutra.toml"
DIVIDERS = ("lutra_div2_ecl", "lutra_div2_e2cl")
BENCHES = ("sweep_div2_ecl", "sweep_div2_e2cl")
CORNERS = ("tt", "slow")


class SchematicError(Exception):
    """A configuration or a run that gives no schematic figures."""


def config_text(config=CONFIG, cells=DIVIDERS):
    """A configuration that includes config and lists those of the cells that it lacks.

    signoff sim supplies a schematic only for a cell of its configuration, and the dividers join
    signoff/lutra.toml with their layouts, so until then their benches run from this one.
    """
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SchematicError(f"cannot read {config}: {error}") from None
    listed = set(data.get("library", {}).get("cells", [])) | {cell["name"] for cell in data.get("cell", [])}
    lines = [f'include = "{Path(config).relative_to(ROOT)}"', ""]
    for cell in cells:
        if cell not in listed:
            lines += ["[[cell]]", f'name = "{cell}"', ""]
    return "\n".join(lines)


def read_post(path):
    """{figure: value} from the lines 'name = number' of a post log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    return figures


def run(out, benches=BENCHES, corners=CORNERS, jobs=3):
    """Run the benches on the schematics; returns {bench: {corner: {figure: value}}} and the run folders."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    config = out / "dividers.toml"
    config.write_text(config_text())
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out / "sim")]
    print(f"running {' '.join(command)}", flush=True)
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(process.stdout + process.stderr)
    print(process.stdout + process.stderr, flush=True)

    # signoff sim exits 1 for a missed row too, so take the figures from each run's own post log
    if process.returncode not in (0, 1):
        raise SchematicError(f"signoff sim exited {process.returncode}; see {out / 'sim.log'}")
    figures, folders = {}, {}
    for bench in benches:
        for corner in corners:
            folder = out / "sim" / "spec" / bench / corner
            post = folder / "post.log"
            if not post.is_file():
                raise SchematicError(f"no post log {post}")
            found = read_post(post)
            if not found:
                raise SchematicError(f"{post} holds no figure")
            figures.setdefault(bench, {})[corner] = found
            folders.setdefault(bench, {})[corner] = folder
    return figures, folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the divider sweep benches on the schematics.")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        figures, _ = run(args.out, jobs=args.jobs)
    except SchematicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for bench, corners in figures.items():
        for corner, values in corners.items():
            print(f"{bench} {corner}: " + ", ".join(f"{name} {value:g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
