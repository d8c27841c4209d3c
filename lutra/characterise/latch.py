"""Characterisation of the D-latches"""

import itertools
import math

from . import measure, run
from .grid import CAP_LOAD, CAP_SLEW, LOADS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS
from .run import FEMTO, PICO, Job

CONSTRAINT_SLEWS = tuple(value * PICO for value in (5, 10, 20))
# signoff's arcs check runs setup and hold with the lightest load of the delay tables, and the
# outputs are the storage nodes, so the constraint runs take that load too
CAPTURE_LOAD = LOADS[0]
# search the data edge from NEW_BOUND before the clock to -OLD_BOUND after it; at the late end the
# clock's own kick on the outputs has died away before the slowest data edge begins
NEW_BOUND, OLD_BOUND = 10 * PICO, -40 * PICO
SEARCH_STEPS = 8
# setup and hold are written to the femtosecond, rounded toward the side that was simulated to work
ROUNDING_PS = 0.001


class LatchError(Exception):
    """A latch run or result that gives no characterisation."""


def plan(cell, corner):
    """The timing runs of one latch at one corner: every slew and load, and the slow edges for
    the input capacitances."""
    jobs = [Job(cell, corner, "sequence", slew=slew, load=load) for slew in SLEWS for load in LOADS]
    jobs.append(Job(cell, corner, "sequence", slew=CAP_SLEW, load=CAP_LOAD))
    return list(dict.fromkeys(jobs))


def searches():
    """The setup and hold searches: clock slew, data slew, data rising and output load; those of the
    tables, then two at the nominal slews and load for the datasheet."""
    grid = [(clock, data, rising, CAPTURE_LOAD) for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS
            for rising in (True, False)]
    return grid + [(NOMINAL_SLEW, NOMINAL_SLEW, rising, NOMINAL_LOAD) for rising in (True, False)]


def expected():
    """Clock, data and stored value after each event of a timing run, from its start in the
    transparent state with the data low."""
    clock, data, value = True, False, 0
    states = []
    for role, rises in run.LATCH_EVENTS:
        if role == "clock":
            clock = rises
        else:
            data = rises
        if clock:
            value = int(data)
        states.append((clock, data, value))
    return states


def state_name(latch, clock, data):
    """Liberty condition of an input state, such as "!CLK & D"."""
    return f"{'' if clock else '!'}{latch.clock[0]} & {'' if data else '!'}{latch.data[0]}"


def read_sequence(job, wave, latch, outputs):
    """Figures of every event of a timing run: the output arcs of an event that changes the stored
    value, a check that the outputs hold where it does not, the input charges and the supply current."""
    inputs = latch.inputs()
    times, columns = measure.read_columns(wave, run.probes(inputs, outputs))
    starts, _ = run.event_times(job.slew)
    ends = starts[1:] + [times[-1]]
    events = []
    value = 0
    for (role, rises), start, end, (clock, data, after) in zip(run.LATCH_EVENTS, starts, ends, expected()):
        part_times, part = measure.window(times, columns, start - run.LATCH_WINDOW, end)
        settle_from = end - run.LATCH_WINDOW
        pair = latch.clock if role == "clock" else latch.data
        stimulus = part[f"v({pair[0].lower()})"]
        where = f"{wave}: {role} {'rise' if rises else 'fall'} at {start / PICO:.1f} ps"
        event = {"role": role, "rises": rises, "state": state_name(latch, clock, data), "value": after,
                 "outputs": {}, "charge": {}, "supply": part["i(vdut)"][-1]}
        try:
            before, after_level = measure.edge(part_times, stimulus, start, settle_from)
            middle = measure.level_time(part_times, stimulus, before, after_level, measure.MIDDLE, start)
            if after != value:
                for pin in outputs:
                    arc = measure.arc(part_times, stimulus, part[f"v({pin.lower()})"], start, settle_from)
                    should_rise = (after == 1) == (latch.outputs[pin][0] == "positive_unate")
                    if arc["rising"] != should_rise:
                        raise measure.MeasureError(f"{pin} moves the wrong way")
                    event["outputs"][pin] = arc
                true, complement = (part[f"v({pin.lower()})"] for pin in outputs)
                difference = [a - b for a, b in zip(true, complement)]
                crossing = measure.crossing(part_times, difference, 0.0, after == 1, start)
                if crossing is None:
                    raise measure.MeasureError("the outputs never cross")
                event["crossing"] = crossing - middle
                meeting = measure.meeting_delays(part_times, {pin: part[f"v({pin.lower()})"] for pin in outputs},
                                                 event["outputs"], start, middle)
                measure.check_crossing(event["crossing"], event["outputs"], outputs, where, meeting)
            else:
                # a fast clock edge kicks the outputs while the current changes pairs, so only the
                # settled level and the sign of Q - Q_N are held to the stored value
                for pin in outputs:
                    values = part[f"v({pin.lower()})"]
                    moved = abs(values[-1] - measure.value_at(part_times, values, start))
                    if moved >= measure.LEAST_SWING:
                        raise measure.MeasureError(f"{pin} settles {moved * 1e3:.1f} mV away while the "
                                                   f"latch should hold")
                true, complement = (part[f"v({pin.lower()})"] for pin in outputs)
                sign = 1 if value else -1
                if any(sign * (a - b) <= 0 for a, b in zip(true, complement)):
                    raise measure.MeasureError(f"{outputs[0]} - {outputs[1]} changes sign while the latch "
                                               f"should hold")
                event["held_difference"] = abs(true[-1] - complement[-1])
            for pin in pair:
                event["charge"][pin] = -measure.charge(part_times, part[f"i(v{pin.lower()})"], start, middle)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        if event["supply"] <= 0:
            raise measure.MeasureError(f"{where}: the cell draws no supply current")
        value = after
        events.append(event)
    return events


def read_capture(job, wave, latch, outputs, levels):
    """Outcome of one capture run and the farthest excursion of an output toward its other logic
    level (measure.excursion), levels giving each output's (highest low, lowest high). The outcome
    is "new" where Q - Q_N ends at the new value, "old" where no output ever crosses the middle of
    its levels, else "neither"."""
    times, columns = measure.read_columns(wave, run.probes(latch.inputs(), outputs))
    true, complement = (columns[f"v({pin.lower()})"] for pin in outputs)
    full = abs(true[0] - complement[0])
    old, new = (0, 1) if job.rising else (1, 0)
    if measure.stored(true[0] - complement[0], full) != old:
        raise measure.MeasureError(f"{wave}: the run does not start with the old value")
    if times[-1] < run.CAPTURE_CLOCK + run.CAPTURE_VERDICT * 0.999:
        raise measure.MeasureError(f"{wave}: the run ends before the verdict")
    try:
        reach = max(measure.excursion(columns[f"v({pin.lower()})"], levels[pin]) for pin in outputs)
    except KeyError as missing:
        raise measure.MeasureError(f"no logic levels for output {missing.args[0]}") from None
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{wave}: {error}") from None
    if measure.stored(true[-1] - complement[-1], full) == new:
        return "new", reach
    if reach < measure.STAND_SHARE:
        return "old", reach
    return "neither", reach


def search(trial_run, clock_slew, data_slew, rising, load=CAPTURE_LOAD):
    """Setup and hold of one data edge at one pair of slews, by a fixed count of bisection steps.

    trial_run(job, number) simulates the capture run of a job and returns its outcome and the
    farthest excursion of an output toward its other level. The setup is the least time from the data's 50 % point to the
    clock's at which the new value is stored; the hold is the least time from the clock's 50 %
    point to the data's at which the outputs stand on the old value.
    """
    count = itertools.count(1)
    trials = {}

    def trial(offset):
        job = Job("", "", "capture", rising, clock_slew, load, data_slew=data_slew, offset=offset)
        trials[offset] = trial_run(job, next(count))
        return trials[offset][0]

    try:
        new, old = measure.boundaries(trial, NEW_BOUND, OLD_BOUND, SEARCH_STEPS)
    except measure.MeasureError as error:
        if OLD_BOUND in trials and trials[OLD_BOUND][0] != "old":
            raise measure.MeasureError(
                f"{error}: with the data {-OLD_BOUND / PICO:g} ps after the clock an output still reaches "
                f"{trials[OLD_BOUND][1]:.1%} of the way to its other level, so the clock edge alone disturbs it"
            ) from None
        raise
    return {"setup": new, "hold": -old, "trials": [[offset / PICO, outcome, round(moved, 4)]
                                                   for offset, (outcome, moved) in sorted(trials.items())]}


def table(found, rows, columns, what):
    """Rows of found[(row, column)] in ps; what names the table and its axes in a missing point."""
    values = []
    for row in rows:
        if any((row, column) not in found for column in columns):
            raise LatchError(f"{what} lacks a point in its row at {row / PICO:g} ps")
        values.append([found[(row, column)] / PICO for column in columns])
    return values


def rounded_up(value_ps):
    """A constraint in ps, rounded up to ROUNDING_PS."""
    return round(math.ceil(round(value_ps / ROUNDING_PS, 6)) * ROUNDING_PS, 6)


def collect(cell, corner, latch, sequences, constraints, levels):
    """Tables and figures of one latch at one corner, in ps, fF, mA and mV.

    sequences maps each timing run to its events, constraints maps (clock slew, data slew, data
    rising, load) to its search, and levels holds the (low, high) of the "data" and "clock" pairs
    and of each output under "outputs".
    """
    outputs = list(latch.outputs)
    data, clock = latch.data[0], latch.clock[0]
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kind": "latch",
              "slews_ps": [s / PICO for s in SLEWS], "loads_ff": [c / FEMTO for c in LOADS],
              "input_levels_v": {data: list(levels["data"]), clock: list(levels["clock"])},
              "output_levels_v": {pin: list(levels["outputs"][pin]) for pin in outputs},
              "latch": {"enable": clock, "data_in": data, "states": list(latch.states)},
              "arcs": {}, "capacitance_ff": {}, "supply_ma": {}, "swing_mv": {}, "crossing_ps": {}}

    # delay and slew tables, one per output, related pin and edge
    found = {}
    for job, events in sequences.items():
        if job.slew not in SLEWS or job.load not in LOADS:
            continue
        for event in events:
            related = clock if event["role"] == "clock" else data
            for pin, arc in event["outputs"].items():
                for key in ("delay", "slew"):
                    place = found.setdefault((pin, related, arc["rising"], key), {})
                    if (job.slew, job.load) in place:
                        raise LatchError(f"{cell} {corner.name}: two {'rising' if arc['rising'] else 'falling'} "
                                         f"{pin} edges from {related} at one point")
                    place[(job.slew, job.load)] = arc[key]
            if (event["role"] == "clock" and job.slew == NOMINAL_SLEW and job.load == NOMINAL_LOAD
                    and event["outputs"]):
                result["crossing_ps"]["rise" if event["value"] else "fall"] = event["crossing"] / PICO
    for pin in outputs:
        sense, function = latch.outputs[pin]
        arcs = []
        for related, kind, arc_sense in ((clock, "rising_edge", "non_unate"), (data, "combinational", sense)):
            arc = {"related": related, "type": kind, "sense": arc_sense, "function": function}
            for rising, edge in ((True, "rise"), (False, "fall")):
                where = f"the {related} to {pin} {edge} table of {cell} at {corner.name}"
                arc[edge] = {f"{key}_ps": table(found.get((pin, related, rising, key), {}), SLEWS, LOADS, where)
                             for key in ("delay", "slew")}
            arcs.append(arc)
        result["arcs"][pin] = arcs
    if set(result["crossing_ps"]) != {"rise", "fall"}:
        raise LatchError(f"{cell} {corner.name}: the nominal timing run is missing")

    # setup and hold tables, rows by clock slew and columns by data slew
    result["constraint_slews_ps"] = {"related": [s / PICO for s in CONSTRAINT_SLEWS],
                                     "constrained": [s / PICO for s in CONSTRAINT_SLEWS]}
    result["constraints"] = {}
    for kind, key in (("setup_falling", "setup"), ("hold_falling", "hold")):
        entry = {"pin": data, "related": clock}
        for rising, edge in ((True, "rise"), (False, "fall")):
            picked = {}
            for clock_slew in CONSTRAINT_SLEWS:
                for data_slew in CONSTRAINT_SLEWS:
                    if (clock_slew, data_slew, rising, CAPTURE_LOAD) in constraints:
                        found_search = constraints[(clock_slew, data_slew, rising, CAPTURE_LOAD)]
                        picked[(clock_slew, data_slew)] = found_search[key]
            rows = table(picked, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                         f"the {key} table of {data} {edge} of {cell} at {corner.name}")
            entry[edge] = [[rounded_up(value) for value in row] for row in rows]
        result["constraints"][kind] = entry
    loaded = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        key = (NOMINAL_SLEW, NOMINAL_SLEW, rising, NOMINAL_LOAD)
        if key not in constraints:
            raise LatchError(f"{cell} {corner.name}: the search at {NOMINAL_LOAD / FEMTO:g} fF is missing")
        for kind in ("setup", "hold"):
            loaded.setdefault(kind, {})[edge] = rounded_up(constraints[key][kind] / PICO)
    result["nominal_load_constraints"] = {"load_ff": NOMINAL_LOAD / FEMTO, **loaded}
    result["search"] = {"bounds_ps": [OLD_BOUND / PICO, NEW_BOUND / PICO], "steps": SEARCH_STEPS,
                        "resolution_ps": (NEW_BOUND - OLD_BOUND) / 2 ** SEARCH_STEPS / PICO,
                        "verdict_ps": run.CAPTURE_VERDICT / PICO, "load_ff": CAPTURE_LOAD / FEMTO}

    # input capacitance, supply per state and swing from the slow edges
    slow = [events for job, events in sequences.items() if job.slew == CAP_SLEW and job.load == CAP_LOAD]
    if len(slow) != 1:
        raise LatchError(f"{cell} {corner.name}: the capacitance run is missing")
    charges, supplies = {}, {}
    for event in slow[0]:
        pair, (low, high) = ((latch.clock, levels["clock"]) if event["role"] == "clock"
                             else (latch.data, levels["data"]))
        for index, pin in enumerate(pair):
            pin_rises = event["rises"] == (index == 0)
            value = event["charge"][pin] / ((high - low) if pin_rises else (low - high))
            if value <= 0:
                raise LatchError(f"{cell} {corner.name}: pin {pin} takes a negative charge")
            charges.setdefault(pin, {}).setdefault("rise" if pin_rises else "fall", []).append(value / FEMTO)
        supplies.setdefault(event["state"], []).append(event["supply"])

        # Take the swing from D while the latch is transparent. A clock edge may start from a held
        # state in which D was against the value, with both outputs pulled toward each other.
        if event["role"] == "data":
            for pin, arc in event["outputs"].items():
                result["swing_mv"][pin] = abs(arc["after"] - arc["before"]) * 1e3
    result["capacitance_ff"] = {pin: {edge: sum(values) / len(values) for edge, values in edges.items()}
                                for pin, edges in charges.items()}

    # least output difference while D is against the held value
    held = [event["held_difference"] for event in slow[0] if event["role"] == "data" and "held_difference" in event]
    if not held:
        raise LatchError(f"{cell} {corner.name}: the capacitance run changes D on no held value")
    result["held_swing_mv"] = min(held) * 1e3
    result["supply_ma"] = {state: sum(values) / len(values) * 1e3 for state, values in supplies.items()}
    if len(result["supply_ma"]) != 4 or set(result["swing_mv"]) != set(outputs):
        raise LatchError(f"{cell} {corner.name}: the capacitance run does not give every state")
    result["nominal"] = {"slew_ps": NOMINAL_SLEW / PICO, "load_ff": NOMINAL_LOAD / FEMTO}
    return result
