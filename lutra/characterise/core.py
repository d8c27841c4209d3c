"""Characterisation of the buffers: tables, capacitances, supply and largest rate"""

import dataclasses
import math
import os
from pathlib import Path

from .. import cores
from . import divider, latch, measure, run, setup
from .grid import CAP_LOAD, CAP_SLEW, LOADS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS
from .run import FEMTO, PICO, Job

RATE_SLEW, RATE_LOAD = NOMINAL_SLEW, NOMINAL_LOAD
RATE_FREQUENCIES = tuple(value * 1e9 for value in range(10, 105, 5))
RATE_SWING = 0.25
RC_SPAN = math.log((1 - measure.LOW) / (1 - measure.HIGH))
RUN_MEASURED = run.RATE_MEASURED


class CharacteriseError(Exception):
    """A cell or a run that gives no characterisation."""


def plan(cell, corner):
    """Every run of one cell at one corner."""
    jobs = [Job(cell, corner, "edge", rising, slew, load)
            for slew in SLEWS for load in LOADS for rising in (True, False)]
    jobs += [Job(cell, corner, "edge", rising, CAP_SLEW, CAP_LOAD) for rising in (True, False)]
    jobs += [Job(cell, corner, "rate", frequency=frequency, load=RATE_LOAD)
             for frequency in RATE_FREQUENCIES]
    return list(dict.fromkeys(jobs))


def read_edge(job, wave, pair, outputs, vdd):
    """Figures of one edge run: each output's delay and slew, input charges, supply current."""
    names = run.probes(pair, outputs)
    times, columns = measure.read_columns(wave, names)
    start, settle = run.EDGE_START, times[-1] - run.SETTLE_WINDOW
    stimulus = columns[f"v({pair[0].lower()})"]
    figures = {"outputs": {}, "charge": {}, "supply_before": columns["i(vdut)"][0],
               "supply_after": columns["i(vdut)"][-1]}
    for pin in outputs:
        figures["outputs"][pin] = measure.arc(times, stimulus, columns[f"v({pin.lower()})"], start, settle)
    middle = measure.level_time(times, stimulus, *measure.edge(times, stimulus, start, settle),
                                measure.MIDDLE, start)
    for pin in pair:
        delivered = -measure.charge(times, columns[f"i(v{pin.lower()})"], start, middle)
        figures["charge"][pin] = delivered
    true, complement = (columns[f"v({pin.lower()})"] for pin in outputs)
    difference = [a - b for a, b in zip(true, complement)]
    crossing = measure.crossing(times, difference, 0.0, difference[-1] > difference[0], start)
    if crossing is None:
        raise measure.MeasureError(f"{wave}: the outputs never cross")
    figures["crossing"] = crossing - middle

    meeting = measure.meeting_delays(times, {pin: columns[f"v({pin.lower()})"] for pin in outputs},
                                     figures["outputs"], start, middle)
    measure.check_crossing(figures["crossing"], figures["outputs"], outputs, wave, meeting)
    if figures["supply_before"] <= 0 or figures["supply_after"] <= 0:
        raise measure.MeasureError(f"{wave}: the cell draws no supply current")
    return figures


def read_rate(job, wave, pair, outputs):
    """Least single-ended output swing over the last cycles of a clock run."""
    times, columns = measure.read_columns(wave, run.probes(pair, outputs))
    period = 1 / job.frequency
    start = times[-1] - run.RATE_MEASURED * period
    swings = []
    for pin in outputs:
        values = [value for time, value in zip(times, columns[f"v({pin.lower()})"]) if time >= start]
        if len(values) < 10:
            raise measure.MeasureError(f"{wave}: too few points in the measured cycles")
        swings.append(max(values) - min(values))
    return min(swings)


def largest_rate(swings):
    """Highest clock frequency below which every point keeps RATE_SWING of single-ended swing."""
    ordered = sorted(swings.items())
    if not ordered or ordered[0][1] < RATE_SWING:
        raise CharacteriseError("the output swing is below "
                                f"{RATE_SWING * 1e3:.0f} mV at the lowest clock frequency")
    best = ordered[0][0]
    for frequency, swing in ordered:
        if swing < RATE_SWING:
            break
        best = frequency
    return best


def rc_rate(slew, swing):
    """Frequency at which a first-order output keeps RATE_SWING of its full swing under a square
    clock (steady state swing * tanh(T / 4 tau)), with tau taken from a 20 % to 80 % slew."""
    tau = slew / RC_SPAN
    share = RATE_SWING / swing
    if not 0 < share < 1:
        raise CharacteriseError(f"full swing {swing * 1e3:.0f} mV is not above {RATE_SWING * 1e3:.0f} mV")
    return 1 / (4 * tau * math.atanh(share))


def follower_rate(tau, gain, slew, amplitude, steps=1000, cycles=12, halvings=40):
    """Frequency at which the input clock (straight ramps of the given 20 % to 80 % slew and the
    given amplitude), through one pole of time constant tau and a gain, keeps RATE_SWING of swing.

    The pole is stepped exactly over a fixed count of points per period, and the frequency is found
    by a fixed count of halvings between 1 GHz and 1 THz.
    """
    if not tau > 0 or not gain > 0:
        raise CharacteriseError(f"no follower model for tau {tau:g} s and gain {gain:g}")

    def swing(frequency):
        period = 1 / frequency
        ramp = min(slew / (measure.HIGH - measure.LOW), period / 2)
        width = max(period / 2 - ramp, 0.0)
        step = period / steps
        decay = math.exp(-step / tau)
        value, low, high = 0.0, math.inf, -math.inf
        for index in range(cycles * steps):
            time = (index * step) % period
            if time < ramp:
                drive = time / ramp
            elif time < ramp + width:
                drive = 1.0
            elif time < 2 * ramp + width:
                drive = 1.0 - (time - ramp - width) / ramp
            else:
                drive = 0.0
            value = drive + (value - drive) * decay
            if index >= (cycles - RUN_MEASURED) * steps:
                low, high = min(low, value), max(high, value)
        return gain * amplitude * (high - low)

    low, high = 1e9, 1e12
    if swing(low) < RATE_SWING:
        raise CharacteriseError("the follower model keeps less than "
                                f"{RATE_SWING * 1e3:.0f} mV at 1 GHz")
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if swing(middle) >= RATE_SWING else (low, middle)
    return low


def table(edges, pin, rising, key):
    rows = []
    for slew in SLEWS:
        row = []
        for load in LOADS:
            found = [figures["outputs"][pin] for job, figures in edges.items()
                     if job.slew == slew and job.load == load
                     and figures["outputs"][pin]["rising"] == rising]
            if len(found) != 1:
                raise CharacteriseError(f"{pin}: {len(found)} {'rising' if rising else 'falling'} "
                                        f"edges at slew {slew / PICO:g} ps, load {load / FEMTO:g} fF")
            row.append(found[0][key])
        rows.append(row)
    return rows


def collect(cell, corner, logic, edges, rates, levels):
    """Tables and figures of one cell at one corner, in ps, fF, mA and mV."""
    pair = logic.pairs[0]
    outputs = list(logic.outputs)
    low, high = levels
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "slews_ps": [s / PICO for s in SLEWS], "loads_ff": [c / FEMTO for c in LOADS],
              "input_levels_v": [low, high], "arcs": {}, "capacitance_ff": {}, "supply_ma": {},
              "swing_mv": {}, "crossing_ps": {}}
    grid = {job: figures for job, figures in edges.items() if job.slew in SLEWS and job.load in LOADS}
    for pin, (related, sense, function) in logic.outputs.items():
        result["arcs"][pin] = {"related": related, "sense": sense, "function": function}
        for rising, edge_name in ((True, "rise"), (False, "fall")):
            result["arcs"][pin][edge_name] = {
                "delay_ps": [[v / PICO for v in row] for row in table(grid, pin, rising, "delay")],
                "slew_ps": [[v / PICO for v in row] for row in table(grid, pin, rising, "slew")]}

    # input capacitance from the slow edge, as charge over swing
    for job, figures in edges.items():
        if job.slew != CAP_SLEW or job.load != CAP_LOAD:
            continue
        for index, pin in enumerate(pair):
            pin_rises = job.rising == (index == 0)
            value = figures["charge"][pin] / ((high - low) if pin_rises else (low - high))
            if value <= 0:
                raise CharacteriseError(f"{cell} {corner.name}: pin {pin} takes a negative charge")
            result["capacitance_ff"].setdefault(pin, {})["rise" if pin_rises else "fall"] = value / FEMTO
        for pin in outputs:
            arc = figures["outputs"][pin]
            result["swing_mv"][pin] = abs(arc["after"] - arc["before"]) * 1e3
        state = "!" + pair[0] if job.rising else pair[0]
        result["supply_ma"][state] = figures["supply_before"] * 1e3

    # differential crossing at the nominal slew and load
    for job, figures in grid.items():
        if job.slew == NOMINAL_SLEW and job.load == NOMINAL_LOAD:
            result["crossing_ps"]["rise" if job.rising else "fall"] = figures["crossing"] / PICO
    if len(result["crossing_ps"]) != 2:
        raise CharacteriseError(f"{cell} {corner.name}: the nominal runs are missing")
    if len(result["capacitance_ff"]) != len(pair) or len(result["supply_ma"]) != 2:
        raise CharacteriseError(f"{cell} {corner.name}: the capacitance runs are missing")

    # largest clock frequency, against a first-order estimate from the slew table
    frequency = largest_rate({job.frequency: swing for job, swing in rates.items()})
    slew_index, load_index = SLEWS.index(RATE_SLEW), LOADS.index(RATE_LOAD)
    slews = [result["arcs"][pin][edge]["slew_ps"][slew_index][load_index] * PICO
             for pin in outputs for edge in ("rise", "fall")]
    # the clocked swing at the lowest frequency, overshoot included, is the full swing of the model
    swing = min(rates.items(), key=lambda item: item[0].frequency)[1]
    if logic.follower:
        # a follower's own pole, from its slews at the fastest input less that input's slew
        fastest = [result["arcs"][pin][edge]["slew_ps"][0][load_index] * PICO
                   for pin in outputs for edge in ("rise", "fall")]
        own = math.sqrt(max((sum(fastest) / len(fastest)) ** 2 - SLEWS[0] ** 2, 0.0))
        estimate = follower_rate(own / RC_SPAN, swing / (high - low), RATE_SLEW, high - low)
    else:
        # one time constant for both edges, from the mean of the rising and falling slews
        estimate = rc_rate(sum(slews) / len(slews), swing)
    result["nominal"] = {"slew_ps": NOMINAL_SLEW / PICO, "load_ff": NOMINAL_LOAD / FEMTO}
    result["rate"] = {"largest_ghz": frequency / 1e9, "estimate_ghz": estimate / 1e9,
                      "step_ghz": (RATE_FREQUENCIES[1] - RATE_FREQUENCIES[0]) / 1e9,
                      "input_slew_ps": RATE_SLEW / PICO, "load_ff": RATE_LOAD / FEMTO,
                      "least_swing_mv": RATE_SWING * 1e3,
                      "swings_mv": {f"{job.frequency / 1e9:g}": swing * 1e3
                                    for job, swing in sorted(rates.items(), key=lambda x: x[0].frequency)}}
    return result


def trial_runner(context, folder):
    """A callable that simulates the capture runs of one search, each in its own folder."""
    cell, name, ports, fixture, logic, values, outputs, netlists, header, spiceinit, ledger, nodesets = context

    def trial_run(job, number):
        job = dataclasses.replace(job, cell=cell, corner=name)
        text, _ = run.deck(job, ports, fixture, None, values, outputs, latch=logic, nodeset=True)
        given = dict(netlists, nodeset=nodesets[run.start_state(job, latch=logic)])
        wave = run.simulate(folder / f"step{number:02d}", text, given, header, spiceinit, ledger, (cell, name))
        return latch.read_capture(job, wave, logic, outputs, values["outputs"])

    return trial_run


def search_work(context, folder, clock_slew, data_slew, rising, load):
    """One setup and hold search, as a callable for the worker pool."""
    trial_run = trial_runner(context, folder)

    def work():
        try:
            return latch.search(trial_run, clock_slew, data_slew, rising, load)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{context[0]} {context[1]}: search of data "
                                    f"{'rise' if rising else 'fall'} at clock {clock_slew / PICO:g} ps, data "
                                    f"{data_slew / PICO:g} ps, load {load / FEMTO:g} fF: {error}") from None

    return work


def operating_point_work(folder, text, netlists, header, spiceinit, ledger, key):
    """One operating-point run, as a callable that returns the path of its nodeset file."""

    def work():
        run.simulate(folder, text, netlists, header, spiceinit, ledger, key)
        path = folder / "nodeset.spice"
        path.write_text(run.nodeset_of(folder / "nodes.txt"))
        return path

    return work


def characterise(cells, corner_names, limits, config, extracted, out, jobs=None):
    """Characterise every cell at every corner, all runs in parallel.

    The operating point of each start state is solved once, first, and every run of that state
    starts from it. Then the searches of the latches go first, because each is a chain of runs.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"no .spiceinit at {spiceinit}")
    all_corners = setup.corners(limits)
    fixture = setup.fixture(config)
    bias = Path(extracted) / "lutra_bias.spice"
    if not bias.is_file():
        raise CharacteriseError(f"no extracted lutra_bias at {bias}; run make extract")
    jobs = jobs or cores()

    # runs and searches of every cell and corner, with the start state of each
    ledger = run.Ledger()
    planned, contexts = [], {}
    for cell in cells:
        if cell not in setup.LOGIC:
            raise CharacteriseError(f"no logic is known for {cell}")
        logic = setup.LOGIC[cell]
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}; run make extract")
        ports = run.ports_of(netlist, cell)
        levels = setup.cell_levels(config, cell)
        netlists = {"cell": netlist, "bias": bias}
        for name in corner_names:
            if name not in all_corners:
                raise CharacteriseError(f"{limits} has no corner {name}")
            corner = all_corners[name]
            header = corner.header(pdk_root)
            folder = Path(out) / cell / name
            if isinstance(logic, setup.Divider):
                try:
                    low, start = setup.start_levels(config, cell, logic, corner)
                    logic = dataclasses.replace(logic, low=low, start=start)
                    values = {"clock": setup.pair_levels(levels, logic.clock, corner),
                              "outputs": {pin: setup.pin_levels(levels, pin, corner) for pin in logic.outputs}}
                except setup.SetupError as error:
                    raise CharacteriseError(f"{cell}: {error}") from None
                pairs = {logic.clock: values["clock"]}
                runs, searches = divider.plan(cell, name), []
                states = [run.start_state(job, latch=logic) for job in runs]
            elif isinstance(logic, setup.Latch):
                try:
                    values = {"data": setup.pair_levels(levels, logic.data, corner),
                              "clock": setup.pair_levels(levels, logic.clock, corner),
                              "outputs": {pin: setup.pin_levels(levels, pin, corner) for pin in logic.outputs}}
                except setup.SetupError as error:
                    raise CharacteriseError(f"{cell}: {error}") from None
                pairs = {logic.data: values["data"], logic.clock: values["clock"]}
                runs = latch.plan(cell, name)
                searches = latch.searches()
                states = [run.start_state(job, latch=logic) for job in runs]
                states += [run.start_state(Job(cell, name, "capture", rising), latch=logic)
                           for _, _, rising, _ in searches]
            else:
                pair = logic.pairs[0]
                values = tuple(setup.evaluate(level, corner.names()) for level in levels[pair[0]])
                if len(values) != 2 or values[0] >= values[1]:
                    raise CharacteriseError(f"{cell}: levels of {pair[0]} must be [low, high]")
                pairs = {tuple(pair): values}
                runs, searches = plan(cell, name), []
                states = [run.start_state(job, pair=pair) for job in runs]
            contexts[(cell, name)] = (corner, logic, values)
            planned.append({"cell": cell, "name": name, "logic": logic, "ports": ports, "values": values,
                            "pairs": pairs, "runs": runs, "searches": searches, "states": list(dict.fromkeys(states)),
                            "netlists": netlists, "header": header, "folder": folder, "nodesets": {}})

    # operating points, one per start state of each cell and corner
    points, point_keys = [], []
    for entry in planned:
        for state in entry["states"]:
            held = entry["logic"].start if isinstance(entry["logic"], setup.Divider) else ()
            text = run.operating_point_deck(entry["cell"], entry["ports"], fixture, state, entry["pairs"], held)
            points.append(operating_point_work(entry["folder"] / run.state_name(state), text, entry["netlists"],
                                               entry["header"], spiceinit, ledger, (entry["cell"], entry["name"])))
            point_keys.append((entry, state))
    print(f"solving {len(points)} operating points on {jobs} workers", flush=True)
    for (entry, state), path in zip(point_keys, run.run_all(points, jobs)):
        entry["nodesets"][state] = path

    # the searches, then every other run
    chains, chain_keys, work, keys = [], [], [], []
    for entry in planned:
        cell, name, logic, folder = entry["cell"], entry["name"], entry["logic"], entry["folder"]
        outputs = list(logic.outputs)
        key = (cell, name)
        if isinstance(logic, setup.Latch):
            context = (cell, name, entry["ports"], fixture, logic, entry["values"], outputs, entry["netlists"],
                       entry["header"], spiceinit, ledger, entry["nodesets"])
            for clock_slew, data_slew, rising, load in entry["searches"]:
                place = folder / (f"search_{'rise' if rising else 'fall'}_c{clock_slew / PICO:g}ps"
                                  f"_d{data_slew / PICO:g}ps_l{load / FEMTO:g}ff")
                chains.append(search_work(context, place, clock_slew, data_slew, rising, load))
                chain_keys.append((cell, name, (clock_slew, data_slew, rising, load)))
        for job in entry["runs"]:
            if isinstance(logic, (setup.Latch, setup.Divider)):
                text, _ = run.deck(job, entry["ports"], fixture, None, entry["values"], outputs, latch=logic,
                                   nodeset=True)
                state = run.start_state(job, latch=logic)
            else:
                pair = logic.pairs[0]
                text, _ = run.deck(job, entry["ports"], fixture, pair, entry["values"], outputs, RATE_SLEW,
                                   logic.settle, nodeset=True)
                state = run.start_state(job, pair=pair)
            netlists = dict(entry["netlists"], nodeset=entry["nodesets"][state])
            work.append(lambda f=folder / job.name, t=text, n=netlists, h=entry["header"], k=key:
                        run.simulate(f, t, n, h, spiceinit, ledger, k))
            keys.append(job)
    print(f"running {len(chains)} setup and hold searches of up to {2 * latch.SEARCH_STEPS + 2} runs each and "
          f"{len(work)} other ngspice runs on {jobs} workers", flush=True)
    finished = run.run_all(chains + work, jobs)
    searched, waves = finished[:len(chains)], finished[len(chains):]

    results = {}
    for (cell, name), (corner, logic, values) in contexts.items():
        outputs = list(logic.outputs)
        runs = [(job, wave) for job, wave in zip(keys, waves) if (job.cell, job.corner) == (cell, name)]
        if isinstance(logic, setup.Divider):
            try:
                sequences = {job: divider.read_sequence(job, wave, logic, outputs) for job, wave in runs}
                result = divider.collect(cell, corner, logic, sequences, values)
            except (measure.MeasureError, divider.DividerError) as error:
                raise CharacteriseError(str(error)) from None
        elif isinstance(logic, setup.Latch):
            sequences = {}
            for job, wave in runs:
                try:
                    sequences[job] = latch.read_sequence(job, wave, logic, outputs)
                except measure.MeasureError as error:
                    raise CharacteriseError(str(error)) from None
            constraints = {key[2]: found for key, found in zip(chain_keys, searched) if key[:2] == (cell, name)}
            try:
                result = latch.collect(cell, corner, logic, sequences, constraints, values)
            except latch.LatchError as error:
                raise CharacteriseError(str(error)) from None
        else:
            edges, rates = {}, {}
            pair = logic.pairs[0]
            for job, wave in runs:
                try:
                    if job.kind == "edge":
                        edges[job] = read_edge(job, wave, pair, outputs, corner.vdd)
                    else:
                        rates[job] = read_rate(job, wave, pair, outputs)
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{wave}: {error}") from None
            result = collect(cell, corner, logic, edges, rates, values)
        count, seconds = ledger.of((cell, name))
        result["runs"] = {"count": count, "cpu_s": round(seconds, 1)}
        results.setdefault(cell, {})[name] = result
        print(f"characterised {cell} at {name}: {count} ngspice runs, {seconds / 60:.2f} CPU-minutes", flush=True)
    return results
