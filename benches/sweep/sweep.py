#!/usr/bin/env python3
# Divider input sweep

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS_FILE = ROOT / "signoff" / "lutra.limits.toml"
DIVIDERS = ("ecl", "e2cl")

# plan of the sweep decks, which print it point by point
RATES_GHZ = (2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 90, 100, 110, 120)
AMPLITUDE_MVPPD = 400
SENSITIVITY_GHZ = 20
SENSITIVITY_MVPPD = (10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 125, 150, 200, 300)
LOWEST_GHZ = 2
SETTLE_CYCLES = 8
COUNT_CYCLES = 16

# An output edge is counted once Q - Q_N passes +/-100 mV, a third of the logic level, and is
# timed at its zero crossing. A divided output must stay within a tenth of its own period of a
# strict half-rate grid through the counted window, which a free-running divider near half the
# input rate fails within a few periods.
THRESHOLD_V = 0.1
PHASE_SHARE = 0.1

# the clock in each waveform must be the one planned
CLOCK_TOLERANCE = 0.02
BALANCE_V = 1e-3

# self-oscillation: edges after 0.5 ns, at least 8 periods, lasting to the end of the run
SELF_SETTLE_S = 0.5e-9
SELF_LEAST_PERIODS = 8
SELF_LAST_PERIODS = 2

COLUMNS = ("time", "v(q)", "v(q_n)", "v(clk)", "v(clk_n)", "i(vsup)")
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class SweepError(Exception):
    """A log, a waveform or a plan that gives no divider figure."""


# plan
def plan():
    """(rate GHz, amplitude mVppd) of every point, in the order of the decks."""
    return ([(rate, AMPLITUDE_MVPPD) for rate in RATES_GHZ]
            + [(SENSITIVITY_GHZ, amplitude) for amplitude in SENSITIVITY_MVPPD])


def binding_fmax(divider, limits=LIMITS_FILE):
    """The least fmax of the divider's specification row, in GHz."""
    name = f"div2_{divider}_fmax"
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read {limits}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise SweepError(f"{limits} has no single row {name} with a min")
    return found[0]["min"]


def read_points(text):
    """[(rate GHz, amplitude mVppd)] from the point lines of a log, checked against the plan."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            index, rate, amplitude = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise SweepError(f"line {number}: unreadable point line {line.strip()!r}") from None
        if index != len(points):
            raise SweepError(f"line {number}: point {index} follows {len(points) - 1}")
        points.append((rate, amplitude))
    if points != [(float(rate), float(amplitude)) for rate, amplitude in plan()]:
        raise SweepError(f"the log holds {len(points)} points that differ from the plan of {len(plan())}")
    if sum(line.strip() == "self" for line in text.splitlines()) != 1:
        raise SweepError("the log does not mark the self-oscillation run exactly once")
    return points


# waveforms
def read_wave(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no waveform {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SweepError(f"{path} holds no waveform")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise SweepError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: expected {len(names)} numbers, got {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a value is not finite")
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise SweepError(f"{path}:{number}: time {values[0]:g} does not follow {columns['time'][-1]:g}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def difference(wave, first, second):
    return [one - other for one, other in zip(wave[first], wave[second])]


# edges
def rising_edges(times, values, threshold=THRESHOLD_V, start=None, end=None):
    """Zero-crossing times of each rise from below -threshold to above +threshold.

    A rise is kept when it completes inside [start, end); the time is that of the last upward
    zero crossing before it completes.
    """
    edges, side, crossing = [], None, None
    for index in range(len(times)):
        value = values[index]
        if index and values[index - 1] < 0 <= value:
            share = -values[index - 1] / (value - values[index - 1])
            crossing = times[index - 1] + share * (times[index] - times[index - 1])
        if value <= -threshold:
            side = "low"
        elif value >= threshold:
            if side == "low" and crossing is not None:
                if (start is None or times[index] >= start) and (end is None or times[index] < end):
                    edges.append(crossing)
            side = "high"
    return edges


def window(rate_hz, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    return settle / rate_hz, (settle + count) / rate_hz


def covers(times, end):
    if times[-1] < end:
        raise SweepError(f"the run ends at {times[-1] * 1e12:.1f} ps, before {end * 1e12:.1f} ps")


# half-rate decision
def half_rate(times, output, rate_hz, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """(divides, rising edges counted, worst phase error as a share of the output period)."""
    if count < 4 or count % 2:
        raise SweepError(f"{count} counted periods: an even count of at least 4 expected")
    start, end = window(rate_hz, settle, count)
    covers(times, end)
    edges = rising_edges(times, output, start=start, end=end)
    period = 2 / rate_hz
    if len(edges) < 2:
        return False, len(edges), math.inf
    worst = max(abs(edge - edges[0] - number * period) for number, edge in enumerate(edges)) / period
    return len(edges) == count // 2 and worst <= PHASE_SHARE, len(edges), worst


def check_clock(times, clock, rate_hz, amplitude_mvppd, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Stop unless CLK - CLK_N swings the planned amplitude at the planned rate in the window."""
    start, end = window(rate_hz, settle, count)
    covers(times, end)
    inside = [value for when, value in zip(times, clock) if start <= when <= end]
    swing = (max(inside) - min(inside)) * 1e3
    if abs(swing - amplitude_mvppd) > CLOCK_TOLERANCE * amplitude_mvppd:
        raise SweepError(f"the clock swings {swing:.1f} mVppd, the point asks for {amplitude_mvppd:g}")
    edges = rising_edges(times, clock, amplitude_mvppd * 1e-3 / 4, start, end)
    if len(edges) < 2:
        raise SweepError(f"the clock makes {len(edges)} periods in the counted window")
    measured = (len(edges) - 1) / (edges[-1] - edges[0])
    if abs(measured / rate_hz - 1) > CLOCK_TOLERANCE:
        raise SweepError(f"the clock runs at {measured / 1e9:.2f} GHz, the point asks for {rate_hz / 1e9:g}")


def point_result(wave, rate_ghz, amplitude_mvppd, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Half-rate decision of one sweep point, its clock checked first."""
    times, rate = wave["time"], rate_ghz * 1e9
    check_clock(times, difference(wave, "v(clk)", "v(clk_n)"), rate, amplitude_mvppd, settle, count)
    divided, edges, worst = half_rate(times, difference(wave, "v(q)", "v(q_n)"), rate, settle, count)
    return {"rate_ghz": rate_ghz, "amplitude_mvppd": amplitude_mvppd, "divides": divided, "edges": edges,
            "phase_share": worst}


# figures from the points
def divides_all(results, binding):
    """1 when every point of the 400 mVppd sweep from 2 GHz to the binding fmax divides."""
    chosen = {rate: divided for rate, divided in results.items() if LOWEST_GHZ <= rate <= binding}
    if LOWEST_GHZ not in chosen or binding not in chosen:
        raise SweepError(f"the sweep does not hold both {LOWEST_GHZ} GHz and the binding {binding:g} GHz")
    return int(all(chosen.values()))


def fmax(results, anchor=SENSITIVITY_GHZ):
    """Top of the unbroken run of dividing rates that holds the anchor rate, 0 when it fails there."""
    if anchor not in results:
        raise SweepError(f"the sweep has no point at {anchor:g} GHz")
    top = 0
    for rate in sorted(rate for rate in results if rate >= anchor):
        if not results[rate]:
            break
        top = rate
    return top


def sensitivity(results):
    """Least amplitude from which every larger amplitude of the search divides; None when the
    largest does not."""
    found = None
    for amplitude in sorted(results, reverse=True):
        if not results[amplitude]:
            break
        found = amplitude
    return found


def least_amplitude(test, low, high, steps):
    """Least dividing amplitude between low and high, halving their ratio steps times.

    Returns low when low divides and None when high does not, so that the curve shows where
    the search ran out.
    """
    if not 0 < low < high or steps < 1:
        raise SweepError(f"a search from {low:g} to {high:g} in {steps} steps")
    if not test(high):
        return None
    if test(low):
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def best_rate(curve):
    """Input rate of the least amplitude of a sensitivity curve {rate: amplitude or None}.

    A minimum shared by neighbouring rates gives the middle of their band, and one shared by
    rates apart from each other stops, because the curve then names no single rate.
    """
    rates = sorted(rate for rate, amplitude in curve.items() if amplitude is not None)
    if not rates:
        raise SweepError("the curve divides at no rate")
    least = min(curve[rate] for rate in rates)
    band = [index for index, rate in enumerate(rates) if curve[rate] == least]
    if band[-1] - band[0] != len(band) - 1:
        raise SweepError(f"the least amplitude {least:g} lies at rates apart from each other")
    return (rates[band[0]] + rates[band[-1]]) / 2


def self_oscillation(times, output, settle=SELF_SETTLE_S):
    """Frequency of a lasting oscillation after settle in Hz, 0.0 when there is none."""
    if times[-1] <= settle:
        raise SweepError(f"the run ends at {times[-1] * 1e12:.1f} ps, before the {settle * 1e12:.0f} ps settling")
    edges = rising_edges(times, output, start=settle)
    if len(edges) < 2:
        return 0.0
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if times[-1] - edges[-1] > SELF_LAST_PERIODS * period:
        return 0.0
    if len(edges) - 1 < SELF_LEAST_PERIODS:
        raise SweepError(f"only {len(edges) - 1} periods after {settle * 1e12:.0f} ps, "
                         f"{SELF_LEAST_PERIODS} needed to tell the frequency")
    return 1 / period


def check_balanced(clock):
    if max(abs(value) for value in clock) > BALANCE_V:
        raise SweepError(f"CLK and CLK_N differ by up to {max(abs(v) for v in clock) * 1e3:.2f} mV "
                         f"in the self-oscillation run")


def supply_ma(wave, rate_ghz):
    start, end = window(rate_ghz * 1e9)
    inside = [current for when, current in zip(wave["time"], wave["i(vsup)"]) if start <= when <= end]
    return 1e3 * sum(inside) / len(inside)


# run folder
def measure(folder, divider, limits=LIMITS_FILE, progress=sys.stderr):
    """Figures and point results of one run folder of a sweep deck."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SweepError(f"no log {log}")
    points = read_points(log.read_text())
    binding = binding_fmax(divider, limits)

    results = []
    for index, (rate, amplitude) in enumerate(points):
        wave = read_wave(folder / f"point{index}.txt")
        result = point_result(wave, rate, amplitude)
        if (rate, amplitude) == (SENSITIVITY_GHZ, AMPLITUDE_MVPPD):
            result["supply_ma"] = supply_ma(wave, rate)
        results.append(result)
        print(f"  {rate:6g} GHz {amplitude:5g} mVppd  {'divides' if result['divides'] else 'fails'}  "
              f"{result['edges']} rising edges, phase {result['phase_share']:.3f}", file=progress)

    sweep = {r["rate_ghz"]: r["divides"] for r in results[:len(RATES_GHZ)]}
    search = {r["amplitude_mvppd"]: r["divides"] for r in results[len(RATES_GHZ):]}
    search[AMPLITUDE_MVPPD] = sweep[SENSITIVITY_GHZ]

    wave = read_wave(folder / "self.txt")
    check_balanced(difference(wave, "v(clk)", "v(clk_n)"))
    frequency = self_oscillation(wave["time"], difference(wave, "v(q)", "v(q_n)"))

    values = {"divides": divides_all(sweep, binding), "fmax_ghz": fmax(sweep), "sof_ghz": frequency / 1e9,
              "sens_mvppd_20g": sensitivity(search),
              "supply_ma": next(r["supply_ma"] for r in results if "supply_ma" in r)}
    return values, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the divider figures from a run of a sweep deck.")
    parser.add_argument("divider", choices=DIVIDERS)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SweepError("no run folder given and SIGNOFF_DIR is not set")
        values, _ = measure(folder, args.divider)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # A divider that fails at 20 GHz even at 400 mVppd has no sensitivity inside the search, so
    # the figure is left out and its row fails as not measured.
    for name, value in values.items():
        if value is None:
            print(f"note: no {name}, the divider fails at {SENSITIVITY_GHZ} GHz at every amplitude "
                  f"up to {AMPLITUDE_MVPPD} mVppd", file=sys.stderr)
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
