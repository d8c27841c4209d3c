#!/usr/bin/env python3
# Ring of five lutra_buf_x1

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from lutra import wiring, wiring_report  # noqa: E402

CELLS = ("lutra_bias", "lutra_buf_x1")
STAGES = 5
FIRST, LAST = 20, 30
POINT = (".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
         ".temp 27\n.param vcc=3.6\n")
CORNER = "tt (hbt, res and cap typical), 27 C, 3.6 V"
COMMAND = "benches/ring_buf/ring.py"


class RingError(Exception):
    """A run or a measurement that gave no figure."""


# waveform and measurement
def read_wave(path):
    """Read the two columns (time, value) that ngspice's wrdata writes."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"ngspice wrote no waveform {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if number == 1 and words[0] == "time":
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise RingError(f"{path}:{number}: expected a time and a value, got {line.strip()!r}") from None
        if times and time <= times[-1]:
            raise RingError(f"{path}:{number}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RingError(f"{path} holds no waveform")
    return times, values


def rising_crossings(times, values, level=0.0):
    """Return the interpolated times at which the value rises through the level."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def period_of(crossings, first=FIRST, last=LAST):
    """Mean period between two rising crossings counted from 1."""
    if len(crossings) < last:
        raise RingError(f"only {len(crossings)} rising crossings of Y - Y_N in the run, "
                        f"{last} needed; the ring does not oscillate or runs too slowly")
    return (crossings[last - 1] - crossings[first - 1]) / (last - first)


def stage_delay(period):
    return period / (2 * STAGES)


def read_load(log):
    """Return the load resistance that load.cir prints."""
    match = re.search(r"^r_load_ohm\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise RingError("load.cir printed no r_load_ohm")
    value = float(match.group(1))
    if not value > 0:
        raise RingError(f"load.cir printed r_load_ohm = {value:g}")
    return value


# netlists
def ports_of(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1].lower(), [word.lower() for word in words[2:]]
    raise RingError(f"{path} holds no .subckt")


def netlists(checkout):
    """Return the schematic and extracted netlist of each cell, checked."""
    sets = {"schematic": {cell: checkout / "cells" / f"{cell}.spice" for cell in CELLS},
            "extracted": {cell: checkout / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}}
    for kind, paths in sets.items():
        for cell, path in paths.items():
            if not path.is_file():
                hint = "; run make cells and make extract" if kind == "extracted" else ""
                raise RingError(f"missing {kind} netlist {path}{hint}")
    for cell in CELLS:
        schematic, extracted = (ports_of(sets[kind][cell]) for kind in sets)
        if schematic != extracted:
            raise RingError(f"extracted {cell} has ports {' '.join(extracted[1])}, "
                            f"the schematic {' '.join(schematic[1])}")
    return sets


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit_of(checkout):
    """Short commit of the checkout, marked when it has local changes."""
    try:
        return wiring_report.commit_of(checkout)
    except wiring_report.ReportError as error:
        raise RingError(str(error)) from None


# ngspice runs
def run(deck, paths, folder, spiceinit, point=POINT):
    """Run one deck in its own folder and return its log."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "netlist").mkdir(parents=True)
    shutil.copy(HERE / deck, folder / deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "point.inc").write_text(point)
    for cell, path in paths.items():
        shutil.copy(path, folder / "netlist" / f"{cell}.spice")

    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise RingError(f"can't start ngspice: {error.strerror}") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RingError(f"ngspice failed on {deck} in {folder} (exit {process.returncode}); see ngspice.log")
    return log


def ring(paths, folder, spiceinit, point=POINT):
    run("ring.cir", paths, folder, spiceinit, point)
    times, values = read_wave(folder / "ring.txt")
    crossings = rising_crossings(times, values)
    period = period_of(crossings)
    return {"period_ps": period * 1e12, "stage_delay_ps": stage_delay(period) * 1e12,
            "crossings": len(crossings)}


def measure(checkout, out, jobs):
    """Run both rings and the load deck, and return every figure."""
    if not os.environ.get("PDK_ROOT"):
        raise RingError("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise RingError("PDK_ROOT has no ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if shutil.which("ngspice") is None:
        raise RingError("ngspice is not on PATH")
    sets = netlists(checkout)
    commit = commit_of(checkout)

    # run the three decks side by side
    work = {"schematic": lambda: ring(sets["schematic"], out / "schematic", spiceinit),
            "extracted": lambda: ring(sets["extracted"], out / "extracted", spiceinit),
            "load": lambda: read_load(run("load.cir", sets["schematic"], out / "load", spiceinit))}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = {name: pool.submit(job) for name, job in work.items()}
        figures = {name: future.result() for name, future in futures.items()}

    return {"made_by": f"{COMMAND}, run on the checkout at commit {commit}",
            "command": COMMAND, "commit": commit, "corner": CORNER,
            "crossings": f"rising crossings {FIRST} to {LAST} of Y - Y_N of stage 1",
            "netlists": {kind: {cell: fingerprint(path) for cell, path in paths.items()}
                         for kind, paths in sets.items()},
            "schematic": figures["schematic"], "extracted": figures["extracted"],
            "ratio": figures["extracted"]["stage_delay_ps"] / figures["schematic"]["stage_delay_ps"],
            "r_load_ohm": figures["load"]}


def subcircuit(path, cell):
    """The lines of one .subckt block of a netlist file."""
    block, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(block) + "\n"
    raise RingError(f"{path} holds no .subckt {cell}")


def measure_signoff():
    """Run as signoff's bench ring_buf: the extracted buffer is the one in $SIGNOFF_NETLIST.

    The extracted lutra_bias comes from build/extracted, which signoff extract writes, and the
    models, temperature and supply from $SIGNOFF_HEADER.
    """
    names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RingError(f"{', '.join(missing)} not set; signoff sets them for a bench command")
    out = Path(os.environ["SIGNOFF_DIR"])
    staged = out / "netlists"
    staged.mkdir(parents=True, exist_ok=True)
    buffer = staged / "lutra_buf_x1.spice"
    buffer.write_text(subcircuit(os.environ["SIGNOFF_NETLIST"], "lutra_buf_x1"))
    sets = netlists(Path.cwd())
    sets["extracted"]["lutra_buf_x1"] = buffer
    point = f".include {os.environ['SIGNOFF_HEADER']}\n.param vcc={{vdd}}\n"
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise RingError("PDK_ROOT has no ihp-sg13g2/libs.tech/ngspice/.spiceinit")

    # both rings side by side, then the wiring of the extracted buffer
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {kind: pool.submit(ring, sets[kind], out / kind, spiceinit, point) for kind in sets}
        figures = {kind: future.result() for kind, future in futures.items()}
    try:
        load = wiring.output_load(wiring.read(buffer))
    except wiring.WiringError as error:
        raise RingError(str(error)) from None
    return figures, load


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage delay of a ring of five lutra_buf_x1, "
                                                 "schematic against extracted, at tt.")
    parser.add_argument("--checkout", default=".", help="checkout that holds cells/ and build/extracted/")
    parser.add_argument("--out", default="build/ring_buf", help="folder for the run folders and ring.json")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's bench ring_buf and print its figures")
    args = parser.parse_args(argv)
    if args.signoff:
        try:
            figures, load = measure_signoff()
        except RingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        schematic, extracted = figures["schematic"]["stage_delay_ps"], figures["extracted"]["stage_delay_ps"]
        print(f"schematic_stage_delay_ps = {schematic:.3f}")
        print(f"stage_delay_ps = {extracted:.3f}")
        print(f"ratio = {extracted / schematic:.4f}")
        print(f"output_load_ff = {load['effective'] / 1e-15:.3f}")
        return 0
    out = Path(args.out).resolve()
    try:
        print(f"running the schematic and extracted rings and the load deck in {out}", flush=True)
        result = measure(Path(args.checkout).resolve(), out, args.jobs)
    except RingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    (out / "ring.json").write_text(json.dumps(result, indent=1) + "\n")
    for kind in ("schematic", "extracted"):
        print(f"{kind}: stage_delay_ps = {result[kind]['stage_delay_ps']:.3f} "
              f"(period {result[kind]['period_ps']:.2f} ps, {result[kind]['crossings']} rising crossings)")
    print(f"ratio = {result['ratio']:.3f}")
    print(f"r_load_ohm = {result['r_load_ohm']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
