#!/usr/bin/env python3
# Latch sizing study runner

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from lutra import dcop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = ROOT / "cells"
LIMITS_FILE = ROOT / "signoff" / "lutra.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# clock level of each latch, and the follower slice that makes it from L0
LATCHES = {
    "ecl": {"cell": "lutra_latch_ecl", "clock": "vdd-vbe_ef", "follower": "lutra_ef1",
            "wrapper": "lutra_latch_ecl_ef1", "level": "l1", "internal": []},
    "e2cl": {"cell": "lutra_latch_e2cl", "clock": "vdd-2*vbe_ef", "follower": "lutra_ef2",
             "wrapper": "lutra_latch_e2cl_ef2", "level": "l2", "internal": ["DF", "DF_N", "QF", "QF_N"]},
}
CORNER_NAMES = ("tt", "slow")
TRIMS = (-20, -15, -10, -5, 0, 5, 10, 15, 20)
REPORT_TRIMS = (-20, 0, 20)
AMPLITUDES = (0.3, 0.4)
GROUPS = ("transparent", "hold_1", "hold_0")
# a held value needs 100 mV of Q - Q_N, half of this, to tell it from the balanced point
BALANCED_MARGIN = 0.2
NOMINAL = "typ,typ,27,3.6"

# ECL headroom and clock-pair variants, as instance parameter changes
VARIANTS = {
    "diode_8_clock_1": {"XQH": {"Nx": 8}, "XQC1": {"Nx": 1}, "XQC2": {"Nx": 1}},
    "diode_16_clock_1": {"XQH": {"Nx": 16}, "XQC1": {"Nx": 1}, "XQC2": {"Nx": 1}},
    "diode_8_clock_2": {"XQH": {"Nx": 8}, "XQC1": {"Nx": 2}, "XQC2": {"Nx": 2}},
    "diode_16_clock_2": {"XQH": {"Nx": 16}, "XQC1": {"Nx": 2}, "XQC2": {"Nx": 2}},
}

# transient timing: clock half period, edges (0 to 100 %), setup and hold search
HALF_PERIOD = 100e-12
EDGE = 10e-12
SEARCH_BOUND = 80e-12
SEARCH_STEPS = 14
WIRING_F = 6e-15
DIVIDER_RATES_GHZ = (20, 30, 40, 50, 60, 70, 80, 90, 100)
DIVIDER_AMPLITUDES = (0.15, 0.10)
DIVIDER_WARMUP, DIVIDER_CYCLES = 8, 24
SELF_OSCILLATION_STOP = 3e-9


class RunError(Exception):
    pass


# corners and headers
def corners():
    """tt and slow from the locked limits file: sections, temperature, supply and vbe_ef."""
    data = tomllib.loads(LIMITS_FILE.read_text())
    found = {}
    for corner in data.get("corner", []):
        if corner["name"] in CORNER_NAMES:
            found[corner["name"]] = {
                "hbt": corner.get("hbt", "typ"), "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                "temp": corner["temp"], "vdd": corner["vdd"], "vbe_ef": corner["params"]["vbe_ef"]}
    missing = [name for name in CORNER_NAMES if name not in found]
    if missing:
        raise RunError(f"{LIMITS_FILE} has no corner {', '.join(missing)}")
    return found


def header_text(name, corner, kit):
    models = Path(kit) / MODELS
    return (f"* {name}\n"
            f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}\n"
            f".lib {models}/cornerRES.lib res_{corner['res']}\n"
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}\n"
            f".option seed=1\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
            f".param vbe_ef={corner['vbe_ef']}\n")


# netlists
def subckt_block(text, cell):
    block, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(block) + "\n"
    raise RunError(f"no .subckt {cell}")


def latch_text(latch, variant=None):
    """The latch schematic, with a variant's instance parameters set."""
    text = (CELLS / f"{LATCHES[latch]['cell']}.spice").read_text()
    for name, parameters in (VARIANTS[variant] if variant else {}).items():
        pattern = re.compile(rf"^({re.escape(name)}\s.*)$", re.M)
        match = pattern.search(text)
        if not match:
            raise RunError(f"variant {variant}: no instance {name}")
        line = match.group(1)
        for key, value in parameters.items():
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
            if count != 1:
                raise RunError(f"variant {variant}: {name} has no {key}")
        text = text[:match.start()] + line + text[match.end():]
    return text


def wired_text(latch, text):
    """The latch with lumped wiring on its internal signal nets."""
    lines = text.splitlines()
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    caps = [f"CW{net} {net} VEE {WIRING_F * 1e15:g}f" for net in LATCHES[latch]["internal"]]
    return "\n".join(lines[:ends] + caps + lines[ends:]) + "\n"


def follower_netlist(latch):
    """Wrapper, follower and latch in one file, because lutra.dcop flattens one file."""
    info = LATCHES[latch]
    wrappers = (HERE / "followers.spice").read_text()
    follower = (CELLS / f"{info['follower']}.spice").read_text()
    return subckt_block(wrappers, info["wrapper"]) + "\n" + follower + "\n" + latch_text(latch)


# static states
def state_texts(latch, group, amplitude, follower=False):
    """lutra.dcop states of one group: both data values at one amplitude of data and clock."""
    high = "vdd" if follower else LATCHES[latch]["clock"]
    clock_high = group == "transparent"
    texts = []
    for data in (1, 0):
        d, d_n = ("vdd", f"vdd-{amplitude}") if data else (f"vdd-{amplitude}", "vdd")
        clk, clk_n = (high, f"{high}-{amplitude}") if clock_high else (f"{high}-{amplitude}", high)
        texts.append(f"D={d},D_N={d_n},CLK={clk},CLK_N={clk_n}")
    return texts


def group_states(latch, group, follower=False):
    return [text for amplitude in AMPLITUDES for text in state_texts(latch, group, amplitude, follower)]


def expected_q(group, state_text):
    """+1 for Q high, -1 for Q low."""
    if group == "hold_1":
        return 1
    if group == "hold_0":
        return -1
    return 1 if state_text.startswith("D=vdd,") else -1


# start values of lutra_bias nets at zero trim and 3.42 V, interpolated in temperature
BIAS_START = {0: {"xbias.g": 1.93, "xbias.n1": 1.51, "xbias.hc": 1.67, "iref": 0.72},
              27: {"xbias.g": 1.85, "xbias.n1": 1.58, "xbias.hc": 1.75, "iref": 0.82},
              85: {"xbias.g": 1.70, "xbias.n1": 1.72, "xbias.hc": 1.91, "iref": 1.02}}
THERMAL_START = 1.0
# thermal resistance of an npn13G2 of Nx = 1, from QD of lutra_bias (3.9 K at 0.36 mW, 85 C)
THERMAL_K_PER_W = 10.8e3
# in a stored value the storage pair and the other clock transistor carry what the data pair
# and the first clock transistor carried while transparent
HELD_DEVICE = {"xqs1": "xqd1", "xqs2": "xqd2", "xqc2": "xqc1", "xqd1": None, "xqd2": None, "xqc1": None}

# inner nets of a stored value, taken from the transparent solution: the storage pair's emitter
# SS sits where the data pair's SD sat, and the nets that float (SD, X, X_N) are left free
HELD_FROM = {
    "ecl": {"ss": "sd", "sc": "sc", "tc": "tc", "te": "te"},
    "e2cl": {"ss": "sd", "sc": "sc", "te": "te", "qf": "qf", "qf_n": "qf_n"},
}


# nets dropped from a stored value's nodeset and a shift of its low output (V), tried in this
# order until the value holds
INNER = ("ss", "sc", "te", "tc", "qf", "qf_n")
FALLBACKS = (((), 0.0), ((), 0.025), ((), -0.025), ((), 0.05), (("qf_n",), 0.0), (("ss",), 0.0),
             (("sc",), 0.0), (("te",), 0.0), (("qf",), 0.0), (("tc",), 0.0), ((), 0.075), (INNER, 0.0),
             (INNER, 0.025), (INNER, 0.05))


class WrongValue(RunError):
    pass


def bias_start(temp):
    marks = sorted(BIAS_START)
    low = max([mark for mark in marks if mark <= temp] or [marks[0]])
    high = min([mark for mark in marks if mark >= temp] or [marks[-1]])
    share = 0.0 if high == low else (temp - low) / (high - low)
    return {net: BIAS_START[low][net] + share * (BIAS_START[high][net] - BIAS_START[low][net])
            for net in BIAS_START[low]}


def fixture_text(job, devices):
    """lutra_bias with a nodeset, which for a stored value also sets the output and inner nets.

    Without start values every point at 85 C fails its first Newton steps (the self-heating of
    the HBT model runs into NaN), and gmin stepping then ends on either stored value or on the
    balanced point, whatever the nodeset says. The lutra_bias nets and the thermal node t of
    every npn13G2 therefore get start values too. Rough start values on Q and Q_N alone also let
    Newton end on the balanced point at some points, so a stored value starts from the voltages
    of the transparent solution at the same point and trim. Nets that a follower drives (VB, DF,
    DF_N, L1, L2) and nets that float on an off pair are left out, because setting them brings
    the NaN back.
    """
    values = {f"{path}.t": THERMAL_START for path in devices}
    values.update(job["bias"] if "bias" in job else bias_start(job["temp"]))
    values.update(job.get("start", {}))
    settings = " ".join(f"v({node})={value:.4f}" for node, value in values.items())
    return (CELLS / "lutra_bias.spice").read_text() + f"\n.nodeset {settings}\n"


BIAS_DECK = """* lutra_bias alone, for start values
.include header.spice
.include lutra_bias.spice
VCC vcc 0 {{vdd}}
ITRIM 0 iref {trim:.6e}
XBIAS iref vb vcc 0 lutra_bias
.control
set num_threads=1
op
print all
.endc
.end
"""


def bias_solution(job, trim):
    """Node voltages of lutra_bias alone at the job's point and one trim, thermal nodes included.

    VB is left out of the start values, because the tails load it and setting it brings the NaN back.
    """
    point = dcop.parse_point(job["points"][0])
    folder = job["folder"].parent / f"bias_trim{trim:+d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / SPICEINIT, folder / ".spiceinit")
    (folder / "header.spice").write_text(dcop.rewrite_header(job["header"], point))
    shutil.copy(CELLS / "lutra_bias.spice", folder / "lutra_bias.spice")
    (folder / "bias.cir").write_text(BIAS_DECK.format(trim=trim / 100 * dcop.REFERENCE_A))
    env = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.run(["ngspice", "-b", "bias.cir"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(process.stdout + process.stderr)
    values = {}
    for line in process.stdout.splitlines():
        match = re.match(r"^(xbias\.[\w.]+|iref)\s+=\s+([-+0-9.eE]+)$", line.strip())
        if match and not match.group(1).endswith(".dt") and not match.group(1).endswith(".s1"):
            values[match.group(1)] = float(match.group(2))
    if process.returncode != 0 or "xbias.g" not in values:
        raise RunError(f"lutra_bias alone gave no solution in {folder}")
    return values


def device_paths(job, netlist):
    """Instance paths of every npn13G2 of the deck, as lutra.dcop and lutra_bias name them."""
    subckts = dcop.read_subckts(netlist)
    _, ports, _ = subckts[job["cell"].lower()]
    drives = dcop.parse_state(job["states"][0]).drives
    nets = {port.lower(): dcop.node_of(port, drives) for port in ports}
    paths = [device.path for device in dcop.devices_of(subckts, job["cell"], "xdut", "", nets)]
    bias = dcop.read_subckts(CELLS / "lutra_bias.spice")
    return paths + [device.path for device in dcop.devices_of(bias, "lutra_bias", "xbias", "", {})]


def held_start(job, source):
    """Nodeset of a stored value from the transparent run that drove the same value."""
    prefix = "xdut.xlatch" if job["follower"] else "xdut"
    nodes, powers = source["nodes"], source["powers"]
    start = {"open_q": nodes["v(open_q)"], "open_q_n": nodes["v(open_q_n)"]}
    for net, origin in HELD_FROM[job["latch"]].items():
        start[f"{prefix}.{net}"] = nodes[f"v({prefix}.{origin})"]

    # heat of each device, which the first Newton steps need near its final value
    for path, (power, nx) in powers.items():
        name = path.rsplit(".", 1)[-1]
        origin = HELD_DEVICE.get(name, name)
        heat = 0.0 if origin is None else powers[path.rsplit(".", 1)[0] + "." + origin][0]
        start[f"{path}.t"] = heat * THERMAL_K_PER_W / nx
    return start


# operating points through lutra.dcop
def run_dcop(job, jobs):
    """One lutra.dcop invocation, then every device record of its runs."""
    folder = job["folder"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist, fixture, header = folder / "netlist.spice", folder / "fixture.spice", folder / "header.spice"
    netlist.write_text(job["netlist"])
    fixture.write_text(fixture_text(job, device_paths(job, netlist)))
    header.write_text(job["header"])
    command = [sys.executable, "-m", "lutra.dcop", "--cell", job["cell"], "--netlist", str(netlist),
               "--fixture", str(fixture), "--header", str(header), "--corner", job["corner"],
               "--out", str(folder / "dcop"), "--jobs", str(jobs)]
    command += [word for state in job["states"] for word in ("--state", state)]
    command += [word for trim in job["trims"] for word in ("--trim", str(trim))]
    command += [word for point in job["points"] for word in ("--point", point)]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "dcop.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        last = (process.stderr.strip().splitlines() or ["no message"])[-1]
        raise RunError(f"lutra.dcop failed in {folder}: {last}")
    return collect(job, netlist)


def collect(job, netlist):
    """Device records and node voltages of every run of one invocation, the held value checked."""
    subckts = dcop.read_subckts(netlist)
    _, ports, _ = subckts[job["cell"].lower()]
    states = [dcop.parse_state(text) for text in job["states"]]
    nets = {port.lower(): dcop.node_of(port, states[0].drives) for port in ports}
    devices = dcop.devices_of(subckts, job["cell"], "xdut", "", nets)
    points = [dcop.parse_point(point) for point in job["points"]]
    records, levels = [], []
    for run in dcop.plan(points, job["trims"], states):
        folder = job["folder"] / "dcop" / "runs" / run.tag
        deck = (folder / "dcop.cir").read_text()
        probes = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
        log = (folder / "ngspice.log").read_text()
        values = dcop.read_op(log, probes)
        where = {"latch": job["latch"], "study": job["study"], "header": job["corner"], "group": job["group"],
                 "hbt": run.point.hbt, "res": run.point.res, "temp": run.point.temp, "vdd": run.point.vdd,
                 "trim": run.trim_pct, "state": job["states"][run.state], "index": run.state}

        # check the value on Q against the one the state asks for
        difference = values["v(open_q)"] - values["v(open_q_n)"]
        right = expected_q(job["group"], job["states"][run.state])
        if not measure.stores(difference, right, BALANCED_MARGIN):
            raise WrongValue(f"{job['latch']} holds Q - Q_N = {difference * 1e3:.0f} mV at {run.label} "
                           f"({job['group']}), the state asks for {'+' if right > 0 else '-'}")
        level = {"q": values["v(open_q)"], "q_n": values["v(open_q_n)"],
                 "stepping": bool(re.search(r"gmin stepping|source stepping", log)),
                 "nodes": {key: value for key, value in values.items() if key.startswith("v(")}, "powers": {}}
        for port in ("clk", "clk_n"):
            key = f"v(xdut.{LATCHES[job['latch']]['level']}{port[3:]})"
            if key in values:
                level[port] = values[key]
        levels.append(dict(where, **level))
        for device in devices:
            volts = {node: 0.0 if node in dcop.GROUND else values[f"v({node})"]
                     for node in (device.collector, device.base, device.emitter)}
            current = values[device.current_probe.lower()]
            level["powers"][device.path] = (max(0.0, current * (volts[device.collector] - volts[device.emitter])),
                                            device.nx)
            records.append(dict(where, device=device.name, nx=device.nx,
                                vce=volts[device.collector] - volts[device.emitter],
                                vbc=volts[device.base] - volts[device.collector],
                                ic_ma=current * 1e3, ic_nx_ma=abs(current) * 1e3 / device.nx))
    return records, levels


def dcop_jobs(study, out, headers, latches, trims, follower=False, variant=None, points=None, names=CORNER_NAMES):
    """Transparent invocations, one per latch, corner header and point over every trim."""
    jobs = []
    for latch in latches:
        netlist = follower_netlist(latch) if follower else latch_text(latch, variant)
        cell = LATCHES[latch]["wrapper"] if follower else LATCHES[latch]["cell"]
        tag = f"{latch}_{variant}" if variant else latch
        for corner in names:
            chosen = points or [f"{point.hbt},{point.res},{point.temp:g},{point.vdd:g}"
                                for point in dcop.points_of(headers[corner])]
            for point in chosen:
                jobs.append({"study": study, "latch": latch, "cell": cell, "corner": corner, "group": "transparent",
                             "netlist": netlist, "header": headers[corner], "trims": list(trims),
                             "states": group_states(latch, "transparent", follower), "points": [point],
                             "temp": float(point.split(",")[2]), "variant": variant, "follower": follower,
                             "folder": out / study / tag / corner / point.replace(",", "_") / "transparent"})
    return jobs


def held_jobs(transparent_jobs, levels):
    """Stored-value invocations, one per transparent invocation, group, trim and state.

    Each state starts from the transparent run that drove the same value at the same amplitude.
    """
    by_run = {(level["folder"], level["trim"], level["index"]): level for level in levels}
    solutions = {}
    jobs = []
    for source in transparent_jobs:
        for group in ("hold_1", "hold_0"):
            states = group_states(source["latch"], group, source["follower"])
            for trim in source["trims"]:
                for index, state in enumerate(states):
                    origin = (index // 2) * 2 + (0 if group == "hold_1" else 1)
                    job = dict(source, group=group, trims=[trim], states=[state],
                               folder=source["folder"].parent / f"{group}_trim{trim:+d}_state{index + 1}")
                    job["start"] = held_start(job, by_run[(str(source["folder"]), trim, origin)])
                    key = (str(source["folder"]), trim)
                    if key not in solutions:
                        solutions[key] = bias_solution(job, trim)
                    job["bias"] = solutions[key]
                    jobs.append(job)
    return jobs


def run_invocations(jobs, cores):
    """Every invocation side by side, one ngspice run at a time each; returns records and levels.

    A stored value that Newton does not keep, or whose run fails, is run again with fewer nets
    in its nodeset, in the fixed order of FALLBACKS, because which start value tips the first
    Newton steps into NaN varies from point to point. Every run is still checked for the value
    it holds.
    """
    def work(job):
        trials = FALLBACKS if "start" in job else (((), 0.0),)
        for number, (dropped, shift) in enumerate(trials):
            attempt = dict(job)
            if "start" in job:
                low = "open_q_n" if job["group"] == "hold_1" else "open_q"
                attempt["start"] = {node: value + (shift if node == low else 0.0)
                                    for node, value in job["start"].items()
                                    if node.rsplit(".", 1)[-1] not in dropped}
            try:
                found, seen = run_dcop(attempt, 1)
                break
            except RunError as error:
                if "start" not in job:
                    raise
                if number == len(trials) - 1:
                    return [], [], str(error)
        for level in seen:
            level["folder"] = str(job["folder"])
            level["fallback"] = number
        return found, seen, None

    records, levels, missed = [], [], []
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        for number, (found, seen, error) in enumerate(pool.map(work, jobs), 1):
            records += found
            levels += seen
            if error:
                missed.append(error)
            if number % 50 == 0 or number == len(jobs):
                print(f"  {number} of {len(jobs)} invocations", flush=True)
    return records, levels, missed


def operating_points(transparent_jobs, cores, stored=True):
    """Transparent runs first, then the stored values that start from them."""
    records, levels, missed = run_invocations(transparent_jobs, cores)
    if missed:
        raise RunError(f"{len(missed)} transparent runs hold the wrong value, the first: {missed[0]}")
    if not stored:
        return records, levels, []
    held = held_jobs(transparent_jobs, levels)
    print(f"  {len(held)} stored-value invocations", flush=True)
    more_records, more_levels, missed = run_invocations(held, cores)
    for level in levels + more_levels:
        level.pop("nodes", None)
        level.pop("powers", None)
    return records + more_records, levels + more_levels, missed


# transient runs
def run_deck(deck, folder, spiceinit, point, stimulus, netlists):
    """One ngspice run of a deck in its own folder; returns the waveform table."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "netlist").mkdir(parents=True)
    shutil.copy(HERE / deck, folder / deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "point.inc").write_text(point)
    (folder / "stimulus.inc").write_text(stimulus)
    for name, text in netlists.items():
        (folder / "netlist" / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RunError(f"ngspice failed on {deck} in {folder} (exit {process.returncode}); see ngspice.log")
    try:
        return measure.read_table(folder / "wave.txt")
    except MeasureError as error:
        raise RunError(str(error)) from None


def pwl(name, node, events, low, high, start_high, ramp=EDGE):
    """A PWL source between two level expressions with straight ramps; events are ramp start times."""
    level = start_high
    points = [f"0 {{{high if level else low}}}"]
    for when in events:
        points.append(f"{when * 1e12:.4f}p {{{high if level else low}}}")
        level = not level
        points.append(f"{(when + ramp) * 1e12:.4f}p {{{high if level else low}}}")
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


def levels_of(latch):
    clock = LATCHES[latch]["clock"]
    return {"clk_high": clock, "clk_low": f"{clock}-0.3", "d_high": "vdd", "d_low": "vdd-0.3"}


def stimulus(latch, clock_events, data_events, data_start, clock_ramp=EDGE):
    """Clock and data sources: the clock starts high, each event list gives ramp starts."""
    level = levels_of(latch)
    return (pwl("VCLK", "clk", clock_events, level["clk_low"], level["clk_high"], True, clock_ramp)
            + pwl("VCLKN", "clk_n", clock_events, level["clk_low"], level["clk_high"], False, clock_ramp)
            + pwl("VD", "d", data_events, level["d_low"], level["d_high"], data_start)
            + pwl("VDN", "d_n", data_events, level["d_low"], level["d_high"], not data_start))


def point_text(header, tstop, load=10e-15):
    return header + f".param tstop={tstop * 1e12:.3f}p\n.param cload={load * 1e15:g}f\n"


# function run: clock ramps every half period from 100 ps, data moves inside both phases
FUNCTION_CLOCK = [k * HALF_PERIOD for k in range(1, 8)]
FUNCTION_DATA = [130e-12, 330e-12, 630e-12]
FUNCTION_STOP = 800e-12
# (sample time, Q expected): hold, capture, hold, capture, hold, transparent, hold
FUNCTION_CHECKS = [(195e-12, -1), (295e-12, 1), (395e-12, 1), (495e-12, -1), (595e-12, -1), (695e-12, 1),
                   (795e-12, 1)]


def function_run(latch, corner, header, spiceinit, out):
    folder = out / "tran" / latch / corner / "function"
    table = run_deck(f"tran_{latch}.cir", folder, spiceinit, point_text(header, FUNCTION_STOP),
                     stimulus(latch, FUNCTION_CLOCK, FUNCTION_DATA, False),
                     {"lutra_bias.spice": (CELLS / "lutra_bias.spice").read_text(), "latch.spice": latch_text(latch)})
    times = table["time"]
    difference = [q - q_n for q, q_n in zip(table["v(q)"], table["v(q_n)"])]
    full = measure.value_at(times, difference, 295e-12)
    checks = []
    for when, right in FUNCTION_CHECKS:
        value = measure.value_at(times, difference, when)
        checks.append({"time_ps": when * 1e12, "q_minus_q_n_mv": value * 1e3, "expected": right,
                       "right": measure.stores(value, right, abs(full))})
    figures = {"latch": latch, "corner": corner, "checks": checks, "full_v": abs(full),
               "works": all(check["right"] for check in checks),
               "swing_q_mv": measure.output_swing(table, "v(q)", 295e-12, 195e-12) * 1e3,
               "swing_q_n_mv": measure.output_swing(table, "v(q_n)", 195e-12, 295e-12) * 1e3}

    # clock to output at the capture edges (ramps start at 200 ps and 400 ps), data to output at 630 ps
    for edge, name in ((200e-12, "q_rise"), (400e-12, "q_fall")):
        for output in ("v(q)", "v(q_n)"):
            key = f"clk_to_{'q' if output == 'v(q)' else 'q_n'}_{name}_ps"
            figures[key] = measure.clock_to_output(table, edge, edge - 5e-12, edge + 90e-12, output) * 1e12
    data = [p - n for p, n in zip(table["v(d)"], table["v(d_n)"])]
    start = measure.first_crossing(times, data, 0.0, True, 620e-12, what="D - D_N")
    level, rising = measure.midpoint(times, table["v(q)"], 625e-12, 695e-12)
    figures["d_to_q_rise_ps"] = (measure.first_crossing(times, table["v(q)"], level, rising, start, what="Q")
                                 - start) * 1e12
    return figures


# setup and hold: the clock falls at CAPTURE; the verdict is read before the next rising edge
CAPTURE = 200e-12
VERDICT = CAPTURE + 180e-12


def capture_run(latch, corner, header, spiceinit, folder, right, offset, kind, full):
    """One run that moves D at an offset from the falling clock; True when Q stores the right value."""
    clock_middle = CAPTURE + EDGE / 2
    if kind == "setup":
        data_middle, start = clock_middle - offset, right < 0
    else:
        data_middle, start = clock_middle + offset, right > 0
    text = stimulus(latch, [CAPTURE, CAPTURE + 2 * HALF_PERIOD], [data_middle - EDGE / 2], start)
    table = run_deck(f"tran_{latch}.cir", folder, spiceinit, point_text(header, VERDICT + 5e-12), text,
                     {"lutra_bias.spice": (CELLS / "lutra_bias.spice").read_text(), "latch.spice": latch_text(latch)})
    difference = [q - q_n for q, q_n in zip(table["v(q)"], table["v(q_n)"])]
    return measure.stores(measure.value_at(table["time"], difference, VERDICT), right, full)


def search(latch, corner, header, spiceinit, out, kind, right, full):
    folder = out / "tran" / latch / corner / f"{kind}_{'1' if right > 0 else '0'}"
    count = [0]

    def test(offset):
        count[0] += 1
        return capture_run(latch, corner, header, spiceinit, folder / f"step{count[0]:02d}", right, offset, kind, full)

    try:
        value = measure.bisect(test, SEARCH_BOUND, -SEARCH_BOUND, SEARCH_STEPS)
    except MeasureError as error:
        raise RunError(f"{kind} search of {latch} at {corner}, right value {right:+d}: {error}") from None
    return {"latch": latch, "corner": corner, "kind": kind, "right": right, "value_ps": value * 1e12,
            "runs": count[0], "resolution_ps": 2 * SEARCH_BOUND / 2 ** SEARCH_STEPS * 1e12}


# clock kick: the clock falls through its 50 % point at KICK_CLOCK with the data low, so Q is
# the low output; the data moves to the other value at KICK_FLIP and the hold is read at the end
KICK_EDGES = (2e-12, 5e-12, 10e-12)
KICK_LOAD = 2e-15
KICK_CLOCK = 100e-12
KICK_FROM = 90e-12
KICK_FLIP = 150e-12
KICK_STOP = 400e-12
# the deck's own reading of the peak must agree with the runner's to this
KICK_AGREEMENT = 0.5e-3
# the E2CL latch without its emitter bridge, for comparison
NO_BRIDGE = ("XRKA", "XRKB", "XRKC")


def without(text, names):
    """A netlist with some instances left out; every one of them must be there."""
    lines = text.splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0] in names)]
    if len(lines) - len(kept) != len(names):
        raise RunError(f"the netlist lacks some of {', '.join(names)}")
    return "\n".join(kept) + "\n"


def kick_run(latch, corner, header, spiceinit, out, netlist_name, netlist_text, edge):
    """Clock kick on the low output after the falling clock, and the swing held with the data moved."""
    ramp = edge / 0.6
    folder = out / "kick" / latch / corner / f"{netlist_name}_{edge * 1e12:g}ps"
    text = stimulus(latch, [KICK_CLOCK - ramp / 2], [KICK_FLIP], False, clock_ramp=ramp)
    table = run_deck(f"kick_{latch}.cir", folder, spiceinit, point_text(header, KICK_STOP, KICK_LOAD), text,
                     {"lutra_bias.spice": (CELLS / "lutra_bias.spice").read_text(), "latch.spice": netlist_text})
    times, low, high = table["time"], table["v(q)"], table["v(q_n)"]
    kick = measure.clock_kick(times, low, high, KICK_FROM, KICK_FLIP)

    # the deck's own peak of Q
    found = re.search(r"^low_peak = (\S+)", (folder / "ngspice.log").read_text(), re.M)
    if not found:
        raise RunError(f"{folder}: ngspice printed no low_peak")
    peak = max(value for when, value in zip(times, low) if KICK_FROM <= when <= KICK_FLIP)
    if abs(float(found.group(1)) - peak) > KICK_AGREEMENT:
        raise RunError(f"{folder}: ngspice's peak {float(found.group(1)):.4f} V and the waveform's "
                       f"{peak:.4f} V differ")

    full = measure.value_at(times, high, KICK_FROM) - measure.value_at(times, low, KICK_FROM)
    held = measure.value_at(times, low, KICK_STOP) - measure.value_at(times, high, KICK_STOP)
    if not measure.stores(held, -1, full):
        raise RunError(f"{latch} at {corner} ({netlist_name}) loses its value when the data moves in hold")
    return {"latch": latch, "corner": corner, "netlist": netlist_name, "edge_ps": edge * 1e12,
            "swing_mv": full * 1e3, "kick_share": kick, "hold_swing_mv": -held * 1e3}


def kick_netlists(latches, given):
    """Schematics of the latches, the E2CL latch without its bridge, and netlists named on the
    command line as LATCH:NAME=PATH."""
    found = [(latch, "schematic", latch_text(latch)) for latch in latches]
    if "e2cl" in latches:
        found.append(("e2cl", "schematic_no_bridge", without(latch_text("e2cl"), NO_BRIDGE)))
    for item in given:
        try:
            latch, rest = item.split(":", 1)
            name, path = rest.split("=", 1)
        except ValueError:
            raise RunError(f"netlist {item!r}: LATCH:NAME=PATH expected") from None
        if latch not in LATCHES:
            raise RunError(f"netlist {item!r}: unknown latch {latch!r}")
        if not Path(path).is_file():
            raise RunError(f"netlist {item!r}: no file {path}")
        found.append((latch, name, Path(path).read_text()))
    return found


# divider
def divider_stimulus(latch, rate_hz, amplitude):
    clock = LATCHES[latch]["clock"]
    middle = f"{clock}-0.15"
    if rate_hz:
        return (f"VCLK clk 0 sin({{{middle}}} {amplitude} {rate_hz:g} 0 0 0)\n"
                f"VCLKN clk_n 0 sin({{{middle}}} {amplitude} {rate_hz:g} 0 0 180)\n")
    return f"VCLK clk 0 {{{middle}}}\nVCLKN clk_n 0 {{{middle}}}\n"


def divider_run(latch, corner, header, spiceinit, out, rate_ghz, amplitude):
    tag = f"{rate_ghz}g_{int(amplitude * 2000)}mv" if rate_ghz else "self"
    folder = out / "divider" / latch / corner / tag
    netlists = {"lutra_bias.spice": (CELLS / "lutra_bias.spice").read_text(),
                "latch.spice": wired_text(latch, latch_text(latch))}
    if rate_ghz:
        rate = rate_ghz * 1e9
        stop = (DIVIDER_WARMUP + DIVIDER_CYCLES + 1) / rate
        step = 1 / rate / 200
    else:
        rate, stop, step = 0.0, SELF_OSCILLATION_STOP, 0.2e-12
    point = header + (f".param tstop={stop * 1e12:.3f}p tstep={step * 1e12:.4f}p "
                      f"tmax={step * 1e12:.4f}p\n")
    table = run_deck(f"div2_{latch}.cir", folder, spiceinit, point, divider_stimulus(latch, rate, amplitude), netlists)
    times = table["time"]
    output = [q - q_n for q, q_n in zip(table["v(q)"], table["v(q_n)"])]
    result = {"latch": latch, "corner": corner, "rate_ghz": rate_ghz, "amplitude_mv": amplitude * 1e3}
    if not rate_ghz:
        try:
            result["self_ghz"] = measure.frequency(times, output, stop / 3) / 1e9
        except MeasureError as error:
            result["self_ghz"], result["note"] = None, str(error)
        return result
    ok, edges = measure.divides(times, output, rate, DIVIDER_WARMUP / rate, DIVIDER_CYCLES)
    start = DIVIDER_WARMUP / rate
    window = [value for time, value in zip(times, output) if time >= start]
    result.update(divides=ok, edges=edges, expected=DIVIDER_CYCLES // 2,
                  swing_mvppd=(max(window) - min(window)) * 1e3)
    return result


# summaries
def point_label(record):
    return f"{record['hbt'][4:]}/{record['res'][4:]} {record['temp']:g} C {record['vdd']:.2f} V"


def is_mixed(record):
    return record["hbt"][4:] != record["res"][4:]


FIGURES = (("vce", max, "Vce max (V)"), ("vbc", max, "Vbc max (V)"), ("vbc", min, "Vbc min (V)"),
           ("ic_nx_ma", max, "Ic/Nx max (mA)"))


def broken(key, pick, value):
    if key == "vbc" and pick is min:
        return value < measure.LIMITS["vbc_reverse"][1]
    return value > measure.LIMITS[key][1]


def worst_lines(records, title):
    lines = [title, "latch  points    trim   " + "  ".join(f"{label:44s}" for _, _, label in FIGURES)]
    for latch in sorted({record["latch"] for record in records}):
        for mixed, group in ((False, "tt, slow"), (True, "mixed")):
            for trim in REPORT_TRIMS:
                chosen = [record for record in records if record["latch"] == latch and is_mixed(record) == mixed
                          and record["trim"] == trim]
                if not chosen:
                    continue
                cells = []
                for key, pick, _ in FIGURES:
                    record = measure.worst(chosen, key, pick)
                    flag = "*" if broken(key, pick, record[key]) else " "
                    cells.append(f"{record[key]:+.4f}{flag} {record['device']:9s} {record['header']:4s} "
                                 f"{point_label(record):22s}")
                lines.append(f"{latch:6s} {group:9s} {trim:+4d}   " + "  ".join(f"{cell:44s}" for cell in cells))
    return lines


def trim_lines(records, title):
    lines = [title, "latch  points    trim held (steps of 5 %)"]
    for latch in sorted({record["latch"] for record in records}):
        for mixed, group in ((False, "tt, slow"), (True, "mixed")):
            held = {}
            for trim in sorted({record["trim"] for record in records}):
                chosen = [record for record in records if record["latch"] == latch
                          and is_mixed(record) == mixed and record["trim"] == trim]
                if chosen:
                    held[trim] = measure.within_limits(chosen)
            if not held:
                continue
            span = measure.trim_range(held)
            text = "none, fails at zero trim" if span is None else f"{span[0]:+d} % to {span[1]:+d} %"
            lines.append(f"{latch:6s} {group:9s} {text}")
    return lines


def nominal_lines(records):
    lines = ["devices at tt, 27 C, 3.6 V, zero trim, over every state",
             "latch  device     Nx   Ic max (mA)  Ic min (mA)  Vce (V)          Vbc (V)"]
    for latch in sorted({record["latch"] for record in records}):
        names = []
        for record in records:
            if record["latch"] == latch and record["device"] not in names:
                names.append(record["device"])
        for name in names:
            rows = [record for record in records if record["latch"] == latch and record["device"] == name]
            currents = [row["ic_ma"] for row in rows]
            vce = [row["vce"] for row in rows]
            vbc = [row["vbc"] for row in rows]
            lines.append(f"{latch:6s} {name:9s} {rows[0]['nx']:4g}   {max(currents):8.4f}     {min(currents):8.4f}"
                         f"     {min(vce):.3f} to {max(vce):.3f}   {min(vbc):+.3f} to {max(vbc):+.3f}")
    return lines


def level_lines(levels, headers):
    lines = ["clock levels from the real followers (transparent state, 300 mV at L0, zero trim)",
             "latch  header point                   high (V)  vdd - n vbe_ef  low (V)  swing (mV)  "
             "followers against vbe_ef (mV)"]
    for level in levels:
        if level["trim"] != 0 or level["state"] != state_texts(level["latch"], "transparent", 0.3, True)[0]:
            continue
        depth = 1 if level["latch"] == "ecl" else 2
        nominal = level["vdd"] - depth * headers[level["header"]]["vbe_ef"]
        lines.append(f"{level['latch']:6s} {level['header']:6s} {point_label(level):22s}   {level['clk']:.4f}    "
                     f"{nominal:.4f}          {level['clk_n']:.4f}   {(level['clk'] - level['clk_n']) * 1e3:6.1f}"
                     f"      {(level['clk'] - nominal) * 1e3:+6.1f}")
    return lines


def variant_lines(by_variant):
    lines = ["ECL headroom and clock-pair variants (tt and slow headers, transparent states)",
             "variant            points    trim held        QT Vbc max at +20 %          QT Vce max at -20 %"]
    for variant, records in by_variant.items():
        for mixed, group in ((False, "tt, slow"), (True, "mixed")):
            chosen = [record for record in records if is_mixed(record) == mixed]
            held = {trim: measure.within_limits([r for r in chosen if r["trim"] == trim])
                    for trim in sorted({record["trim"] for record in chosen})}
            span = measure.trim_range(held)
            tail = [record for record in chosen if record["device"] == "XQT"]
            vbc = measure.worst([r for r in tail if r["trim"] == 20], "vbc", max)
            vce = measure.worst([r for r in tail if r["trim"] == -20], "vce", max)
            text = "none" if span is None else f"{span[0]:+d} % to {span[1]:+d} %"
            lines.append(f"{variant:18s} {group:9s} {text:16s} {vbc['vbc']:+.4f} {vbc['header']:4s} "
                         f"{point_label(vbc):22s} {vce['vce']:.4f} {vce['header']:4s} {point_label(vce)}")
    return lines


def tran_lines(functions, searches):
    lines = ["latch function, swing and timing (10 fF on each output)",
             "latch  corner works  swing Q/Q_N (mV)  CLK-to-Q, Q rise: Q, Q_N (ps)  Q fall: Q, Q_N (ps)  "
             "D-to-Q (ps)"]
    for item in functions:
        lines.append(f"{item['latch']:6s} {item['corner']:6s} {str(item['works']):5s}  "
                     f"{item['swing_q_mv']:5.1f} / {item['swing_q_n_mv']:5.1f}    "
                     f"{item['clk_to_q_q_rise_ps']:6.2f}, {item['clk_to_q_n_q_rise_ps']:6.2f}"
                     f"                  {item['clk_to_q_q_fall_ps']:6.2f}, {item['clk_to_q_n_q_fall_ps']:6.2f}"
                     f"       {item['d_to_q_rise_ps']:6.2f}")
    lines += ["", "setup and hold (data 10 ps edges, bisection of "
              f"{SEARCH_STEPS} steps between -{SEARCH_BOUND * 1e12:.0f} ps and +{SEARCH_BOUND * 1e12:.0f} ps)",
              "latch  corner kind   stored value  time (ps)"]
    for item in searches:
        lines.append(f"{item['latch']:6s} {item['corner']:6s} {item['kind']:6s} {'1' if item['right'] > 0 else '0'}"
                     f"             {item['value_ps']:+7.3f}")
    return lines


def divider_lines(results):
    lines = ["divide-by-2 (16 fF on each latch output, 6 fF on each clock net and internal signal net)",
             "latch  corner amplitude (mV se pp)  rate (GHz)  divides  output rising edges  output (mVppd)"]
    for item in results:
        if item["rate_ghz"]:
            lines.append(f"{item['latch']:6s} {item['corner']:6s} {item['amplitude_mv'] * 2:5.0f}"
                         f"                  {item['rate_ghz']:5d}       {str(item['divides']):5s}    "
                         f"{item['edges']:3d} of {item['expected']:3d}           {item['swing_mvppd']:6.0f}")
    lines.append("self-oscillation, clock held at equal DC")
    for item in results:
        if not item["rate_ghz"]:
            value = f"{item['self_ghz']:.2f} GHz" if item["self_ghz"] else f"none ({item['note']})"
            lines.append(f"{item['latch']:6s} {item['corner']:6s} {value}")
    return lines


def kick_lines(results):
    lines = [f"clock kick of the low output after the falling clock ({KICK_LOAD * 1e15:g} fF on each output), "
             "and the swing held when the data moves to the other value",
             "latch  corner netlist                  edge 20-80 % (ps)  swing (mV)  kick (% of swing)  "
             "held swing (mV)"]
    for item in results:
        lines.append(f"{item['latch']:6s} {item['corner']:6s} {item['netlist']:24s} {item['edge_ps']:5.1f}"
                     f"              {item['swing_mv']:6.1f}      {item['kick_share'] * 100:5.1f}"
                     f"              {item['hold_swing_mv']:6.1f}")
    return lines


STUDIES = ("nominal", "dcop", "follower", "variants", "tran", "divider", "kick")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of lutra_latch_ecl and lutra_latch_e2cl.")
    parser.add_argument("studies", nargs="*", default=list(STUDIES), help=f"any of {', '.join(STUDIES)}")
    parser.add_argument("--out", default="build/latch", help="folder for the run folders and the summary")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--latch", action="append", choices=list(LATCHES), help="only these latches")
    parser.add_argument("--netlist", action="append", default=[],
                        help="kick study: another netlist of a latch, as LATCH:NAME=PATH")
    args = parser.parse_args(argv)

    # check the inputs
    unknown = [name for name in args.studies if name not in STUDIES]
    if unknown:
        print(f"error: unknown study {', '.join(unknown)}", file=sys.stderr)
        return 2
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / SPICEINIT).is_file():
        print("error: PDK_ROOT is not set or holds no ihp-sg13g2 .spiceinit", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 2
    spiceinit = Path(kit) / SPICEINIT
    latches = args.latch or list(LATCHES)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        settings = corners()
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    headers = {name: header_text(name, corner, kit) for name, corner in settings.items()}
    summary, results, failures = [], {}, []

    try:
        # operating points: nominal, over the range, through the real followers, ECL variants
        dcop_plans = {
            "nominal": lambda: dcop_jobs("nominal", out, headers, latches, [0], points=[NOMINAL], names=("tt",)),
            "dcop": lambda: dcop_jobs("dcop", out, headers, latches, TRIMS),
            "follower": lambda: dcop_jobs("follower", out, headers, latches, TRIMS, follower=True),
        }
        for study, plan in dcop_plans.items():
            if study not in args.studies:
                continue
            jobs = plan()
            print(f"{study}: {len(jobs)} transparent lutra.dcop invocations", flush=True)
            records, levels, missed = operating_points(jobs, args.jobs)
            stepped = sum(level["stepping"] for level in levels)
            retried = sum(level.get("fallback", 0) > 0 for level in levels)
            print(f"{study}: {len(levels)} runs, {stepped} of them solved by gmin or source stepping, "
                  f"{retried} stored values on a fallback nodeset, {len(missed)} not held", flush=True)
            results[study] = {"records": records, "levels": levels, "missed": missed}
            summary += [f"{study}: {len(levels)} runs, {stepped} solved by gmin or source stepping, "
                        f"{retried} stored values on a fallback nodeset, {len(missed)} stored values not held"]
            summary += [f"  not held: {error}" for error in missed] + [""]
            failures += missed
            if study == "nominal":
                summary += nominal_lines(records) + [""]
            else:
                summary += worst_lines(records, f"worst device figures ({study}), * marks a broken limit") + [""]
                summary += trim_lines(records, f"trim range ({study})") + [""]
            if study == "follower":
                summary += level_lines(levels, settings) + [""]

        if "variants" in args.studies and "ecl" in latches:
            by_variant = {}
            for variant in VARIANTS:
                jobs = dcop_jobs("variants", out, headers, ["ecl"], TRIMS, variant=variant)
                print(f"variants: {variant}, {len(jobs)} lutra.dcop invocations", flush=True)
                records, _, missed = operating_points(jobs, args.jobs, stored=False)
                by_variant[variant] = records
                failures += missed
            summary += variant_lines(by_variant) + [""]
            results["variants"] = {name: measure.worst(records, "vbc", max) for name, records in by_variant.items()}

        # transient: function first, then the setup and hold searches and the divider in parallel
        if "tran" in args.studies:
            print("tran: function runs", flush=True)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                functions = list(pool.map(lambda item: function_run(*item, spiceinit, out),
                                          [(latch, name, headers[name]) for latch in latches for name in CORNER_NAMES]))
            broken = [f"{item['latch']} {item['corner']}" for item in functions if not item["works"]]
            if broken:
                raise RunError(f"latch function fails at {', '.join(broken)}")
            full = {(item["latch"], item["corner"]): item["full_v"] for item in functions}
            tasks = [(latch, name, headers[name], spiceinit, out, kind, right, full[(latch, name)])
                     for latch in latches for name in CORNER_NAMES for kind in ("setup", "hold") for right in (1, -1)]
            print(f"tran: {len(tasks)} setup and hold searches of {SEARCH_STEPS + 2} runs each", flush=True)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                searches = list(pool.map(lambda task: search(*task), tasks))
            results["tran"] = {"functions": functions, "searches": searches}
            summary += tran_lines(functions, searches) + [""]

        if "divider" in args.studies:
            tasks = [(latch, name, headers[name], spiceinit, out, rate, amplitude)
                     for latch in latches for name in CORNER_NAMES
                     for amplitude in DIVIDER_AMPLITUDES for rate in DIVIDER_RATES_GHZ]
            tasks += [(latch, name, headers[name], spiceinit, out, 0, 0.0) for latch in latches for name in CORNER_NAMES]
            print(f"divider: {len(tasks)} runs", flush=True)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                dividers = list(pool.map(lambda task: divider_run(*task), tasks))
            results["divider"] = dividers
            summary += divider_lines(dividers) + [""]

        if "kick" in args.studies:
            tasks = [(latch, name, headers[name], spiceinit, out, netlist, text, edge)
                     for latch, netlist, text in kick_netlists(latches, args.netlist)
                     for name in CORNER_NAMES for edge in KICK_EDGES]
            print(f"kick: {len(tasks)} runs", flush=True)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                kicks = list(pool.map(lambda task: kick_run(*task), tasks))
            results["kick"] = kicks
            summary += kick_lines(kicks) + [""]
    except (RunError, MeasureError, dcop.DcopError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # write the results and the summary
    name = "_".join(args.studies)
    (out / f"results_{name}.json").write_text(json.dumps(results, indent=1, default=str))
    (out / f"summary_{name}.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    print(f"wrote {out / f'summary_{name}.txt'}")
    if failures:
        print(f"FAIL {len(failures)} stored values not held", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
