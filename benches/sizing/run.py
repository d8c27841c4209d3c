#!/usr/bin/env python3
# Sizing study runner

import argparse
import json
import math
import os
import random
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
}

# bias cell and number of lutra_tail on VB for the studies whose deck includes load.inc
LOADED = {}
CIRCUITS = {
    "load": "lutra_bias",
    "before": "lutra_bias_before",
    "tap": "lutra_bias_tap",
    "diode": "lutra_bias_diode",
    "before_rch": "lutra_bias_before_rch",
    "rail": "lutra_bias_rail",
}
TAILS = (1, 30)
RAMP_POINTS = [(c, t, v) for c in CORNERS for t in (0, 85) for v in (3.42, 3.78)]
for circuit, cell in CIRCUITS.items():
    trims = TRIMS if circuit in ("load", "before", "rail") else REPORT_TRIMS
    for count in TAILS:
        STUDIES[f"{circuit}_{count}"] = ("vb_load.cir", cell, ALL_POINTS, trims)
        LOADED[f"{circuit}_{count}"] = (cell, count)
for count in TAILS:
    STUDIES[f"startup_{count}"] = ("startup.cir", "lutra_bias", RAMP_POINTS, [0.0])
    LOADED[f"startup_{count}"] = ("lutra_bias", count)
    STUDIES[f"startup_before_{count}"] = ("startup_before.cir", "lutra_bias_before", RAMP_POINTS, [0.0])
    LOADED[f"startup_before_{count}"] = ("lutra_bias_before", count)
    STUDIES[f"step_{count}"] = ("step.cir", "lutra_bias", RAMP_POINTS, [0.0])
    LOADED[f"step_{count}"] = ("lutra_bias", count)

# Newton step limit of the operating-point decks, and the options of each retry
LIMIT = "itl1=300"
RETRIES = ("itl1=1000", "itl1=300 rshunt=1e9")

# Newton study: seeded random points, each an operating point of one cell under the bias,
# counted as converged or not at the deck's own options, without a retry
NEWTON_POINTS = 4000
NEWTON_SEED = 7
NEWTON_CELLS = [("lutra_buf_x1", s) for s in range(4)] + [("lutra_buf_x2", s) for s in range(4)] + \
    [("lutra_ef1", s) for s in range(4)] + [("lutra_ef2", s) for s in range(4)] + [("lutra_tail", 0)]
NEWTON = {"newton": "lutra_bias", "newton_before": "lutra_bias_before"}
NO_CONVERGENCE = re.compile(r"operating point could not be simulated|timestep too small", re.I)
for study_name in NEWTON:
    STUDIES[study_name] = ("newton.cir", None, [], [])


def newton_jobs(study_name):
    """The same seeded points for every bias: corner, temperature, VCC, trim and cell case."""
    generator = random.Random(NEWTON_SEED)
    jobs = []
    for index in range(NEWTON_POINTS):
        corner = generator.choice(sorted(CORNERS))
        temp = generator.choice([0, 27, 85, round(generator.uniform(0, 85), 1)])
        vcc = round(generator.uniform(3.42, 3.78), 3)
        trim = round(generator.uniform(-0.20, 0.20), 3)
        case = generator.randrange(len(NEWTON_CELLS))
        # number the runs through the state field, so that equal draws keep their own folders
        jobs.append((study_name, "newton.cir", corner, temp, vcc, trim, index * len(NEWTON_CELLS) + case))
    return jobs


def newton_text(bias, case):
    """Instances of the bias and of one cell in one logic state, for dut.inc."""
    cell, state = NEWTON_CELLS[case]
    lines = [f"X1 iref vb vcc 0 {bias}"]
    if cell == "lutra_tail":
        return "\n".join(lines + ["XQON vcc vcc t 0 npn13G2 Nx=1", "X2 t vb vcc 0 lutra_tail"]) + "\n"
    swing = 0.3 if state < 2 else 0.4
    high, low = ("0", f"{swing}") if state % 2 == 0 else (f"{swing}", "0")
    lines += [f"VA vcc a {high}", f"VAN vcc a_n {low}", f"X2 a a_n y y_n vb vcc 0 {cell}"]
    return "\n".join(lines) + "\n"


# transient decks that write wave.txt
WAVES = {"startup.cir", "startup_before.cir"}

# start-up: settling band of VB, late window, least live tail current
SETTLE_BAND = 0.01
LATE_S = 1e-6
LIVE_MA = 0.3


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


def top_instances(*paths):
    lines = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                lines.append(words)
    return lines


def load_text(cell, count):
    """Instances of the bias under test and of its VB load, for load.inc."""
    lines = ["* bias under test, fed through its own ammeter",
             "VSUPB vcc vcc_bias 0",
             f"X1 iref vb vcc_bias 0 {cell}",
             "* each tail fed through its own diode from VCC, the first through an ammeter",
             "VT vcc top1 0"]
    for number in range(1, count + 1):
        top = "top1" if number == 1 else "vcc"
        lines += [f"XQON{number} {top} {top} t{number} 0 npn13G2 Nx=1",
                  f"XT{number} t{number} vb vcc 0 lutra_tail"]
    return "\n".join(lines) + "\n"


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


def devices_of(paths, subckts):
    found = []
    for words in top_instances(*paths):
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


def ngspice(folder, deck, log_name):
    """Run one deck in its folder; return the process and whether it failed."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / log_name).write_text(log)
    return proc, proc.returncode != 0 or bool(re.search(r"^\s*error", log, re.I | re.M))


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
    sources = [folder / deck]
    if study in NEWTON:
        (folder / "dut.inc").write_text(newton_text(NEWTON[study], state % len(NEWTON_CELLS)))
        proc, failed = ngspice(folder, deck, "ngspice.log")
        if failed and not NO_CONVERGENCE.search(proc.stdout + proc.stderr):
            raise RunError(f"ngspice failed in {folder} for another reason than convergence")
        if not failed and "v(vb) =" not in proc.stdout:
            raise RunError(f"ngspice printed no VB in {folder}")
        return {"study": study, "corner": corner, "temp": temp, "vcc": vcc, "trim": trim, "states": [],
                "measures": {"converged": 0.0 if failed else 1.0, "case": float(state % len(NEWTON_CELLS))},
                "retried": []}
    if study in LOADED:
        (folder / "load.inc").write_text(load_text(*LOADED[study]))
        sources.append(folder / "load.inc")

    # run ngspice and keep its log
    proc, failed = ngspice(folder, deck, "ngspice.log")

    # Retry a failed operating point with more Newton steps, then with a 1 Gohm shunt on every
    # node. With these models ngspice misses about one operating point in 1,000 whatever
    # the bias, at isolated points, and a shunt of 1 nA per volt changes no reported figure.
    retried = []
    text = (folder / deck).read_text()
    for number, options in enumerate(RETRIES, 1):
        if not failed or LIMIT not in text or deck in WAVES:
            break
        (folder / f"retry{number}_{deck}").write_text(text.replace(LIMIT, options))
        proc, failed = ngspice(folder, f"retry{number}_{deck}", f"retry{number}.log")
        retried.append(f"{tag} ({options})")
    if failed:
        raise RunError(f"ngspice failed in {folder}")
    if not proc.stdout.strip():
        raise RunError(f"ngspice printed nothing in {folder}")

    # collect node voltages and device figures
    states, measures = parse_output(proc.stdout)
    if not states and not measures:
        raise RunError(f"no results parsed in {folder}")
    devices = devices_of(sources, subckts)
    result = {"study": study, "corner": corner, "temp": temp, "vcc": vcc, "trim": trim,
              "measures": measures, "states": [], "retried": retried}
    if deck in WAVES:
        if len(states) != 1:
            raise RunError(f"expected one operating point before the ramp in {folder}")
        op, states = states[0], []
        cell = LOADED[study][0]
        result["ramp"] = ramp_figures(read_wave(folder / "wave.txt"), op,
                                      [d for d in devices if d["cell"] == cell], folder)
    for values in states:
        try:
            table = device_table(values, devices)
        except KeyError as missing:
            raise RunError(f"{missing} missing from the output in {folder}")
        result["states"].append({"devices": table,
                                 "nodes": {k: v for k, v in values.items()
                                           if not k.startswith(("@", "n.", "q."))}})
    return result


def read_wave(path):
    """Columns of a wrdata file written with its vector names."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"ngspice wrote no {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0] != "time":
        raise RunError(f"{path} has no header line of vector names")
    names, columns = rows[0], [[] for _ in rows[0]]
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names):
            raise RunError(f"{path}:{number}: {len(words)} columns, {len(names)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise RunError(f"{path}:{number}: not a number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise RunError(f"{path} holds no waveform")
    return dict(zip(names, columns))


def wave_node(wave, node):
    if node in ("0", "gnd"):
        return [0.0] * len(wave["time"])
    key = f"v({node})"
    if key not in wave:
        raise RunError(f"the waveform has no {key}")
    return wave[key]


def ramp_figures(wave, op, devices, where=""):
    """Start-up time, end values and the largest Vce and Vbc of each device over the ramp."""
    for name in ("v(vb)", "i(vt)"):
        if name not in op or name not in wave:
            raise RunError(f"no {name} in the operating point or waveform {where}")
    times, vb = wave["time"], wave["v(vb)"]
    vb_op, tail_op = op["v(vb)"], op["i(vt)"]
    band = SETTLE_BAND * abs(vb_op)

    # take the last time that VB lies outside the band around its operating point
    outside = [time for time, value in zip(times, vb) if abs(value - vb_op) > band]
    settle = outside[-1] if outside else 0.0
    late = [value for time, value in zip(times, vb) if time >= times[-1] - LATE_S]
    starts = (abs(vb[-1] - vb_op) <= band and settle < times[-1] - LATE_S
              and 1e3 * tail_op > LIVE_MA and 1e3 * wave["i(vt)"][-1] > LIVE_MA)
    figures = {"vb_op": vb_op, "vb_end": vb[-1], "tail_ma": 1e3 * tail_op,
               "tail_end_ma": 1e3 * wave["i(vt)"][-1], "settle_s": settle,
               "late_pp_v": max(late) - min(late), "overshoot_v": max(vb) - vb_op,
               "starts": starts, "devices": {}}
    supply = wave_node(wave, "vcc")
    for device in devices:
        collector, base, emitter = (wave_node(wave, device[k]) for k in ("c", "b", "e"))
        vce = [c - e for c, e in zip(collector, emitter)]
        peak = vce.index(max(vce))
        figures["devices"][device_name(device["device"])] = {
            "vce": vce[peak], "vcc_at_vce": supply[peak], "ve_at_vce": emitter[peak],
            "vbc": max(b - c for b, c in zip(base, collector))}
    return figures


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


# tables for the VB load, start-up and step studies, in reStructuredText
def rst_table(header, rows):
    """A simple reStructuredText table, or no lines when there are no rows."""
    if not rows:
        return []
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule]


def run_name(result):
    return f"{point_name(result)}, {trim_name(result['trim'])}"


def trim_name(trim):
    return f"{100 * trim:+.0f} %" if trim else "0"


def loaded(results, circuit, count):
    return [r for r in results if r["study"] == f"{circuit}_{count}"]


def bias_rows(result, cell):
    return [row for state in result["states"] for row in state["devices"] if row["cell"] == cell]


def out_of_limits(row):
    return row["vce"] > LIMITS["vce"] or row["vbc"] > LIMITS["vbc"] or row["vcb"] > LIMITS["vcb"]


def worst_rows(results, cell):
    """Per device: the largest Vce, the largest and least Vbc, each with its run."""
    worst = {}
    for result in results:
        for row in bias_rows(result, cell):
            entry = worst.setdefault(device_name(row["device"]), {})
            for key, value, pick in (("vce", row["vce"], max), ("vbc", row["vbc"], max),
                                     ("vbc_min", row["vbc"], min)):
                if key not in entry or pick(value, entry[key][0]) != entry[key][0]:
                    entry[key] = (value, run_name(result))
    return worst


def load_limits_table(results):
    rows = []
    for circuit, cell in CIRCUITS.items():
        for count in TAILS:
            runs = loaded(results, circuit, count)
            if not runs:
                continue
            outside = sum(out_of_limits(row) for r in runs for row in bias_rows(r, cell))
            at_ends = sum(out_of_limits(row) for r in runs if r["trim"] in REPORT_TRIMS
                          for row in bias_rows(r, cell))
            for device, entry in worst_rows(runs, cell).items():
                cells = [circuit, count, device]
                for key, limit in (("vce", LIMITS["vce"]), ("vbc", LIMITS["vbc"])):
                    value, where = entry[key]
                    cells += [f"{value:+.3f}{'*' if value > limit else ''}", where]
                cells += [f"{entry['vbc_min'][0]:+.3f}", outside, at_ends]
                rows.append(cells)
    return rst_table(["circuit", "tails", "device", "Vce max (V)", "at", "Vbc max (V)", "at",
                      "Vbc min (V)", "outside", "outside at 0, +/-20 %"], rows)


def trim_range(runs, cell, points):
    """The trims around zero at which every device of a cell holds every limit, at these points."""
    if {r["trim"] for r in runs} != set(TRIMS):
        return "not run in steps"
    held = {}
    for result in runs:
        if (result["corner"], result["temp"], result["vcc"]) in points:
            held.setdefault(result["trim"], True)
            if any(out_of_limits(row) for row in bias_rows(result, cell)):
                held[result["trim"]] = False
    if not held.get(0.0):
        return "fails at zero trim"
    low = high = 0.0
    for trim in sorted((t for t in held if t < 0), reverse=True):
        if not held[trim]:
            break
        low = trim
    for trim in sorted(t for t in held if t > 0):
        if not held[trim]:
            break
        high = trim
    return f"{trim_name(low)} to {trim_name(high)}"


def tail_limits_table(results):
    """lutra_tail's QT under each bias circuit, and the trim range that the tails hold."""
    rows = []
    for circuit in CIRCUITS:
        for count in TAILS:
            runs = loaded(results, circuit, count)
            if not runs:
                continue
            entry = worst_rows(runs, "lutra_tail")["QT"]
            rows.append([circuit, count, f"{entry['vce'][0]:.3f}{'*' if entry['vce'][0] > LIMITS['vce'] else ''}",
                         entry["vce"][1], f"{entry['vbc'][0]:+.3f}{'*' if entry['vbc'][0] > LIMITS['vbc'] else ''}",
                         entry["vbc"][1], trim_range(runs, "lutra_tail", GROUPS["tt, slow"]),
                         trim_range(runs, "lutra_tail", GROUPS["mixed"])])
    return rst_table(["circuit", "tails", "QT Vce max (V)", "at", "QT Vbc max (V)", "at", "trim held, tt and slow",
                      "trim held, mixed"], rows)


def tail_of(result):
    return ic_of(result["states"][0], "xt1.xqt")


def tail_error_rows(results, circuit):
    """Tail current under one and thirty tails at every point, at zero trim and the worst trim."""
    rows = []
    single, many = loaded(results, circuit, 1), loaded(results, circuit, 30)
    for point in ALL_POINTS:
        errors = []
        for one in single:
            if (one["corner"], one["temp"], one["vcc"]) != point:
                continue
            other = find(many, f"{circuit}_30", *point, one["trim"])
            if other is None:
                raise RunError(f"no thirty-tail run of {circuit} at {point_name(one)}, {trim_name(one['trim'])}")
            errors.append((one["trim"], tail_of(one), tail_of(other)))
        if not errors:
            continue
        zero = next(e for e in errors if e[0] == 0.0)
        worst = max(errors, key=lambda e: abs(e[2] / e[1] - 1))
        rows.append([point[0], point[1], f"{point[2]:.2f}", f"{zero[1]:.4f}", f"{zero[2]:.4f}",
                     f"{100 * (zero[2] / zero[1] - 1):+.2f}", f"{100 * (worst[2] / worst[1] - 1):+.2f}",
                     trim_name(worst[0])])
    return rows


def tail_error_table(results):
    lines = []
    for circuit in ("load", "before", "rail"):
        rows = tail_error_rows(results, circuit)
        if rows:
            lines += [f"{circuit}:"] + rst_table(
                ["corner", "T (C)", "VCC", "1 tail (mA)", "30 tails (mA)", "error (%)",
                 "worst error (%)", "at trim"], rows) + [""]
    return lines


def supply_table(results):
    rows = []
    for circuit in CIRCUITS:
        for count in TAILS:
            runs = loaded(results, circuit, count)
            if not runs:
                continue
            currents = [(1e3 * s["nodes"]["vsupb#branch"], r) for r in runs for s in r["states"]]
            low, high = min(currents, key=lambda c: c[0]), max(currents, key=lambda c: c[0])
            rows.append([circuit, count, f"{low[0]:.3f}", run_name(low[1]), f"{high[0]:.3f}", run_name(high[1])])
    return rst_table(["circuit", "tails", "least (mA)", "at", "most (mA)", "at"], rows)


def reference_table(results):
    rows = []
    for circuit in ("load", "before"):
        result = find(results, f"{circuit}_1", *NOMINAL, 0.0)
        if result is None:
            continue
        state = result["states"][0]
        nodes = state["nodes"]
        rows.append([circuit, f"{ic_of(state, 'x1.xqd'):.4f}", f"{ic_of(state, 'x1.xqa') * 1e3:.2f}",
                     f"{nodes['x1.n1'] - nodes['iref']:.4f}", f"{tail_of(result):.4f}", f"{nodes['vb']:.4f}"])
    return rst_table(["circuit", "QD (mA)", "QA (uA)", "Vbe QA (V)", "tail (mA)", "VB (V)"], rows)


def startup_table(results):
    rows = []
    for point in RAMP_POINTS:
        cells = [point[0], point[1], f"{point[2]:.2f}"]
        for study in ("startup_1", "startup_30", "startup_before_1", "startup_before_30"):
            result = find(results, study, *point, 0.0)
            if result is None:
                cells.append("not run")
                continue
            ramp = result["ramp"]
            cells.append(f"{1e6 * ramp['settle_s']:.2f}" if ramp["starts"] else "no start")
        rows.append(cells)
    return rst_table(["corner", "T (C)", "VCC", "1 tail (us)", "30 tails (us)", "before, 1 (us)",
                      "before, 30 (us)"], rows)


def ramp_table(results):
    rows = []
    for prefix, circuit in (("startup_", "load"), ("startup_before_", "before")):
        for count in TAILS:
            peaks = {}
            for result in (r for r in results if r["study"] == f"{prefix}{count}"):
                for device, figures in result["ramp"]["devices"].items():
                    entry = peaks.setdefault(device, {})
                    for key in ("vce", "vbc"):
                        if key not in entry or figures[key] > entry[key][0]:
                            entry[key] = (figures[key], point_name(result), figures)
            for device, entry in peaks.items():
                at_peak = entry["vce"][2]
                rows.append([circuit, count, device, f"{entry['vce'][0]:.3f}", entry["vce"][1],
                             f"{at_peak['vcc_at_vce']:.2f}", f"{1e3 * at_peak['ve_at_vce']:.1f}",
                             f"{entry['vbc'][0]:+.3f}", entry["vbc"][1]])
    return rst_table(["circuit", "tails", "device", "Vce peak (V)", "at", "VCC then (V)", "emitter then (mV)",
                      "Vbc peak (V)", "at"], rows)


def startup_end_table(results):
    rows = []
    for count in TAILS:
        runs = [r for r in results if r["study"] == f"startup_{count}"]
        if not runs:
            continue
        moved = max(abs(r["ramp"]["vb_end"] - r["ramp"]["vb_op"]) for r in runs)
        late = max(r["ramp"]["late_pp_v"] for r in runs)
        over = max(r["ramp"]["overshoot_v"] for r in runs)
        rows.append([count, f"{1e3 * moved:.3f}", f"{1e3 * late:.3f}", f"{1e3 * over:.2f}"])
    return rst_table(["tails", "VB at 6 us from its operating point (mV)", "VB peak to peak, 5 to 6 us (mV)",
                      "VB above its operating point (mV)"], rows)


def newton_table(results):
    rows = []
    for study_name, bias in NEWTON.items():
        runs = [r for r in results if r["study"] == study_name]
        if not runs:
            continue
        missed = [r for r in runs if not r["measures"]["converged"]]
        where = "; ".join(f"{NEWTON_CELLS[int(r['measures']['case'])][0]} state {NEWTON_CELLS[int(r['measures']['case'])][1]}, "
                          f"{run_name(r)}" for r in missed) or "none"
        rows.append([bias, len(runs), len(missed), where])
    return rst_table(["bias", "points", "not converged", "where"], rows)


def step_table(results):
    rows = []
    for count in TAILS:
        for result in (r for r in results if r["study"] == f"step_{count}"):
            m = result["measures"]
            rise = m["vb_high"] - m["vb_low"]
            fall = m["vb_high"] - m["vb_back"]
            if rise <= 0 or fall <= 0:
                raise RunError(f"the trim step does not move VB at {point_name(result)}")
            rows.append([count, result["corner"], result["temp"], f"{result['vcc']:.2f}", f"{1e3 * rise:.1f}",
                         f"{100 * (m['vb_peak'] - m['vb_high']) / rise:.1f}",
                         f"{100 * (m['vb_back'] - m['vb_dip']) / fall:.1f}"])
    return rst_table(["tails", "corner", "T (C)", "VCC", "step (mV)", "overshoot up (%)",
                      "overshoot down (%)"], rows)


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
        if study in NEWTON:
            jobs += newton_jobs(study)
            print(f"queued {study} ({deck}): {NEWTON_POINTS} runs", flush=True)
            continue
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
                    results[-1]["retried"] += result["retried"]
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
                        ("lutra_bias devices under a VB load, * marks a broken limit", load_limits_table),
                        ("tail current with one and thirty tails", tail_error_table),
                        ("lutra_tail under each bias circuit, * marks a broken limit", tail_limits_table),
                        ("lutra_bias supply current", supply_table),
                        ("reference at tt, 27 C, 3.6 V, one tail", reference_table),
                        ("start-up time from the supply ramp", startup_table),
                        ("start-up end values", startup_end_table),
                        ("largest Vce and Vbc during the ramp", ramp_table),
                        ("VB after a trim step with 10 pF on VB", step_table),
                        ("operating points that converge at itl1=300, without a retry", newton_table)):
        try:
            lines = make(results)
        except RunError as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1
        if len(lines) > 1:
            summary += [title, *lines, ""]
    retried = [f"{r['study']}/{tag}" for r in results for tag in r["retried"]]
    summary += [f"operating points retried: {len(retried)}", *retried, ""]
    (outdir / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    print(f"wrote {outdir / 'results.json'} and {outdir / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
