"""Characterisation of the static dividers"""

from . import measure, run
from .grid import CAP_LOAD, CAP_SLEW, LOADS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS
from .latch import LatchError, table
from .run import FEMTO, PICO, Job


class DividerError(Exception):
    """A divider run or result that gives no characterisation."""


def plan(cell, corner):
    """The timing runs of one divider at one corner: every slew and load, and the slow edges for
    the clock capacitances."""
    jobs = [Job(cell, corner, "sequence", slew=slew, load=load) for slew in SLEWS for load in LOADS]
    jobs.append(Job(cell, corner, "sequence", slew=CAP_SLEW, load=CAP_LOAD))
    return list(dict.fromkeys(jobs))


def expected():
    """Clock and state after each event of a timing run, from state 0 with the clock low."""
    value, states = 0, []
    for _, rises in run.DIVIDER_EVENTS:
        if not rises:
            value = 1 - value
        states.append((rises, value))
    return states


def read_sequence(job, wave, divider, outputs):
    """Figures of every clock event of a timing run: the output arcs where the clock falls, a check
    that the outputs stand where it rises, the clock charges, the supply current and the settled
    output levels. The run must start in state 0."""
    inputs = divider.inputs()
    times, columns = measure.read_columns(wave, run.probes(inputs, outputs))
    true_pin, complement_pin = outputs
    start_difference = columns[f"v({true_pin.lower()})"][0] - columns[f"v({complement_pin.lower()})"][0]
    if abs(start_difference) < measure.LEAST_SWING:
        raise measure.MeasureError(f"{wave}: the run starts with {true_pin} - {complement_pin} at "
                                   f"{start_difference * 1e3:+.1f} mV, which holds no state")
    if (start_difference > 0) != divider.high_in(true_pin, 0):
        raise measure.MeasureError(f"{wave}: the run does not start in state 0")
    starts, _ = run.event_times(job.slew, divider)
    ends = starts[1:] + [times[-1]]
    events = []
    value = 0
    for (role, rises), start, end, (_, after) in zip(run.DIVIDER_EVENTS, starts, ends, expected()):
        part_times, part = measure.window(times, columns, start - run.LATCH_WINDOW, end)
        settle_from = end - run.LATCH_WINDOW
        stimulus = part[f"v({divider.clock[0].lower()})"]
        where = f"{wave}: clock {'rise' if rises else 'fall'} at {start / PICO:.1f} ps"
        event = {"role": role, "rises": rises, "state": f"{'' if rises else '!'}{divider.clock[0]}", "value": after,
                 "outputs": {}, "charge": {}, "supply": part["i(vdut)"][-1]}
        try:
            before, after_level = measure.edge(part_times, stimulus, start, settle_from)
            middle = measure.level_time(part_times, stimulus, before, after_level, measure.MIDDLE, start)
            true, complement = (part[f"v({pin.lower()})"] for pin in outputs)
            if after != value:
                for pin in outputs:
                    arc = measure.arc(part_times, stimulus, part[f"v({pin.lower()})"], start, settle_from)
                    if arc["rising"] != divider.high_in(pin, after):
                        raise measure.MeasureError(f"{pin} moves the wrong way")
                    event["outputs"][pin] = arc
                difference = [a - b for a, b in zip(true, complement)]
                crossing = measure.crossing(part_times, difference, 0.0, divider.high_in(true_pin, after), start)
                if crossing is None:
                    raise measure.MeasureError("the outputs never cross")
                event["crossing"] = crossing - middle
                meeting = measure.meeting_delays(part_times, {pin: part[f"v({pin.lower()})"] for pin in outputs},
                                                 event["outputs"], start, middle)
                measure.check_crossing(event["crossing"], event["outputs"], outputs, where, meeting)
            else:
                # the rising clock hands the state to the master, so the outputs only feel its kick
                for pin in outputs:
                    values = part[f"v({pin.lower()})"]
                    moved = abs(values[-1] - measure.value_at(part_times, values, start))
                    if moved >= measure.LEAST_SWING:
                        raise measure.MeasureError(f"{pin} settles {moved * 1e3:.1f} mV away while the "
                                                   f"divider should hold")
                sign = 1 if divider.high_in(true_pin, value) else -1
                if any(sign * (a - b) <= 0 for a, b in zip(true, complement)):
                    raise measure.MeasureError(f"{true_pin} - {complement_pin} changes sign while the "
                                               f"divider should hold")
            for pin in divider.clock:
                event["charge"][pin] = -measure.charge(part_times, part[f"i(v{pin.lower()})"], start, middle)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        if event["supply"] <= 0:
            raise measure.MeasureError(f"{where}: the cell draws no supply current")
        event["after"] = {pin: part[f"v({pin.lower()})"][-1] for pin in outputs}
        value = after
        events.append(event)
    return events


def collect(cell, corner, divider, sequences, levels):
    """Tables and figures of one divider at one corner, in ps, fF, mA and mV.

    sequences maps each timing run to its events, and levels holds the (low, high) of the "clock"
    pair and of each output under "outputs".
    """
    outputs = list(divider.outputs)
    clock = divider.clock[0]
    functions = divider.functions()
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kind": "divider",
              "slews_ps": [s / PICO for s in SLEWS], "loads_ff": [c / FEMTO for c in LOADS],
              "input_levels_v": {clock: list(levels["clock"])},
              "output_levels_v": {pin: list(levels["outputs"][pin]) for pin in outputs},
              "divider": {"clocked_on": f"!{clock}", "next_state": divider.states[1],
                          "states": list(divider.states), "low_at_start": divider.low},
              "arcs": {}, "capacitance_ff": {}, "supply_ma": {}, "swing_mv": {}, "held_swing_mv": {},
              "crossing_ps": {}}

    # delay and slew tables, one per output and edge
    found = {}
    for job, events in sequences.items():
        if job.slew not in SLEWS or job.load not in LOADS:
            continue
        for event in events:
            for pin, arc in event["outputs"].items():
                for key in ("delay", "slew"):
                    place = found.setdefault((pin, arc["rising"], key), {})
                    if (job.slew, job.load) in place:
                        raise DividerError(f"{cell} {corner.name}: two {'rising' if arc['rising'] else 'falling'} "
                                           f"{pin} edges at one point")
                    place[(job.slew, job.load)] = arc[key]
            if job.slew == NOMINAL_SLEW and job.load == NOMINAL_LOAD and event["outputs"]:
                edge = "rise" if divider.high_in(outputs[0], event["value"]) else "fall"
                result["crossing_ps"][edge] = event["crossing"] / PICO
    for pin in outputs:
        arc = {"related": clock, "type": "falling_edge", "sense": "non_unate", "function": functions[pin]}
        for rising, edge in ((True, "rise"), (False, "fall")):
            where = f"the {clock} to {pin} {edge} table of {cell} at {corner.name}"
            try:
                arc[edge] = {f"{key}_ps": table(found.get((pin, rising, key), {}), SLEWS, LOADS, where)
                             for key in ("delay", "slew")}
            except LatchError as error:
                raise DividerError(str(error)) from None
        result["arcs"][pin] = [arc]
    if set(result["crossing_ps"]) != {"rise", "fall"}:
        raise DividerError(f"{cell} {corner.name}: the nominal timing run is missing")

    # clock capacitance, supply per clock level and output levels from the slow edges
    slow = [events for job, events in sequences.items() if job.slew == CAP_SLEW and job.load == CAP_LOAD]
    if len(slow) != 1:
        raise DividerError(f"{cell} {corner.name}: the capacitance run is missing")
    low, high = levels["clock"]
    charges, supplies = {}, {}
    for event in slow[0]:
        for index, pin in enumerate(divider.clock):
            pin_rises = event["rises"] == (index == 0)
            value = event["charge"][pin] / ((high - low) if pin_rises else (low - high))
            if value <= 0:
                raise DividerError(f"{cell} {corner.name}: pin {pin} takes a negative charge")
            charges.setdefault(pin, {}).setdefault("rise" if pin_rises else "fall", []).append(value / FEMTO)
        supplies.setdefault(event["state"], []).append(event["supply"])
    result["capacitance_ff"] = {pin: {edge: sum(values) / len(values) for edge, values in edges.items()}
                                for pin, edges in charges.items()}
    result["supply_ma"] = {state: sum(values) / len(values) * 1e3 for state, values in supplies.items()}
    if len(result["supply_ma"]) != 2:
        raise DividerError(f"{cell} {corner.name}: the capacitance run does not give both clock levels")

    # Take each output's swing between the two states at one clock level: while the clock is low
    # the slave passes the master's value on, and while it is high the slave holds.
    if [(event["rises"], event["value"]) for event in slow[0]] != expected():
        raise DividerError(f"{cell} {corner.name}: the capacitance run does not rise, fall, rise and fall")
    opened, toggled, held, back = slow[0]
    for pin in outputs:
        result["swing_mv"][pin] = abs(back["after"][pin] - toggled["after"][pin]) * 1e3
        result["held_swing_mv"][pin] = abs(opened["after"][pin] - held["after"][pin]) * 1e3
    result["nominal"] = {"slew_ps": NOMINAL_SLEW / PICO, "load_ff": NOMINAL_LOAD / FEMTO}
    return result
