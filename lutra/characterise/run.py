"""ngspice runs of the characteriser"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure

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


class RunError(Exception):
    """An ngspice run that failed or gave nothing to read."""


@dataclass(frozen=True)
class Job:
    """One transient: an input edge (kind "edge") or a clock at one frequency (kind "rate")."""
    cell: str
    corner: str
    kind: str
    rising: bool = True
    slew: float = 0.0
    load: float = 0.0
    frequency: float = 0.0

    @property
    def name(self):
        if self.kind == "edge":
            return (f"edge_{'rise' if self.rising else 'fall'}_s{self.slew / PICO:g}ps"
                    f"_l{self.load / FEMTO:g}ff")
        return f"rate_{self.frequency / 1e9:g}ghz_l{self.load / FEMTO:g}ff"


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


def deck(job, cell_ports, fixture, pair, levels, outputs, rate_slew=None, settle=SETTLE):
    """Text of one deck, with the probes in the order of probes(job)."""
    low, high = levels
    if job.kind == "edge":
        sources, stop = edge_sources(pair, low, high, job, settle)
        step = MAX_STEP
    else:
        sources, stop = clock_sources(pair, low, high, job, rate_slew)
        step = min(MAX_STEP * 4, 1 / job.frequency / RATE_POINTS)
    loads = "".join(f"cload_{pin.lower()} {pin.lower()} 0 {job.load:.6e}\n" for pin in outputs)
    names = probes(pair, outputs)
    return (f"* {job.cell} {job.name} at {job.corner}\n"
            ".include header.spice\n.include cell.spice\n.include bias.spice\n"
            f"{OPTIONS}\n"
            f"{instance(job.cell, cell_ports)}"
            "vvcc vcc 0 {vdd}\nvvee vee 0 0\n"
            f"{fixture}\n{sources}{loads}"
            ".control\nset num_threads=1\nset wr_singlescale\nset numdgt=12\n"
            f"tran {step / 10:.6e} {stop:.6e} 0 {step:.6e}\n"
            f"wrdata wave.txt {' '.join(names)}\n"
            ".endc\n.end\n"), stop


def probes(pair, outputs):
    return ([f"v({pin.lower()})" for pin in pair] + [f"v({pin.lower()})" for pin in outputs]
            + [f"i(v{pin.lower()})" for pin in pair] + ["i(vdut)"])


def simulate(folder, text, netlists, header, spiceinit):
    """Run one deck in its own folder and return the path of its waveform."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.cir").write_text(text)
    (folder / "header.spice").write_text(header)
    shutil.copy(netlists["cell"], folder / "cell.spice")
    shutil.copy(netlists["bias"], folder / "bias.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        process = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, env=env,
                                 capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"can't start ngspice: {error.strerror}") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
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
