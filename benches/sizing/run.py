#!/usr/bin/env python3
# Sizing study runner

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"

CORNERS = {
    "tt": ("hbt_typ", "res_typ"),
    "slow": ("hbt_wcs", "res_wcs"),
    "wcs_bcs": ("hbt_wcs", "res_bcs"),
    "bcs_wcs": ("hbt_bcs", "res_wcs"),
}
RANGE = [(0, 3.42), (0, 3.78), (85, 3.42), (85, 3.78)]
MIXED = [(0, 3.42), (85, 3.78)]
NOMINAL_POINTS = [("tt", 27, 3.6)]
RANGE_POINTS = (
    NOMINAL_POINTS
    + [(c, t, v) for c in ("tt", "slow") for t, v in RANGE]
    + [(c, t, v) for c in ("wcs_bcs", "bcs_wcs") for t, v in MIXED]
)
REFERENCE_A = 0.5e-3
LIMITS = {"vce": 1.40, "vbc": 0.40, "vcb": 3.80, "ic_nx_ma": 3.5}

# decks with two logic states, run once per state
TWO_STATES = {"buf_x1.cir", "buf_x2.cir", "buf_x1_diode.cir"}

# studies: deck, points, trims (fraction of the reference current)
STUDIES = {
    "bias": ("bias.cir", RANGE_POINTS, [0.0]),
    "tail": ("tail.cir", RANGE_POINTS, [0.0]),
    "buf_x1": ("buf_x1.cir", RANGE_POINTS, [0.0]),
    "buf_x2": ("buf_x2.cir", RANGE_POINTS, [0.0]),
    "trim_x1": ("buf_x1.cir",
                [(c, 85, 3.78) for c in CORNERS] + [(c, 0, 3.42) for c in CORNERS],
                [-0.20, -0.15, -0.10, -0.05, 0.05, 0.10, 0.15, 0.20]),
    "trim_x1_diode": ("buf_x1_diode.cir",
                      [(c, 85, 3.78) for c in CORNERS] + [(c, 0, 3.42) for c in CORNERS],
                      [-0.20, 0.0, 0.20]),
    "startup": ("startup.cir", [("tt", 0, 3.6), ("tt", 85, 3.6),
                                ("slow", 0, 3.6), ("slow", 85, 3.6)], [0.0]),
}


def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                subckts[name] = {"ports": [w.lower() for w in words[2:]], "body": []}
            elif key == ".ends":
                name = None
            elif name and key.startswith("x"):
                subckts[name]["body"].append(words)
    return subckts


def top_instances(deck):
    lines = []
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            lines.append(words)
    return lines


def flatten(words, prefix, netmap, subckts, cell, found):
    name = words[0].lower()
    path = f"{prefix}.{name}" if prefix else name
    args = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    model = args[-1].lower()
    nodes = [netmap.get(n.lower(), f"{prefix}.{n.lower()}" if prefix else n.lower())
             for n in args[:-1]]
    if model == "npn13g2":
        found.append({"cell": cell, "device": path, "c": nodes[0], "b": nodes[1],
                      "e": nodes[2], "nx": int(params.get("nx", 1))})
    elif model in subckts:
        inner = dict(zip(subckts[model]["ports"], nodes))
        for sub in subckts[model]["body"]:
            flatten(sub, path, inner, subckts, cell if prefix else model, found)


def devices_of(deck, subckts):
    found = []
    for words in top_instances(deck):
        model = [w for w in words[1:] if "=" not in w][-1].lower()
        flatten(words, "", {}, subckts, model, found)
    return found


def parse_states(text):
    states = []
    for line in text.splitlines():
        if line.startswith("STATE"):
            states.append({})
            continue
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match and states:
            try:
                states[-1][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    measures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return states, measures


def voltage(state, node):
    return 0.0 if node in ("0", "gnd") else state[node]


def device_table(state, devices):
    rows = []
    for dev in devices:
        v_c, v_b, v_e = (voltage(state, dev[k]) for k in ("c", "b", "e"))
        ic = state[f"@q.{dev['device']}.qnpn13g2[ic]"]
        rows.append({"cell": dev["cell"], "device": dev["device"],
                     "vce": v_c - v_e, "vbc": v_b - v_c, "vcb": v_c - v_b,
                     "ic_nx_ma": ic * 1e3 / dev["nx"], "ic_ma": ic * 1e3})
    return rows


def run_point(study, deck, corner, temp, vcc, trim, state, outdir, spiceinit, subckts):
    tag = f"{corner}_{temp}C_{vcc:.2f}V_trim{trim:+.2f}_state{state}"
    folder = outdir / study / tag
    folder.mkdir(parents=True, exist_ok=True)
    for extra in [deck] + [p.name for p in HERE.glob("*.spice")]:
        shutil.copy(HERE / extra, folder / extra)
    shutil.copy(spiceinit, folder / ".spiceinit")
    link = folder / "cells"
    if not link.exists():
        link.symlink_to(CELLS)
    hbt, res = CORNERS[corner]
    (folder / "point.inc").write_text(
        f".lib cornerHBT.lib {hbt}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib cap_typ\n"
        f".temp {temp}\n.param vcc={vcc} itrim={trim * REFERENCE_A:.6e} state={state}\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {folder}")
    states, measures = parse_states(proc.stdout)
    devices = devices_of(folder / deck, subckts)
    result = {"study": study, "corner": corner, "temp": temp, "vcc": vcc, "trim": trim,
              "measures": measures, "states": []}
    for state in states:
        result["states"].append({"devices": device_table(state, devices),
                                 "nodes": {k: v for k, v in state.items()
                                           if not k.startswith(("@", "n.", "q."))}})
    if not result["states"] and not measures:
        raise RuntimeError(f"no results parsed in {folder}")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("studies", nargs="*", default=list(STUDIES))
    parser.add_argument("--out", default="sizing_runs")
    args = parser.parse_args()

    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    outdir = Path(args.out).resolve()
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    subckts = read_subckts(sorted(CELLS.glob("*.spice")) + sorted(HERE.glob("*.spice")))

    results = []
    for study in args.studies:
        deck, points, trims = STUDIES[study]
        print(f"running {study} ({deck}): {len(points) * len(trims)} points", flush=True)
        for corner, temp, vcc in points:
            for trim in trims:
                merged = None
                for state in (0, 1) if deck in TWO_STATES else (0,):
                    try:
                        result = run_point(study, deck, corner, temp, vcc, trim, state,
                                           outdir, spiceinit, subckts)
                    except (RuntimeError, subprocess.TimeoutExpired) as error:
                        print(f"FAIL {error}", file=sys.stderr)
                        return 1
                    if merged is None:
                        merged = result
                    else:
                        merged["states"] += result["states"]
                        merged["measures"].update(result["measures"])
                results.append(merged)

    (outdir / "results.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {outdir / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
