"""ngspice runs of the characteriser"""

import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, setup

PICO, FEMTO = 1e-12, 1e-15
SLEW_SPAN = measure.HIGH - measure.LOW
EDGE_START = 50e-12
SETTLE = 300e-12
SETTLE_WINDOW = 100e-12
MAX_STEP = 0.5e-12
OPTIONS = ".options method=gear"
RATE_CYCLES = 12
RATE_MEASURED = 4
RATE_POINTS = 200

# latch timing run: each event ramps one pair, then waits the settle time of its role; the clock
# starts high and the data low, so the run begins in a transparent state with one solution
LATCH_EVENTS = (("clock", False), ("data", True), ("clock", True), ("data", False),
                ("data", True), ("clock", False), ("data", False), ("clock", True))
# A clock edge moves the tail's collector and sets the tail current ringing. On the extracted ECL
# latch at slow the low output still moves by 2 % of its swing over the last 50 ps of a 150 ps
# wait, so clock events wait longer than data events.
LATCH_SETTLE = {"clock": 200e-12, "data": 150e-12}
# divider timing run: it starts as signoff powers a divider up, with the clock low in state 0, and
# the outputs stand as the clock rises, toggle as it falls, stand and toggle back. After a 40 ps
# clock edge the schematic ECL divider's outputs ring at slow with a period near 120 ps, and still
# move by 10 mV over the last 50 ps of a 200 ps wait and by 2.6 mV of a 300 ps wait, so each event
# waits 400 ps.
DIVIDER_EVENTS = (("clock", True), ("clock", False), ("clock", True), ("clock", False))
DIVIDER_SETTLE = 400e-12
LATCH_WINDOW = 50e-12

# capture run: the clock's 50 % point falls at CAPTURE_CLOCK, the data's lies an offset before it,
# and the stored value is read CAPTURE_VERDICT after the clock
CAPTURE_CLOCK = 40e-12
CAPTURE_VERDICT = 80e-12


class RunError(Exception):
    """An ngspice run that failed or gave nothing to read."""


@dataclass(frozen=True)
class Job:
    """One transient: an input edge (kind "edge"), a clock at one frequency (kind "rate"), a latch's
    sequence of clock and data events (kind "sequence"), or one data edge against the closing clock
    edge of a latch (kind "capture", slew being the clock's)."""
    cell: str
    corner: str
    kind: str
    rising: bool = True
    slew: float = 0.0
    load: float = 0.0
    frequency: float = 0.0
    data_slew: float = 0.0
    offset: float = 0.0

    @property
    def name(self):
        if self.kind == "edge":
            return (f"edge_{'rise' if self.rising else 'fall'}_s{self.slew / PICO:g}ps"
                    f"_l{self.load / FEMTO:g}ff")
        if self.kind == "sequence":
            return f"sequence_s{self.slew / PICO:g}ps_l{self.load / FEMTO:g}ff"
        if self.kind == "capture":
            return (f"capture_{'rise' if self.rising else 'fall'}_c{self.slew / PICO:g}ps"
                    f"_d{self.data_slew / PICO:g}ps_x{self.offset / PICO:+.4f}ps")
        return f"rate_{self.frequency / 1e9:g}ghz_l{self.load / FEMTO:g}ff"


class Ledger:
    """CPU seconds and count of the ngspice runs of each key, added from any worker thread."""

    def __init__(self):
        self.lock = threading.Lock()
        self.entries = {}

    def add(self, key, seconds):
        with self.lock:
            runs, total = self.entries.get(key, (0, 0.0))
            self.entries[key] = (runs + 1, total + seconds)

    def of(self, key):
        return self.entries.get(key, (0, 0.0))


def ports_of(netlist, cell):
    """Ports of a cell's .subckt line."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise RunError(f"{netlist} holds no .subckt {cell}")


def instance(cell, ports):
    """The cell under test, with its VCC through an ammeter source."""
    nodes = ["vcc_dut" if port.upper() == "VCC" else port.lower() for port in ports]
    return f"xdut {' '.join(nodes)} {cell}\nvdut vcc vcc_dut 0\n"


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")\n"


def edge_sources(pair, low, high, job, settle=SETTLE):
    """A straight ramp on the true input and the opposite ramp on its complement."""
    ramp = job.slew / SLEW_SPAN
    start, end = EDGE_START, EDGE_START + ramp
    true, complement = pair
    first, last = (low, high) if job.rising else (high, low)
    text = pwl(f"v{true.lower()}", true.lower(), [(0, first), (start, first), (end, last), (1, last)])
    text += pwl(f"v{complement.lower()}", complement.lower(),
                [(0, last), (start, last), (end, first), (1, first)])
    return text, end + settle


def clock_sources(pair, low, high, job, slew):
    period = 1.0 / job.frequency
    # the ramps turn the clock into a triangle where the edge no longer fits a half period
    ramp = min(slew / SLEW_SPAN, period / 2)
    width = max(period / 2 - ramp, period * 1e-6)
    true, complement = pair
    text = (f"v{true.lower()} {true.lower()} 0 pulse({low:.6f} {high:.6f} 0 {ramp:.6e} {ramp:.6e} "
            f"{width:.6e} {period:.6e})\n")
    text += (f"v{complement.lower()} {complement.lower()} 0 pulse({high:.6f} {low:.6f} 0 {ramp:.6e} "
             f"{ramp:.6e} {width:.6e} {period:.6e})\n")
    return text, RATE_CYCLES * period


def events_of(logic=None):
    """The events of a timing run: a divider's, else a latch's."""
    return DIVIDER_EVENTS if isinstance(logic, setup.Divider) else LATCH_EVENTS


def roles_of(logic):
    """Input pairs of a timing run by role."""
    if isinstance(logic, setup.Divider):
        return {"clock": logic.clock}
    return {"clock": logic.clock, "data": logic.data}


def event_times(slew, logic=None):
    """Ramp start of every event of a latch or divider timing run, and the run's end."""
    ramp = slew / SLEW_SPAN
    starts, time = [], EDGE_START
    for role, _ in events_of(logic):
        starts.append(time)
        time += ramp + (DIVIDER_SETTLE if isinstance(logic, setup.Divider) else LATCH_SETTLE[role])
    return starts, time


def pair_sources(pair, low, high, points):
    """A pair driven through (time, true pin high) points, the complement opposite."""
    true, complement = pair
    text = pwl(f"v{true.lower()}", true.lower(), [(time, high if up else low) for time, up in points])
    return text + pwl(f"v{complement.lower()}", complement.lower(),
                      [(time, low if up else high) for time, up in points])


def sequence_sources(latch, levels, slew):
    """Input ramps of a latch or divider timing run, in the order of its events."""
    starts, stop = event_times(slew, latch)
    ramp = slew / SLEW_SPAN
    text = ""
    for role, pair in roles_of(latch).items():
        # a latch's clock starts high, so that the run begins transparent
        state = role == "clock" and isinstance(latch, setup.Latch)
        points = [(0, state)]
        for start, (which, rises) in zip(starts, events_of(latch)):
            if which != role:
                continue
            if rises == state:
                raise RunError(f"the {role} event at {start / PICO:g} ps does not change the {role}")
            points += [(start, state), (start + ramp, rises)]
            state = rises
        text += pair_sources(pair, *levels[role], points + [(1, state)])
    return text, stop


def capture_sources(latch, levels, job):
    """The clock falls through its 50 % point at CAPTURE_CLOCK, and the data moves to the new value
    (high when job.rising) with its 50 % point job.offset before that."""
    clock_ramp, data_ramp = job.slew / SLEW_SPAN, job.data_slew / SLEW_SPAN
    clock_start = CAPTURE_CLOCK - clock_ramp / 2
    data_start = CAPTURE_CLOCK - job.offset - data_ramp / 2
    if clock_start <= 0 or data_start <= 0:
        raise RunError(f"{job.name}: an edge would start before the run")
    stop = CAPTURE_CLOCK + CAPTURE_VERDICT
    if data_start + data_ramp >= stop:
        raise RunError(f"{job.name}: the data edge ends after the verdict")
    clock = [(0, True), (clock_start, True), (clock_start + clock_ramp, False), (1, False)]
    old = not job.rising
    data = [(0, old), (data_start, old), (data_start + data_ramp, job.rising), (1, job.rising)]
    sources = pair_sources(latch.clock, *levels["clock"], clock) + pair_sources(latch.data, *levels["data"], data)
    return sources, stop


def deck(job, cell_ports, fixture, pair, levels, outputs, rate_slew=None, settle=SETTLE, latch=None,
         nodeset=False):
    """Text of one deck, with the probes in the order of probes(inputs, outputs).

    For a latch, levels holds the (low, high) of its "data" and "clock" pairs, and for a divider that
    of its "clock" pair. With nodeset, the deck includes nodeset.spice, the operating point of its
    start state.
    """
    step = MAX_STEP
    if job.kind == "edge":
        sources, stop = edge_sources(pair, *levels, job, settle)
    elif job.kind == "rate":
        sources, stop = clock_sources(pair, *levels, job, rate_slew)
        step = min(MAX_STEP * 4, 1 / job.frequency / RATE_POINTS)
    elif job.kind == "sequence":
        sources, stop = sequence_sources(latch, levels, job.slew)
    elif job.kind == "capture":
        sources, stop = capture_sources(latch, levels, job)
    else:
        raise RunError(f"unknown run kind {job.kind!r}")
    loads = "".join(f"cload_{pin.lower()} {pin.lower()} 0 {job.load:.6e}\n" for pin in outputs)
    names = probes(latch.inputs() if latch else pair, outputs)
    start = ".include nodeset.spice\n" if nodeset else ""
    return (f"* {job.cell} {job.name} at {job.corner}\n"
            ".include header.spice\n.include cell.spice\n.include bias.spice\n"
            f"{start}{OPTIONS}\n"
            f"{instance(job.cell, cell_ports)}"
            "vvcc vcc 0 {vdd}\nvvee vee 0 0\n"
            f"{fixture}\n{sources}{loads}"
            ".control\nset num_threads=1\nset wr_singlescale\nset numdgt=12\n"
            f"tran {step / 10:.6e} {stop:.6e} 0 {step:.6e}\n"
            f"wrdata wave.txt {' '.join(names)}\n"
            ".endc\n.end\n"), stop


def start_state(job, pair=None, latch=None):
    """The input pairs of a run, each with whether its true pin is high at the start, where ngspice
    solves the operating point. A divider starts with its clock low, in the state of its start."""
    if isinstance(latch, setup.Divider):
        if job.kind != "sequence":
            raise RunError(f"a divider has no {job.kind} run")
        return ((latch.clock, False),)
    if job.kind == "edge":
        return ((tuple(pair), not job.rising),)
    if job.kind == "rate":
        return ((tuple(pair), False),)
    if job.kind == "sequence":
        return ((latch.clock, True), (latch.data, False))
    if job.kind == "capture":
        return ((latch.clock, True), (latch.data, not job.rising))
    raise RunError(f"unknown run kind {job.kind!r}")


def state_name(state):
    """Folder name of a start state, such as op_clk_high_d_low."""
    return "op_" + "_".join(f"{pair[0].lower()}_{'high' if high else 'low'}" for pair, high in state)


def operating_point_deck(cell, cell_ports, fixture, state, levels, held=()):
    """Text of a deck that solves the operating point of a start state and writes every node to
    nodes.txt; levels maps each pair to its (low, high), and held gives the (net, volts) of nets
    that are held, ports or nets inside the cell. A divider's start nets are held here, so that the
    operating point has one solution, and each run started from it finds the state that they were
    held in."""
    sources = ""
    ports = {port.upper() for port in cell_ports}
    for net, volts in held:
        node = net.lower() if net.upper() in ports else f"xdut.{net.lower()}"
        sources += f"vstart_{net.lower()} {node} 0 {volts:.6f}\n"
    for pair, high in state:
        low_level, high_level = levels[pair]
        true, complement = (high_level, low_level) if high else (low_level, high_level)
        sources += f"v{pair[0].lower()} {pair[0].lower()} 0 {true:.6f}\n"
        sources += f"v{pair[1].lower()} {pair[1].lower()} 0 {complement:.6f}\n"
    return (f"* {cell} {state_name(state)}\n"
            ".include header.spice\n.include cell.spice\n.include bias.spice\n"
            f"{OPTIONS}\n"
            f"{instance(cell, cell_ports)}"
            "vvcc vcc 0 {vdd}\nvvee vee 0 0\n"
            f"{fixture}\n{sources}"
            ".control\nset num_threads=1\nset numdgt=12\nop\nprint all > nodes.txt\n.endc\n.end\n")


def nodeset_of(path):
    """.nodeset lines for every node voltage that an operating-point run printed.

    Each run then starts its own operating point from this one, which it reaches in a few Newton
    steps instead of stepping gmin from scratch, and ends at the same solution.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the operating-point run wrote no {path}")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise RunError(f"{path}:{number}: expected NAME = VALUE, got {line.strip()!r}")
        name, value = words[0], words[2]
        try:
            number_value = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name.endswith("#branch"):
            continue
        lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise RunError(f"{path} holds no node voltage")
    return "\n".join(lines) + "\n"


def probes(inputs, outputs):
    return ([f"v({pin.lower()})" for pin in inputs] + [f"v({pin.lower()})" for pin in outputs]
            + [f"i(v{pin.lower()})" for pin in inputs] + ["i(vdut)"])


def simulate(folder, text, netlists, header, spiceinit, ledger=None, key=None):
    """Run one deck in its own folder and return the path of its waveform; the run's CPU time
    goes to the ledger under key."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.cir").write_text(text)
    (folder / "header.spice").write_text(header)
    shutil.copy(netlists["cell"], folder / "cell.spice")
    shutil.copy(netlists["bias"], folder / "bias.spice")
    if "nodeset" in netlists:
        shutil.copy(netlists["nodeset"], folder / "nodeset.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")

    # wait for the process itself, so that its own CPU time can be read
    with open(folder / "ngspice.log", "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.cir"], cwd=folder, env=env,
                                       stdout=log_file, stderr=subprocess.STDOUT)
        except OSError as error:
            raise RunError(f"can't start ngspice: {error.strerror}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if ledger is not None:
        ledger.add(key, usage.ru_utime + usage.ru_stime)
    log = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RunError(f"ngspice failed in {folder} (exit {process.returncode}); see ngspice.log")
    return folder / "wave.txt"


def run_all(work, jobs):
    """Run every job's callable in parallel, one worker per core, and keep their order."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(item) for item in work]
        results = []
        for future in futures:
            results.append(future.result())
    return results
