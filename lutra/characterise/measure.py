"""Waveform measurements of the characteriser"""

import math
from pathlib import Path

LOW, HIGH = 0.2, 0.8
MIDDLE = 0.5
LEAST_SWING = 0.05
SETTLED = 0.02
# outputs of equal swing cross between their own 50 % points; a slow edge moves its 50 % point
# by a share of its slew when the two settled levels differ by a fraction of a millivolt
CROSSING_SLACK = 0.2e-12
CROSSING_SHARE = 0.02


class MeasureError(Exception):
    """A waveform that gives no figure."""


def read_columns(path, names):
    """Read ngspice wrdata output with wr_singlescale: time, then one column per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: expected {len(names) + 1} columns, got {len(words)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: time {row[0]:g} does not follow {rows[-1][0]:g}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    times = [row[0] for row in rows]
    return times, {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}


def value_at(times, values, time):
    """Linear interpolation of a waveform."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:g} lies outside the run ({times[0]:g} to {times[-1]:g})")
    for index in range(1, len(times)):
        if times[index] >= time:
            before, after = times[index - 1], times[index]
            share = (time - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising, start=None):
    """First time after start at which the waveform crosses the level in the given direction."""
    for index in range(1, len(times)):
        if start is not None and times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def edge(times, values, start, settle_from):
    """Levels of one switching pin: its value at start and its settled value at the end.

    The pin must have settled over the run's last part (from settle_from), within SETTLED of its
    own swing, and must move by at least LEAST_SWING.
    """
    before = value_at(times, values, start)
    tail = [value for time, value in zip(times, values) if time >= settle_from]
    if not tail:
        raise MeasureError("the run ends before the settling window")
    after = tail[-1]
    swing = after - before
    if abs(swing) < LEAST_SWING:
        raise MeasureError(f"the pin moves by {abs(swing) * 1e3:.1f} mV, less than "
                           f"{LEAST_SWING * 1e3:.0f} mV: it does not switch")
    if max(tail) - min(tail) > SETTLED * abs(swing):
        raise MeasureError(f"the pin has not settled: it still moves by {(max(tail) - min(tail)) * 1e3:.2f} mV "
                           f"at the end of the run")
    return before, after


def level_time(times, values, before, after, share, start):
    level = before + share * (after - before)
    found = crossing(times, values, level, after > before, start)
    if found is None:
        raise MeasureError(f"the pin never crosses {share:.0%} of its swing")
    return found


def arc(times, stimulus, response, start, settle_from):
    """Delay and slew of one output edge, each at its own swing.

    The delay runs from the input's 50 % point to the output's 50 % point; the slew is the time
    between the 20 % and 80 % points of the output's own swing.
    """
    in_before, in_after = edge(times, stimulus, start, settle_from)
    out_before, out_after = edge(times, response, start, settle_from)
    t_in = level_time(times, stimulus, in_before, in_after, MIDDLE, start)
    t_out = level_time(times, response, out_before, out_after, MIDDLE, start)
    t_low = level_time(times, response, out_before, out_after, LOW, start)
    t_high = level_time(times, response, out_before, out_after, HIGH, t_low)
    return {"delay": t_out - t_in, "slew": t_high - t_low, "rising": out_after > out_before,
            "before": out_before, "after": out_after}


def meeting_delays(times, responses, arcs, start, reference):
    """Time from reference at which each output passes the mean of the outputs' four levels.

    Two mirrored edges meet at that level. Where the outputs' midpoints agree it is each output's
    own 50 % point, but where both start inside their settled levels (a held E2CL latch whose data
    pair's keep-alive current pulls both outputs toward each other) the edges meet before them.
    """
    level = sum(arcs[pin]["before"] + arcs[pin]["after"] for pin in responses) / (2 * len(responses))
    found = {}
    for pin, values in responses.items():
        arc = arcs[pin]
        share = (level - arc["before"]) / (arc["after"] - arc["before"])
        if not 0 < share < 1:
            raise MeasureError(f"{pin} never passes the outputs' mean level {level:.4f} V")
        found[pin] = level_time(times, values, arc["before"], arc["after"], share, start) - reference
    return found


def check_crossing(crossing, arcs, outputs, where, meeting=None):
    """The outputs cross between the times at which each passes their mean level (meeting, by pin),
    by default their own 50 % points, give or take a share of their slew."""
    halves = [(meeting or {}).get(pin, arcs[pin]["delay"]) for pin in outputs]
    slack = max(CROSSING_SLACK, CROSSING_SHARE * max(arcs[pin]["slew"] for pin in outputs))
    if not min(halves) - slack <= crossing <= max(halves) + slack:
        raise MeasureError(f"{where}: the outputs cross at {crossing / 1e-12:.2f} ps, outside the times at "
                           f"which they pass their mean level ({min(halves) / 1e-12:.2f} to "
                           f"{max(halves) / 1e-12:.2f} ps)")


def charge(times, current, start, middle):
    """Charge that a source delivers over an edge, less its static current before and after.

    The static current before the edge is taken at start and after it at the end of the run; the
    step between the two is placed at middle (the input's 50 % point).
    """
    if not times[0] <= start < middle < times[-1]:
        raise MeasureError("the edge does not lie inside the run")
    first = value_at(times, current, start)
    last = current[-1]
    total = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start:
            continue
        low = max(left, start)
        value_left = value_at(times, current, low) if low != left else current[index - 1]
        static_left = first if low < middle else last
        static_right = first if right <= middle else last
        if low < middle < right:
            # split the step so that each part takes its own static current
            value_middle = value_at(times, current, middle)
            total += 0.5 * ((value_left - first) + (value_middle - first)) * (middle - low)
            total += 0.5 * ((value_middle - last) + (current[index] - last)) * (right - middle)
            continue
        total += 0.5 * ((value_left - static_left) + (current[index] - static_right)) * (right - low)
    return total


def window(times, columns, begin, end):
    """The samples of a run from begin to end, as times and columns."""
    indices = [index for index, time in enumerate(times) if begin <= time <= end]
    if len(indices) < 3:
        raise MeasureError(f"the run holds no samples from {begin / 1e-12:.1f} ps to {end / 1e-12:.1f} ps")
    return [times[index] for index in indices], {name: [values[index] for index in indices]
                                                 for name, values in columns.items()}


# A stored value must reach this share of the static difference of the outputs. An output that
# stands must stay on its own side of the middle of its logic levels (the highest low level and
# the lowest high level of the signoff configuration), as signoff's arcs check holds it.
STORED_SHARE = 0.5
STAND_SHARE = 0.5


def stored(difference, full):
    """The value that a latch holds from its output difference (Q - Q_N): 1, 0, or None where
    the difference has less than STORED_SHARE of the static difference full."""
    if not full > 0:
        raise MeasureError(f"a static output difference of {full * 1e3:.1f} mV holds no value")
    if difference >= STORED_SHARE * full:
        return 1
    if difference <= -STORED_SHARE * full:
        return 0
    return None


def excursion(values, levels):
    """Farthest reach of an output toward its other logic level, as a share of the band between its
    levels: 0 at the level it starts beyond, 1 at the other and 0.5 in the middle."""
    low, high = levels
    if not low < high:
        raise MeasureError(f"output levels {low:g} V and {high:g} V are not [low, high]")
    if low < values[0] < high:
        raise MeasureError(f"the output starts at {values[0]:.4f} V, between its levels")
    if values[0] <= low:
        return (max(values) - low) / (high - low)
    return (high - min(values)) / (high - low)


def boundaries(trial, new_bound, old_bound, steps):
    """Bisect the data-to-clock offset (larger is earlier data) for the least offset at which a
    latch stores the new value and the greatest at which its outputs stand on the old one.

    trial(offset) returns "new", "old" (the outputs stand) or "neither". Both bounds are tried
    first, so a search whose bounds do not hold fails instead of returning a bound. The two
    bisections share their trials and each ends at the resolution of steps halvings of the
    bounds' span, in at most steps trials; outcomes that are not monotonic in the offset fail.
    """
    if steps < 1:
        raise MeasureError(f"{steps} bisection steps: at least one expected")
    if not new_bound > old_bound:
        raise MeasureError("the bound for the new value must lie above the bound for the old one")
    resolution = (new_bound - old_bound) / 2 ** steps
    found = {}

    def run(offset):
        outcome = trial(offset)
        if outcome not in ("new", "old", "neither"):
            raise MeasureError(f"a trial gave {outcome!r}, not new, old or neither")
        found[offset] = outcome
        rank = {"old": 0, "neither": 1, "new": 2}
        ordered = [rank[found[key]] for key in sorted(found)]
        if ordered != sorted(ordered):
            raise MeasureError(f"the outcome at {offset / 1e-12:+.3f} ps ({outcome}) is not monotonic in "
                               f"the data-to-clock time")
        return outcome

    for bound, wanted in ((new_bound, "new"), (old_bound, "old")):
        outcome = run(bound)
        if outcome != wanted:
            raise MeasureError(f"at the bound {bound / 1e-12:+.2f} ps the latch gives {outcome}, not {wanted}")

    def edges():
        new = min(key for key, value in found.items() if value == "new")
        not_new = max(key for key, value in found.items() if value != "new")
        old = max(key for key, value in found.items() if value == "old")
        not_old = min(key for key, value in found.items() if value != "old")
        return new, not_new, old, not_old

    # setup side first, then the rest of the hold side
    for _ in range(steps):
        new, not_new, _, _ = edges()
        if new - not_new <= resolution * (1 + 1e-9):
            break
        run((new + not_new) / 2)
    for _ in range(steps):
        _, _, old, not_old = edges()
        if not_old - old <= resolution * (1 + 1e-9):
            break
        run((old + not_old) / 2)
    new, _, old, _ = edges()
    return new, old
