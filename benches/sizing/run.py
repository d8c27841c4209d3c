#!/usr/bin/env python3
# Sizing study runner

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
NOMINAL = ("tt", 27, 3.6)
GROUPS = {
    "tt, slow": [(c, t, v) for c in ("tt", "slow") for t, v in RANGE],
    "mixed": [(c, t, v) for c in ("wcs_bcs", "bcs_wcs") for t, v in MIXED],
}
ALL_POINTS = [NOMINAL] + GROUPS["tt, slow"] + GROUPS["mixed"]
TRIMS = [-0.20, -0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15, 0.20]
REPORT_TRIMS = [-0.20, 0.0, 0.20]
REFERENCE_A = 0.5e-3
LIMITS = {"vce": 1.40, "vbc": 0.40, "vcb": 3.80, "ic_nx_ma": 3.5}

# decks with two logic states, run once per state
TWO_STATES = {"buf_x1.cir", "buf_x2.cir", "buf_x1_rh.cir"}

# study: deck, cell under test, points, trims (fraction of the reference current)
STUDIES = {
    "bias": ("bias.cir", "lutra_bias", ALL_POINTS, TRIMS),
    "tail": ("tail.cir", "lutra_tail", ALL_POINTS, TRIMS),
    "buf_x1": ("buf_x1.cir", "lutra_buf_x1", ALL_POINTS, TRIMS),
    "buf_x2": ("buf_x2.cir", "lutra_buf_x2", ALL_POINTS, TRIMS),
    "trim_x1_rh": ("buf_x1_rh.cir", "lutra_buf_x1_rh",
                   [(c, 85, 3.78) for c in CORNERS] + [(c, 0, 3.42) for c in CORNERS],
                   [-0.20, -0.10, -0.05, 0.05, 0.10, 0.20]),
    "startup": ("startup.cir", None, [("tt", 0, 3.6), ("tt", 85, 3.6),
                                      ("slow", 0, 3.6), ("slow", 85, 3.6)], [0.0]),
}


class RunError(Exception):
    pass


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


def parse_output(text):
    states = []
    measures = {}
    for line in text.splitlines():
        if line.startswith("STATE"):
            states.append({})
            continue
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match and states:
            states[-1][match.group(1).lower()] = float(match.group(2))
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


def run_point(job, outdir, spiceinit, subckts):
    study, deck, corner, temp, vcc, trim, state = job
    tag = f"{corner}_{temp}C_{vcc:.2f}V_trim{trim:+.2f}_state{state}"
    folder = outdir / study / tag
    folder.mkdir(parents=True, exist_ok=True)

    # stage the deck beside the kit's .spiceinit
    for extra in [deck] + [p.name for p in HERE.glob("*.spice")]:
        shutil.copy(HERE / extra, folder / extra)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells").symlink_to(CELLS)
    hbt, res = CORNERS[corner]
    (folder / "point.inc").write_text(
        f".lib cornerHBT.lib {hbt}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib cap_typ\n"
        f".temp {temp}\n.param vcc={vcc} itrim={trim * REFERENCE_A:.6e} state={state}\n")

    # run ngspice and keep its log
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice timed out in {folder}")
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RunError(f"ngspice failed in {folder}")
    if not proc.stdout.strip():
        raise RunError(f"ngspice printed nothing in {folder}")

    # collect node voltages and device figures
    states, measures = parse_output(proc.stdout)
    if not states and not measures:
        raise RunError(f"no results parsed in {folder}")
    devices = devices_of(folder / deck, subckts)
    result = {"study": study, "corner": corner, "temp": temp, "vcc": vcc, "trim": trim,
              "measures": measures, "states": []}
    for values in states:
        try:
            table = device_table(values, devices)
        except KeyError as missing:
            raise RunError(f"{missing} missing from the output in {folder}")
        result["states"].append({"devices": table,
                                 "nodes": {k: v for k, v in values.items()
                                           if not k.startswith(("@", "n.", "q."))}})
    return result


def point_name(result):
    return f"{result['corner']} {result['temp']} C {result['vcc']:.2f} V"


def device_name(path):
    return path.split(".")[-1][1:].upper()


def find(results, study, corner, temp, vcc, trim):
    for result in results:
        if (result["study"], result["corner"], result["temp"], result["vcc"]) == \
                (study, corner, temp, vcc) and abs(result["trim"] - trim) < 1e-9:
            return result
    return None


def currents_table(results):
    lines = ["trim    corner   T (C)  VCC    QD (mA)  VB (V)  tail (mA)  "
             "x1 (mA)  x1 (mV)  x2 (mA)  x2 (mV)  drop x1 (V)"]
    for trim in REPORT_TRIMS:
        for point in ALL_POINTS:
            bias, tail, x1, x2 = (find(results, study, *point, trim)
                                  for study in ("bias", "tail", "buf_x1", "buf_x2"))
            if not all((bias, tail, x1, x2)):
                continue
            nodes = bias["states"][0]["nodes"]
            qd = ic_of(bias["states"][0], "x1.xqd")
            figures = [qd, nodes["vb"], ic_of(tail["states"][0], "x2.xqt")]
            for buffer in (x1, x2):
                figures += [sum(ic_of(s, "x2.xqt") for s in buffer["states"]) / 2,
                            swing_of(buffer) * 1e3]
            drop = [s["nodes"]["x2.s"] - s["nodes"]["x2.tc"] for s in x1["states"]]
            lines.append(f"{trim:+.2f}   {point[0]:8s} {point[1]:<6d} {point[2]:.2f}   "
                         f"{figures[0]:.3f}    {figures[1]:.3f}   {figures[2]:.3f}      "
                         f"{figures[3]:.3f}    {figures[4]:<7.0f}  {figures[5]:.3f}    "
                         f"{figures[6]:<7.0f}  {max(drop):.3f}")
    return lines


def ic_of(state, device):
    return next(row["ic_ma"] for row in state["devices"] if row["device"] == device)


def swing_of(buffer):
    first, second = (s["nodes"] for s in buffer["states"])
    return min(abs(first["y"] - second["y"]), abs(first["y_n"] - second["y_n"]))


def worst_of(results, study, cell, points, trim):
    worst = {}
    for point in points:
        result = find(results, study, *point, trim)
        if result is None:
            continue
        for state in result["states"]:
            for row in state["devices"]:
                if row["cell"] != cell:
                    continue
                for key in LIMITS:
                    if key not in worst or row[key] > worst[key][0]:
                        worst[key] = (row[key], device_name(row["device"]),
                                      point_name(result))
    return worst


def holds(worst):
    return bool(worst) and all(worst[key][0] <= limit for key, limit in LIMITS.items())


def worst_table(results):
    lines = ["cell           corners   trim    " + "  ".join(
        f"{key + ' max':34s}" for key in LIMITS)]
    for study in ("bias", "tail", "buf_x1", "buf_x2"):
        cell = STUDIES[study][1]
        for group, points in GROUPS.items():
            for trim in REPORT_TRIMS:
                worst = worst_of(results, study, cell, points, trim)
                if not worst:
                    continue
                cells = []
                for key, limit in LIMITS.items():
                    value, device, where = worst[key]
                    flag = "!" if value > limit else " "
                    cells.append(f"{value:6.3f}{flag} {device:4s} {where:22s}")
                lines.append(f"{cell:14s} {group:9s} {trim:+.2f}   " + "  ".join(cells))
    return lines


def trim_range_table(results):
    lines = ["cell           corners   trim that holds every limit"]
    for study in ("bias", "tail", "buf_x1", "buf_x2"):
        cell = STUDIES[study][1]
        trims = sorted(STUDIES[study][3])
        for group, points in GROUPS.items():
            ok = {t: holds(worst_of(results, study, cell, points, t)) for t in trims}
            if not ok.get(0.0):
                lines.append(f"{cell:14s} {group:9s} fails at zero trim")
                continue
            low = high = 0.0
            for trim in sorted((t for t in trims if t < 0), reverse=True):
                if not ok[trim]:
                    break
                low = trim
            for trim in (t for t in trims if t > 0):
                if not ok[trim]:
                    break
                high = trim
            lines.append(f"{cell:14s} {group:9s} {low:+.2f} to {high:+.2f}")
    return lines


def rh_table(results):
    lines = ["corner   point          trim    tail (mA)  QT Vce (V)  QT Vbc (V)"]
    for result in results:
        if result["study"] != "trim_x1_rh":
            continue
        rows = [row for state in result["states"] for row in state["devices"]
                if row["device"] == "x2.xqt"]
        lines.append(f"{result['corner']:8s} {result['temp']} C {result['vcc']:.2f} V   "
                     f"{result['trim']:+.2f}   {sum(r['ic_ma'] for r in rows) / len(rows):.3f}"
                     f"      {max(r['vce'] for r in rows):.3f}       "
                     f"{max(r['vbc'] for r in rows):+.3f}")
    return lines


def startup_table(results):
    lines = ["corner   T (C)  vb_end (V)  vb_max (V)  vb_pp_late (V)  t_settle (s)"]
    for result in results:
        if result["study"] != "startup":
            continue
        m = result["measures"]
        lines.append(f"{result['corner']:8s} {result['temp']:<6d} {m['vb_end']:.4f}      "
                     f"{m['vb_max']:.4f}      {m['vb_pp_late']:.3e}       "
                     f"{m['t_settle']:.3e}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("studies", nargs="*", default=list(STUDIES))
    parser.add_argument("--out", default="sizing_runs")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    # check the inputs
    unknown = [s for s in args.studies if s not in STUDIES]
    if unknown:
        print(f"unknown study: {', '.join(unknown)}", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        print(f"no .spiceinit at {spiceinit}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("ngspice is not on PATH", file=sys.stderr)
        return 2

    outdir = Path(args.out).resolve()
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    subckts = read_subckts(sorted(CELLS.glob("*.spice")) + sorted(HERE.glob("*.spice")))

    # list one job per deck, corner, point, trim and logic state
    jobs = []
    for study in args.studies:
        deck, _, points, trims = STUDIES[study]
        count = 0
        for corner, temp, vcc in points:
            for trim in trims:
                for state in (0, 1) if deck in TWO_STATES else (0,):
                    jobs.append((study, deck, corner, temp, vcc, trim, state))
                    count += 1
        print(f"queued {study} ({deck}): {count} runs", flush=True)

    # run them, one ngspice thread each
    def work(job):
        return run_point(job, outdir, spiceinit, subckts)

    results = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        try:
            for done, result in enumerate(pool.map(work, jobs), 1):
                key = (result["study"], result["corner"], result["temp"], result["vcc"],
                       result["trim"])
                if results and key == tuple(results[-1][k] for k in
                                            ("study", "corner", "temp", "vcc", "trim")):
                    results[-1]["states"] += result["states"]
                    results[-1]["measures"].update(result["measures"])
                else:
                    results.append(result)
                if done % 50 == 0 or done == len(jobs):
                    print(f"finished {done} of {len(jobs)} runs", flush=True)
        except RunError as error:
            pool.shutdown(cancel_futures=True)
            print(f"FAIL {error}", file=sys.stderr)
            return 1

    # write the results and the summary tables
    (outdir / "results.json").write_text(json.dumps(results, indent=1))
    summary = []
    for title, make in (("currents, swing and diode drop", currents_table),
                        ("worst device figures, ! marks a broken limit", worst_table),
                        ("trim range, in steps of 0.05", trim_range_table),
                        ("former rsil headroom resistor under trim", rh_table),
                        ("start-up", startup_table)):
        lines = make(results)
        if len(lines) > 1:
            summary += [title, *lines, ""]
    (outdir / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    print(f"wrote {outdir / 'results.json'} and {outdir / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
