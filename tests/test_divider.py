"""Divider characterisation, Liberty, Verilog and datasheet tests"""

import dataclasses
import json
import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, single_line, stops
from lutra import views
from lutra.characterise import divider, liberty, measure, run, setup
from lutra.characterise.grid import CAP_LOAD, CAP_SLEW, LOADS, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS
from lutra.characterise.run import FEMTO, PICO, Job
from test_characterise import CONFIG, CORNER, LIMITS, write_wave

DIVIDER = dataclasses.replace(setup.LOGIC["lutra_div2_ecl"], low="Q")
OUTPUTS = ["Q", "Q_N"]
PORTS = ["CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
CLOCK_LEVELS = (2.455, 2.755)
OUTPUT_LEVELS = {"Q": (3.4, 3.5), "Q_N": (3.4, 3.5)}
SLEW = 10 * PICO
TAU = 4 * PICO
SAMPLE = 0.2 * PICO
SEQUENCE_JOB = Job("lutra_div2_ecl", "tt", "sequence", slew=SLEW, load=10 * FEMTO)
START = (("Q", 3.3), ("Q_N", 3.6), ("MQ", 3.3), ("MQ_N", 3.6))


# power-up state from the configuration
def config_with(tmp_path, start, where="cell"):
    path = tmp_path / "config.toml"
    entry = f"start = {start}\n" if start is not None else ""
    library = entry if where == "library" else ""
    cell = entry if where == "cell" else ""
    path.write_text(f'[library]\ncells = ["lutra_div2_ecl"]\n{library}\n[[cell]]\nname = "lutra_div2_ecl"\n{cell}')
    return path


@pytest.mark.parametrize("start, where, low, nets", [
    ('{Q = "vdd - 0.3", Q_N = "vdd"}', "cell", "Q", {"Q": 3.3, "Q_N": 3.6}),
    ('{Q = "vdd", Q_N = "vdd - 0.3"}', "cell", "Q_N", {"Q": 3.6, "Q_N": 3.3}),
    ('{q = "vdd - 0.25", q_n = 3.6, MQ = "vdd - 0.25"}', "cell", "Q", {"q": 3.35, "q_n": 3.6, "MQ": 3.35}),
    ('{Q = "vdd - 0.3", Q_N = "vdd"}', "library", "Q", {"Q": 3.3, "Q_N": 3.6}),
])
def test_start_levels(tmp_path, start, where, low, nets):
    print(f"check: start {start} in the {where} puts {low} low at power-up and holds {nets}")
    found_low, found_nets = setup.start_levels(config_with(tmp_path, start, where), "lutra_div2_ecl",
                                               DIVIDER, CORNER)
    assert found_low == low and dict(found_nets) == pytest.approx(nets)


@pytest.mark.parametrize("start, words", [
    (None, "has no start"),
    ('{Q = "vdd - 0.3"}', "gives no level for Q_N"),
    ('{Q = "vdd", Q_N = "vdd"}', "at one level"),
    ('{Q = "vdd - x", Q_N = "vdd"}', "names x"),
])
def test_start_levels_fail(tmp_path, start, words):
    print(f"check: start {start} stops with '{words}'")
    assert words in stops(setup.SetupError, lambda: setup.start_levels(
        config_with(tmp_path, start), "lutra_div2_ecl", DIVIDER, CORNER))


def test_divider_functions():
    print("check: the output that is low at power-up takes state 0, the other its complement")
    assert DIVIDER.functions() == {"Q": "IQ", "Q_N": "IQN"}
    assert dataclasses.replace(DIVIDER, low="Q_N").functions() == {"Q": "IQN", "Q_N": "IQ"}
    assert DIVIDER.high_in("Q_N", 0) and DIVIDER.high_in("Q", 1) and not DIVIDER.high_in("Q", 0)


# decks
def test_divider_start_state():
    print("check: a divider starts its runs with CLK low, as signoff powers it up")
    assert run.start_state(SEQUENCE_JOB, latch=DIVIDER) == ((("CLK", "CLK_N"), False),)
    assert run.state_name(run.start_state(SEQUENCE_JOB, latch=DIVIDER)) == "op_clk_low"


def test_divider_start_state_of_other_runs():
    print("check: a divider has no edge or rate run")
    assert "no edge run" in stops(run.RunError, lambda: run.start_state(
        Job("lutra_div2_ecl", "tt", "edge"), latch=DIVIDER))


def test_divider_sequence_sources():
    print("check: a divider run drives only the clock pair: low, then a rise, a fall, a rise and a fall, "
          f"each followed by {run.DIVIDER_SETTLE / PICO:g} ps")
    text, stop = run.sequence_sources(DIVIDER, {"clock": CLOCK_LEVELS}, SLEW)
    assert [line.split()[0] for line in text.splitlines()] == ["vclk", "vclk_n"]
    starts, end = run.event_times(SLEW, DIVIDER)
    ramp = SLEW / run.SLEW_SPAN
    assert stop == end == pytest.approx(run.EDGE_START + 4 * (ramp + run.DIVIDER_SETTLE))
    assert starts == pytest.approx([run.EDGE_START + index * (ramp + run.DIVIDER_SETTLE) for index in range(4)])
    clock = text.splitlines()[0]
    assert clock.startswith("vclk clk 0 pwl(0.000000e+00 2.455000")
    assert f"{starts[0]:.6e} 2.455000 {starts[0] + ramp:.6e} 2.755000" in clock
    assert f"{starts[1]:.6e} 2.755000 {starts[1] + ramp:.6e} 2.455000" in clock


def test_divider_operating_point_holds_the_start():
    print("check: the operating point of a divider's start state holds every start net, ports by name and "
          "inner nets inside the cell, with CLK low")
    state = run.start_state(SEQUENCE_JOB, latch=DIVIDER)
    text = run.operating_point_deck("lutra_div2_ecl", PORTS, "xbias IREF_FIXTURE VB VCC VEE lutra_bias", state,
                                    {("CLK", "CLK_N"): CLOCK_LEVELS}, START)
    lines = text.splitlines()
    for line in ("vclk clk 0 2.455000", "vclk_n clk_n 0 2.755000", "vstart_q q 0 3.300000",
                 "vstart_q_n q_n 0 3.600000", "vstart_mq xdut.mq 0 3.300000", "vstart_mq_n xdut.mq_n 0 3.600000"):
        assert line in lines
    assert "xdut clk clk_n q q_n vb vcc_dut vee lutra_div2_ecl" in lines


# timing runs of an ideal divider
def clock_share(times, slew=SLEW):
    """Share of its swing (1 high) of the clock over a timing run."""
    starts, _ = run.event_times(slew, DIVIDER)
    ramp = slew / run.SLEW_SPAN
    values = []
    for time in times:
        value = 0.0
        for start, (_, rises) in zip(starts, run.DIVIDER_EVENTS):
            if time > start:
                share = min((time - start) / ramp, 1.0)
                value = share if rises else 1.0 - share
        values.append(value)
    return values


def divider_wave(tmp_path, extra=(0.5 * PICO, 1.5 * PICO), start_q=3.3, kick=0.0, settle_off=0.0,
                 charges=None, supplies=None, swap=False, q_sign=1):
    """An ideal divider run from state 0 (Q low): each output steps with TAU at the end of a falling
    clock ramp, plus its own extra delay; start_q is Q's first sample only; a kick of the given
    height on the low output during the second rising clock; settle_off leaves Q that much away by
    the end of that event; swap exchanges Q and Q_N 50 ps after the first fall; q_sign -1 moves Q
    the wrong way; charges in fF per clock pin and supplies in mA per clock level."""
    starts, stop = run.event_times(SLEW, DIVIDER)
    ramp = SLEW / run.SLEW_SPAN
    times = [index * SAMPLE for index in range(int(stop / SAMPLE) + 1)]
    clock = clock_share(times)
    toggles = [start + ramp for start, (_, rises) in zip(starts, run.DIVIDER_EVENTS) if not rises]
    columns = {}
    for pin, delay, first, height in (("Q", extra[0], 3.3, 0.3 * q_sign), ("Q_N", extra[1], 3.6, -0.3)):
        values = []
        for time in times:
            value = 0.0
            for number, when in enumerate(toggles):
                if time > when + delay:
                    step = 1 if number % 2 == 0 else -1
                    value += step * (1 - math.exp(-(time - when - delay) / TAU))
            values.append(first + height * value)
        columns[pin] = values
    if swap:
        for index, time in enumerate(times):
            if time > toggles[0] + 50 * PICO:
                columns["Q"][index], columns["Q_N"][index] = columns["Q_N"][index], columns["Q"][index]
    for index, time in enumerate(times):
        if starts[2] < time <= starts[3]:
            low = "Q" if columns["Q"][index] < columns["Q_N"][index] else "Q_N"
            share = max(0.0, 1 - abs(time - starts[2] - ramp - 2.5 * PICO) / (2.5 * PICO))
            columns[low][index] += kick * share
            columns["Q"][index] += settle_off * min(max((time - starts[2]) / (20 * PICO), 0.0), 1.0)
    columns["Q"][0] = start_q

    charges = charges or {"CLK": 26.0, "CLK_N": 27.0}
    currents = {pin: [0.0] * len(times) for pin in DIVIDER.clock}
    low_c, high_c = CLOCK_LEVELS
    for start, (_, rises) in zip(starts, run.DIVIDER_EVENTS):
        for number, pin in enumerate(DIVIDER.clock):
            step = (high_c - low_c) * (1 if rises == (number == 0) else -1)
            area = charges[pin] * FEMTO * step
            for index, time in enumerate(times):
                currents[pin][index] -= area / ramp * max(0.0, 1 - abs(time - start - ramp / 2) / (ramp / 2))
    supplies = supplies or {"CLK": 3.0, "!CLK": 3.1}
    supply = [supplies["CLK" if share > 0.5 else "!CLK"] * 1e-3 for share in clock]
    ordered = [[low_c + (high_c - low_c) * share for share in clock],
               [high_c - (high_c - low_c) * share for share in clock],
               columns["Q"], columns["Q_N"], currents["CLK"], currents["CLK_N"], supply]
    return write_wave(tmp_path / "wave.txt", times, ordered)


def read(wave, logic=DIVIDER):
    return divider.read_sequence(SEQUENCE_JOB, wave, logic, OUTPUTS)


def test_divider_expected_states():
    print("check: from state 0 with the clock low the divider holds on each rising clock and toggles on each "
          "falling one")
    assert divider.expected() == [(True, 0), (False, 1), (True, 1), (False, 0)]


def test_read_divider_sequence(tmp_path):
    print("check: the ideal divider gives the outputs' arcs at both falling clocks, each output at its own "
          "50 % point, the clock charges, the supply per clock level and the settled levels")
    events = read(divider_wave(tmp_path))
    assert [(event["rises"], event["value"], bool(event["outputs"])) for event in events] == \
        [(True, 0, False), (False, 1, True), (True, 1, False), (False, 0, True)]
    ramp = SLEW / run.SLEW_SPAN
    for event in (events[1], events[3]):
        for pin, extra in (("Q", 0.5 * PICO), ("Q_N", 1.5 * PICO)):
            arc = event["outputs"][pin]
            assert arc["rising"] == ((pin == "Q") == (event["value"] == 1))
            assert arc["delay"] == pytest.approx(ramp / 2 + extra + TAU * math.log(2), abs=0.05 * PICO)
            assert arc["slew"] == pytest.approx(TAU * math.log(4), abs=0.05 * PICO)
    assert [event["state"] for event in events] == ["CLK", "!CLK", "CLK", "!CLK"]
    assert [event["supply"] for event in events] == pytest.approx([3.0e-3, 3.1e-3, 3.0e-3, 3.1e-3])
    assert events[0]["charge"]["CLK"] == pytest.approx(26.0 * FEMTO * 0.3, rel=0.01)
    assert events[1]["charge"]["CLK_N"] == pytest.approx(27.0 * FEMTO * 0.3, rel=0.01)
    assert events[0]["after"] == pytest.approx({"Q": 3.3, "Q_N": 3.6}, abs=1e-6)
    assert events[1]["after"] == pytest.approx({"Q": 3.6, "Q_N": 3.3}, abs=1e-4)


@pytest.mark.parametrize("low, passes", [("Q", True), ("Q_N", False)])
def test_read_divider_start_state(tmp_path, low, passes):
    print(f"check: a run that starts with Q low {'passes' if passes else 'fails'} for a divider whose "
          f"{low} is low at power-up")
    wave = divider_wave(tmp_path)
    logic = dataclasses.replace(DIVIDER, low=low)
    if passes:
        read(wave, logic)
    else:
        assert "does not start in state 0" in stops(measure.MeasureError, lambda: read(wave, logic))


@pytest.mark.parametrize("difference, passes", [(-0.051, True), (-0.049, False), (0.049, False)])
def test_read_divider_balanced_start(tmp_path, difference, passes):
    print(f"check: a run that starts with Q - Q_N at {difference * 1e3:+.0f} mV "
          f"{'passes' if passes else 'holds no state'}")
    wave = divider_wave(tmp_path, start_q=3.6 + difference)
    if passes:
        read(wave)
    else:
        assert "holds no state" in stops(measure.MeasureError, lambda: read(wave))


@pytest.mark.parametrize("shift, holds", [(0.049, True), (0.051, False)])
def test_read_divider_settles_away(tmp_path, shift, holds):
    print(f"check: Q settling {shift * 1e3:.0f} mV away across the rising clock "
          f"{'passes' if holds else 'fails'} against the {measure.LEAST_SWING * 1e3:.0f} mV bound")
    wave = divider_wave(tmp_path, settle_off=-shift)
    if holds:
        read(wave)
    else:
        assert "while the divider should hold" in stops(measure.MeasureError, lambda: read(wave))


@pytest.mark.parametrize("kick, holds", [(0.25, True), (0.35, False)])
def test_read_divider_kick(tmp_path, kick, holds):
    print(f"check: a {kick * 1e3:.0f} mV kick on the low output during the rising clock "
          f"{'passes' if holds else 'fails'}, because past 300 mV Q - Q_N changes sign")
    wave = divider_wave(tmp_path, kick=kick)
    if holds:
        read(wave)
    else:
        assert "changes sign" in stops(measure.MeasureError, lambda: read(wave))


def test_read_divider_stuck(tmp_path):
    print("check: outputs that come back within the first clock event fail as not switching")
    wave = divider_wave(tmp_path, swap=True)
    assert "does not switch" in stops(measure.MeasureError, lambda: read(wave))


def test_read_divider_wrong_way(tmp_path):
    print("check: a Q that falls where the divider should raise it fails")
    wave = divider_wave(tmp_path, q_sign=-1, start_q=3.3)
    assert "Q moves the wrong way" in stops(measure.MeasureError, lambda: read(wave))


def test_read_divider_no_supply(tmp_path):
    print("check: a run in which the cell draws no supply current fails")
    wave = divider_wave(tmp_path, supplies={"CLK": 0.0, "!CLK": 3.0})
    assert "no supply current" in stops(measure.MeasureError, lambda: read(wave))


@pytest.mark.parametrize("edit, words", [
    (lambda path: path.unlink(), "wrote no waveform"),
    (lambda path: path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines())),
     "columns"),
    (lambda path: path.write_text(path.read_text().replace("e-03", "e-0x", 1)), "not a number"),
])
def test_read_divider_garbled(tmp_path, edit, words):
    print(f"check: a missing or garbled waveform stops with '{words}'")
    wave = divider_wave(tmp_path)
    edit(wave)
    assert words in stops(measure.MeasureError, lambda: read(wave))


# tables and figures of one divider
def coded(slew, load, pin, rising):
    """A delay in ps that names its table point, output and edge."""
    return slew / PICO + load / FEMTO / 100 + (0.5 if pin == "Q_N" else 0) + (0.25 if rising else 0)


def divider_events(job, levels=None):
    """Events of a timing run of the ideal divider, each delay naming its point; levels gives the
    settled output levels by clock level and state."""
    levels = levels or {(True, 0): (3.31, 3.59), (False, 1): (3.605, 3.295), (True, 1): (3.58, 3.32),
                        (False, 0): (3.298, 3.602)}
    events, value = [], 0
    low, high = CLOCK_LEVELS
    for rises, after in divider.expected():
        event = {"role": "clock", "rises": rises, "state": "CLK" if rises else "!CLK", "value": after,
                 "outputs": {}, "supply": (3.0 + 0.1 * (not rises)) * 1e-3,
                 "charge": {pin: size * FEMTO * (high - low) * (1 if rises == (number == 0) else -1)
                            for number, (pin, size) in enumerate((("CLK", 26.0), ("CLK_N", 27.0)))}}
        if after != value:
            for pin in OUTPUTS:
                pin_rises = DIVIDER.high_in(pin, after)
                code = coded(job.slew, job.load, pin, pin_rises)
                event["outputs"][pin] = {"delay": code * PICO, "slew": (code + 10) * PICO, "rising": pin_rises,
                                         "before": 3.3 if pin_rises else 3.6, "after": 3.6 if pin_rises else 3.3}
            event["crossing"] = (6.0 if after else 5.5) * PICO
        event["after"] = dict(zip(OUTPUTS, levels[(rises, after)]))
        value = after
        events.append(event)
    return events


def divider_levels():
    return {"clock": CLOCK_LEVELS, "outputs": OUTPUT_LEVELS}


def collected(sequences=None, logic=DIVIDER):
    sequences = sequences or {job: divider_events(job) for job in divider.plan("lutra_div2_ecl", "tt")}
    return divider.collect("lutra_div2_ecl", CORNER, logic, sequences, divider_levels())


def test_divider_plan():
    print("check: a divider at one corner takes one timing run per table point and one slow run")
    jobs = divider.plan("lutra_div2_ecl", "tt")
    assert len(jobs) == len(SLEWS) * len(LOADS) + 1 and all(job.kind == "sequence" for job in jobs)
    assert Job("lutra_div2_ecl", "tt", "sequence", slew=CAP_SLEW, load=CAP_LOAD) in jobs


def test_divider_collect_tables():
    print("check: each output has one falling-edge arc from CLK whose rise and fall tables hold the "
          "coded delay of every point, and the function that start gives it")
    result = collected()
    assert result["kind"] == "divider"
    assert result["divider"] == {"clocked_on": "!CLK", "next_state": "IQN", "states": ["IQ", "IQN"],
                                 "low_at_start": "Q"}
    for pin, function in (("Q", "IQ"), ("Q_N", "IQN")):
        [arc] = result["arcs"][pin]
        assert (arc["related"], arc["type"], arc["sense"], arc["function"]) == \
            ("CLK", "falling_edge", "non_unate", function)
        for rising, edge in ((True, "rise"), (False, "fall")):
            for row, slew in enumerate(SLEWS):
                for column, load in enumerate(LOADS):
                    code = coded(slew, load, pin, rising)
                    assert arc[edge]["delay_ps"][row][column] == pytest.approx(code)
                    assert arc[edge]["slew_ps"][row][column] == pytest.approx(code + 10)
    swapped = collected(logic=dataclasses.replace(DIVIDER, low="Q_N"))
    assert swapped["arcs"]["Q"][0]["function"] == "IQN" and swapped["divider"]["low_at_start"] == "Q_N"


def test_divider_collect_figures():
    print("check: supply per clock level, clock capacitances as charge over swing, the swing between the "
          "states at each clock level and the crossing of the nominal run")
    result = collected()
    assert result["supply_ma"] == pytest.approx({"CLK": 3.0, "!CLK": 3.1})
    assert result["capacitance_ff"]["CLK"] == pytest.approx({"rise": 26.0, "fall": 26.0})
    assert result["capacitance_ff"]["CLK_N"] == pytest.approx({"rise": 27.0, "fall": 27.0})
    # while CLK is low: 3.605 against 3.298 for Q, 3.295 against 3.602 for Q_N
    assert result["swing_mv"] == pytest.approx({"Q": 307.0, "Q_N": 307.0})
    # while CLK is high: 3.31 against 3.58 for Q, 3.59 against 3.32 for Q_N
    assert result["held_swing_mv"] == pytest.approx({"Q": 270.0, "Q_N": 270.0})
    assert result["crossing_ps"] == pytest.approx({"rise": 6.0, "fall": 5.5})


def test_divider_collect_missing():
    print("check: a missing table point, nominal run or capacitance run fails")
    jobs = divider.plan("lutra_div2_ecl", "tt")
    full = {job: divider_events(job) for job in jobs}
    for missing, words in ((Job("lutra_div2_ecl", "tt", "sequence", slew=SLEWS[0], load=LOADS[0]), "lacks a point"),
                           (Job("lutra_div2_ecl", "tt", "sequence", slew=NOMINAL_SLEW, load=NOMINAL_LOAD),
                            "lacks a point"),
                           (Job("lutra_div2_ecl", "tt", "sequence", slew=CAP_SLEW, load=CAP_LOAD),
                            "capacitance run is missing")):
        sequences = {job: events for job, events in full.items() if job != missing}
        assert words in stops(divider.DividerError, lambda: collected(sequences))


def test_divider_collect_negative_charge():
    print("check: a clock pin that takes a negative charge fails")
    jobs = divider.plan("lutra_div2_ecl", "tt")
    sequences = {job: divider_events(job) for job in jobs}
    slow = next(job for job in jobs if job.slew == CAP_SLEW)
    sequences[slow][0]["charge"]["CLK"] *= -1
    assert "negative charge" in stops(divider.DividerError, lambda: collected(sequences))


# Liberty
def divider_library(tmp_path, result=None):
    path = tmp_path / "lutra_tt.lib"
    path.write_text(liberty.write(CORNER, {"lutra_div2_ecl": result or collected()}, {"lutra_div2_ecl": 3096.576},
                                  "the divider tests"))
    return path


def test_divider_liberty_round_trip(tmp_path):
    print("check: a written divider reads back with its ff group, CLK as its clock and a falling-edge arc "
          "per output with every table")
    path = divider_library(tmp_path)
    text = path.read_text()
    assert 'ff (IQ, IQN) {\n      clocked_on : "!CLK";\n      next_state : "IQN";\n    }' in text
    assert "pin (CLK) {\n      direction : input;\n      clock : true;" in text
    assert "pin (CLK_N) {\n      direction : input;\n      capacitance" in text
    assert 'leakage_power () { when : "!CLK"; value : 11160; }' in text
    found = liberty.read_library(path)["lutra_div2_ecl"]
    assert found["ff"] == {"states": ["IQ", "IQN"], "clocked_on": "!CLK", "next_state": "IQN"}
    assert found["latch"] is None and found["constraints"] == {}
    for pin, function in (("Q", "IQ"), ("Q_N", "IQN")):
        [arc] = found["outputs"][pin]
        assert (arc["related"], arc["type"], arc["function"]) == ("CLK", "falling_edge", function)
        assert arc["tables"]["cell_rise"][0][0] == pytest.approx(coded(SLEWS[0], LOADS[0], pin, True))


@pytest.mark.parametrize("old, new, words", [
    ('      next_state : "IQN";\n', "", "needs two states"),
    ("ff (IQ, IQN)", "ff (IQ)", "needs two states"),
    ("    ff (IQ, IQN) {", '    latch (IQ, IQN) { enable : "CLK"; data_in : "CLK_N"; }\n    ff (IQ, IQN) {',
     "more than one latch or ff"),
])
def test_divider_liberty_garbled(tmp_path, old, new, words):
    print(f"check: a divider library with {old.strip()!r} replaced stops with '{words}'")
    path = divider_library(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert words in stops(liberty.LibertyError, lambda: liberty.read_library(path))


# Verilog
def divider_model(tmp_path, text_edit=None, ports=PORTS):
    path = divider_library(tmp_path)
    if text_edit:
        path.write_text(text_edit(path.read_text()))
    found = liberty.read_library(path)["lutra_div2_ecl"]
    return views.model_of("lutra_div2_ecl", ports, found, path)


def test_divider_verilog(tmp_path):
    print("check: the divider model powers up in state 0, passes the complement of IQ through a master "
          "and a slave latch, and carries the nominal delays of its falling-edge arcs")
    model = divider_model(tmp_path)
    assert "module lutra_div2_ecl (CLK, CLK_N, Q, Q_N, VB, VCC, VEE);" in model
    assert "  input CLK, CLK_N, VB;" in model and "  output Q, Q_N;" in model
    assert "    IQ = 1'b0;\n    MASTER = 1'b0;" in model
    assert "    if (CLK && !CLK_N)\n      MASTER = ~IQ;" in model
    assert "    if (!CLK && CLK_N)\n      IQ = MASTER;" in model
    assert "  assign Q = IQ;\n  assign Q_N = ~IQ;" in model
    slew, load = SLEWS.index(NOMINAL_SLEW), LOADS.index(NOMINAL_LOAD)
    for pin in OUTPUTS:
        rise, fall = (coded(SLEWS[slew], LOADS[load], pin, rising) for rising in (True, False))
        assert f"    (CLK => {pin}) = ({rise:.2f}, {fall:.2f});" in model


@pytest.mark.parametrize("edit, ports, words", [
    (lambda text: text.replace('clocked_on : "!CLK"', 'clocked_on : "CLK"'), PORTS, "toggles on a falling clock"),
    (lambda text: text.replace('next_state : "IQN"', 'next_state : "IQ"'), PORTS, "toggles on a falling clock"),
    (lambda text: text.replace('function : "IQN"', 'function : "CLK"'), PORTS, "is not IQ or IQN"),
    (lambda text: text.replace("timing_type : falling_edge", "timing_type : rising_edge"), PORTS,
     "falling_edge arc"),
    (None, ["CLK", "Q", "Q_N", "VB", "VCC", "VEE"], "no complement CLK_N"),
])
def test_divider_verilog_refuses(tmp_path, edit, ports, words):
    print(f"check: a divider library or port list that is not a falling-edge toggle stops with '{words}'")
    assert words in stops(views.ViewError, lambda: divider_model(tmp_path, edit, ports))


def test_divider_verilog_simulates(tmp_path):
    print("check: under iverilog the model starts with Q low, toggles as CLK falls, holds as CLK rises, "
          "and holds while the clock pair does not differ")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for this test")
    (tmp_path / "model.v").write_text(divider_model(tmp_path))
    (tmp_path / "bench.v").write_text("""`timescale 1ps/1fs
module bench;
  reg CLK = 0, CLK_N = 1;
  wire Q, Q_N;
  lutra_div2_ecl dut (.CLK(CLK), .CLK_N(CLK_N), .Q(Q), .Q_N(Q_N), .VB(1'b0), .VCC(), .VEE());
  initial begin
    #50 $display("start %b %b", Q, Q_N);
    CLK = 1; CLK_N = 0; #50 $display("rise %b %b", Q, Q_N);
    CLK = 0; CLK_N = 1; #50 $display("fall %b %b", Q, Q_N);
    CLK = 1; CLK_N = 0; #50 $display("rise %b %b", Q, Q_N);
    CLK_N = 1; #50 $display("equal %b %b", Q, Q_N);
    CLK = 0; #50 $display("fall %b %b", Q, Q_N);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(tmp_path / "model.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout
    print(out)
    lines = [line for line in out.splitlines() if line.split()[0] in ("start", "rise", "fall", "equal")]
    assert lines == ["start 0 1", "rise 0 1", "fall 1 0", "rise 1 0", "equal 1 0", "fall 0 1"]


# datasheet
def both_corners():
    tt = collected()
    slow = dict(collected(), corner="slow", vdd=3.42, temp=85.0)
    return {"tt": tt, "slow": slow}


def test_divider_datasheet():
    print("check: the divider datasheet gives the supply, both swings, the CLK to Q delays and slews of "
          "both corners, the power-up state, and the speed rows with the bench that measures them")
    text = views.datasheet("lutra_div2_ecl", both_corners(), LIMITS)
    assert text.startswith(".. Generated by python -m lutra.views")
    for words in ("lutra_div2_ecl datasheet", "supply current (mA)", "Q swing while CLK is low (mV)",
                  "Q_N swing while CLK is high (mV)", "CLK to Q delay, Q rise (ps)", "Q_N fall slew (ps)",
                  "CLK_N capacitance (fF)", "largest clock amplitude (mV, single-ended)",
                  "the state with Q low and Q_N high", "the bench sweep_div2_ecl", "L1 levels",
                  "from 2 GHz up to at least 30 GHz", "a 20 GHz clock from 300 mVppd up"):
        assert words in text, words
    slew, load = SLEWS.index(NOMINAL_SLEW), LOADS.index(NOMINAL_LOAD)
    rise = coded(SLEWS[slew], LOADS[load], "Q", True)
    assert f"CLK to Q delay, Q rise (ps)" in text and f"{rise:.2f}" in text


def test_divider_datasheet_refuses():
    print("check: results of another kind, or corners that start in different states, stop the datasheet")
    results = both_corners()
    results["slow"] = dict(results["slow"], kind="latch")
    assert "not those of a divider" in stops(views.ViewError, lambda: views.datasheet("lutra_div2_ecl", results,
                                                                                     LIMITS))
    results = both_corners()
    results["slow"] = dict(results["slow"], divider=dict(results["slow"]["divider"], low_at_start="Q_N"))
    assert "different states" in stops(views.ViewError, lambda: views.datasheet("lutra_div2_ecl", results, LIMITS))


def test_sweep_rows():
    print("check: the speed rows of each divider's sweep bench come from the limits file, stretch rows aside")
    assert views.sweep_rows(LIMITS, "sweep_div2_ecl") == {"fmax_ghz": 30, "sens_mvppd": 300}
    assert views.sweep_rows(LIMITS, "sweep_div2_e2cl") == {"fmax_ghz": 40, "sens_mvppd": 300}


@pytest.mark.parametrize("text, words", [
    (None, "no limits file"),
    ("[[spec]\n", "limits.toml"),
    ('[[spec]]\nfigure = "sweep_div2_ecl.fmax_ghz"\nmin = 30\n', "found 0"),
    ('[[spec]]\nfigure = "sweep_div2_ecl.fmax_ghz"\nmin = 30\n[[spec]]\nfigure = "sweep_div2_ecl.fmax_ghz"\n'
     'min = 40\n[[spec]]\nfigure = "sweep_div2_ecl.sens_mvppd_20g"\nmax = 300\n', "found 2"),
])
def test_sweep_rows_fail(tmp_path, text, words):
    print(f"check: a limits file that is missing, garbled, or holds no or two binding rows stops with '{words}'")
    path = tmp_path / "lutra.limits.toml"
    if text is not None:
        path.write_text(text)
    assert words in stops(views.ViewError, lambda: views.sweep_rows(path, "sweep_div2_ecl"))


# one run of the ECL divider schematic
def test_divider_schematic_run(tmp_path):
    print("check: on the ECL divider schematic at tt the operating point with the start nets held starts "
          "the timing run in state 0, which toggles twice, with each output's delay between 3 and 12 ps and a supply of "
          "two 1.5 mA latches within 5 %")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    corner = setup.corners(LIMITS)["tt"]
    header = corner.header(pdk_root)
    spiceinit = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    netlist = ROOT / "cells" / "lutra_div2_ecl.spice"
    netlists = {"cell": netlist, "bias": ROOT / "cells" / "lutra_bias.spice"}
    ports = run.ports_of(netlist, "lutra_div2_ecl")
    fixture = setup.fixture(CONFIG)
    state = run.start_state(SEQUENCE_JOB, latch=DIVIDER)
    point = run.operating_point_deck("lutra_div2_ecl", ports, fixture, state, {("CLK", "CLK_N"): CLOCK_LEVELS},
                                     START)
    run.simulate(tmp_path / "op", point, netlists, header, spiceinit)
    (tmp_path / "nodeset.spice").write_text(run.nodeset_of(tmp_path / "op" / "nodes.txt"))
    text, _ = run.deck(SEQUENCE_JOB, ports, fixture, None, {"clock": CLOCK_LEVELS}, OUTPUTS, latch=DIVIDER,
                       nodeset=True)
    wave = run.simulate(tmp_path / "run", text, dict(netlists, nodeset=tmp_path / "nodeset.spice"), header,
                        spiceinit)
    events = read(wave)
    for event in (events[1], events[3]):
        for pin, arc in event["outputs"].items():
            print(f"  CLK to {pin} {'rise' if arc['rising'] else 'fall'}: {arc['delay'] / PICO:.2f} ps")
            assert 3 * PICO < arc["delay"] < 12 * PICO
    supply = max(event["supply"] for event in events)
    print(f"  supply {supply * 1e3:.3f} mA")
    assert supply == pytest.approx(3.0e-3, rel=0.05)
