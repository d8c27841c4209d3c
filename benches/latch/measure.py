# Latch study measurements

import math
from pathlib import Path

# forward-Vbc rule, BVCEO and BVCBO minimum, ICMAX per Nx
LIMITS = {"vce": ("max", 1.40), "vbc": ("max", 0.40), "vbc_reverse": ("min", -3.80), "ic_nx_ma": ("max", 3.5)}

# a stored value counts when Q - Q_N has the right sign and half the static difference
STORED_SHARE = 0.5


class MeasureError(Exception):
    """A waveform, a record or a search that gives no figure."""


# waveforms
def read_table(path):
    """Read the columns that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no waveform {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected {len(names)} numbers, got {line.strip()!r}") from None
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise MeasureError(f"{path}:{number}: time {values[0]:g} does not follow {columns['time'][-1]:g}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({times[0]:g} s to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(times, values, level, rising=True, after=None, before=None):
    """Interpolated times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(times)):
        first, second = values[index - 1], values[index]
        passed = first < level <= second if rising else first > level >= second
        if not passed:
            continue
        when = times[index - 1] + (level - first) / (second - first) * (times[index] - times[index - 1])
        if (after is None or when > after) and (before is None or when < before):
            found.append(when)
    return found


def first_crossing(times, values, level, rising, after, before=None, what="waveform"):
    found = crossings(times, values, level, rising, after, before)
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {direction} through {level:.4f} V after {after * 1e12:.1f} ps")
    return found[0]


# latch figures
def midpoint(times, values, settled_before, settled_after):
    """50 % of an output's own swing, from its settled values before and after an edge."""
    start, end = value_at(times, values, settled_before), value_at(times, values, settled_after)
    if abs(end - start) < 0.1:
        raise MeasureError(f"output moves only {abs(end - start) * 1e3:.1f} mV across the edge")
    return (start + end) / 2, end > start


def clock_to_output(table, clock_edge, settled_before, settled_after, output):
    """Time from the clock crossing (CLK = CLK_N) to an output's own 50 % point."""
    times = table["time"]
    clock = [p - n for p, n in zip(table["v(clk)"], table["v(clk_n)"])]
    start = first_crossing(times, clock, 0.0, True, clock_edge - 20e-12, what="CLK - CLK_N")
    level, rising = midpoint(times, table[output], settled_before, settled_after)
    return first_crossing(times, table[output], level, rising, start, what=output) - start


def output_swing(table, output, high_at, low_at):
    times = table["time"]
    return value_at(times, table[output], high_at) - value_at(times, table[output], low_at)


def stores(difference, right, full):
    """True when Q - Q_N holds the right value (+1 or -1) with at least half of its static level."""
    if right not in (1, -1):
        raise MeasureError(f"right value {right!r}: +1 or -1 expected")
    if not full > 0:
        raise MeasureError(f"static difference {full!r}: a positive level expected")
    return right * difference >= STORED_SHARE * full


def clock_kick(times, first, second, edge_start, until):
    """Largest rise of the low output above its level at edge_start, up to until, as a share of
    the static difference of the two outputs at edge_start; first and second are the outputs."""
    if not times[0] <= edge_start < until <= times[-1]:
        raise MeasureError(f"kick window {edge_start * 1e12:.1f} ps to {until * 1e12:.1f} ps lies outside the run")
    levels = [value_at(times, output, edge_start) for output in (first, second)]
    full = abs(levels[0] - levels[1])
    if full < 0.1:
        raise MeasureError(f"the outputs differ by only {full * 1e3:.1f} mV before the edge")
    low = first if levels[0] < levels[1] else second
    after = [value for when, value in zip(times, low) if edge_start <= when <= until]
    return (max(after) - min(levels)) / full


def bisect(test, passing, failing, steps):
    """Least passing offset between a passing and a failing bound, in a fixed count of steps.

    Both bounds are tried first, so a search whose bounds do not hold fails instead of
    returning a bound.
    """
    if steps < 1:
        raise MeasureError(f"{steps} bisection steps: at least one expected")
    if not test(passing):
        raise MeasureError(f"the passing bound {passing * 1e12:.2f} ps does not store the right value")
    if test(failing):
        raise MeasureError(f"the failing bound {failing * 1e12:.2f} ps stores the right value too")
    for _ in range(steps):
        middle = (passing + failing) / 2
        if test(middle):
            passing = middle
        else:
            failing = middle
    return passing


# divider figures
def divides(times, output, clock_hz, start, cycles, tolerance=0.25):
    """True when the output makes exactly one period per two clock periods from start on."""
    if cycles < 4 or cycles % 2:
        raise MeasureError(f"{cycles} clock periods: an even count of at least 4 expected")
    end = start + cycles / clock_hz
    if end > times[-1]:
        raise MeasureError(f"the run ends at {times[-1] * 1e12:.1f} ps, before {end * 1e12:.1f} ps")
    edges = crossings(times, output, 0.0, True, start, end)
    if len(edges) != cycles // 2:
        return False, len(edges)
    periods = [second - first for first, second in zip(edges, edges[1:])]
    expected = 2 / clock_hz
    steady = all(abs(period - expected) <= tolerance * expected for period in periods)
    return steady, len(edges)


def frequency(times, output, start, least=6):
    """Mean frequency of an oscillation from its rising zero crossings after start."""
    edges = crossings(times, output, 0.0, True, start)
    if len(edges) < least:
        raise MeasureError(f"only {len(edges)} rising crossings after {start * 1e12:.0f} ps, "
                           f"{least} needed; it does not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# operating-point records
def worst(records, key, pick):
    """The record with the largest (pick max) or least (pick min) value; the first of equals wins."""
    if not records:
        raise MeasureError("no device records to take the worst of")
    if pick not in (max, min):
        raise MeasureError("pick is max or min")
    best = records[0]
    for record in records[1:]:
        value = record[key]
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"{record.get('device', '?')} has {key} {value!r}")
        if pick(value, best[key]) != best[key]:
            best = record
    return best


def within_limits(records):
    """True when every record keeps every limit."""
    if not records:
        raise MeasureError("no device records to judge")
    for record in records:
        if record["vce"] > LIMITS["vce"][1] or record["vbc"] > LIMITS["vbc"][1]:
            return False
        if record["vbc"] < LIMITS["vbc_reverse"][1] or record["ic_nx_ma"] > LIMITS["ic_nx_ma"][1]:
            return False
    return True


def trim_range(held):
    """The contiguous trim range around zero in which every limit holds, from {trim %: held}."""
    if 0 not in held:
        raise MeasureError("no run at zero trim")
    if not held[0]:
        return None
    low = high = 0
    for trim in sorted((t for t in held if t < 0), reverse=True):
        if not held[trim]:
            break
        low = trim
    for trim in sorted(t for t in held if t > 0):
        if not held[trim]:
            break
        high = trim
    return low, high


# hand calculations
# rsil of the kit's model files (res_typ): 7.0 ohm per square, width grown by 0.02 um in all,
# 4.5e-6 / w ohm at each end
RSIL_SHEET = 7.0
RSIL_WIDEN_UM = 0.02
RSIL_END = 4.5e-6
REFERENCE_MA = 0.5
REFERENCE_DEGENERATION_UM = 1.0
THERMAL_V = 0.02585


def rsil(w_um, l_um):
    return RSIL_SHEET * l_um / (w_um + RSIL_WIDEN_UM) + 2 * RSIL_END / (w_um * 1e-6)


def tail_current_ma(tail_nx, degeneration_w_um, reference_nx=1):
    """Tail current of an rppd-degenerated mirror of lutra_bias's QD (0.5 mA, 1.0 um, Nx = 1).

    Resistors of one length scale as 1/w, so the current scales with the width ratio, less the
    extra Vbe of a denser tail (kT/q ln of the density ratio) over the tail's degeneration.
    """
    ratio = degeneration_w_um / REFERENCE_DEGENERATION_UM
    current = REFERENCE_MA * ratio
    density = (current / tail_nx) / (REFERENCE_MA / reference_nx)
    degeneration_v = 0.20
    return current * (1 - THERMAL_V * math.log(density) / degeneration_v)


def swing_mv(current_ma, load_w_um, strip_l_um, strips):
    return current_ma * strips * rsil(load_w_um, strip_l_um)
