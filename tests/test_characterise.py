"""Characteriser tests on synthetic waveforms and hand-written cases"""

import dataclasses
import math
import os
import re

import pytest

from conftest import ROOT, single_line, stops
from lutra.characterise import __main__ as command
from lutra.characterise import core, latch, liberty, measure, run, setup
from lutra.characterise.run import FEMTO, PICO, Job

CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "lutra.limits.toml"
CONFIG = ROOT / "signoff" / "lutra.toml"
NAMES = ["v(a)", "v(y)"]
PAIR, OUTPUTS = ("A", "A_N"), ["Y", "Y_N"]

# time grid of the synthetic edges, 0.05 ps steps to 400 ps
STEP = 0.05 * PICO
TIMES = [index * STEP for index in range(8001)]
START = run.EDGE_START
SETTLE_FROM = TIMES[-1] - run.SETTLE_WINDOW
HIGH, LOW = 3.6, 3.3


def ramp(times, begin, end, first, last):
    """A straight ramp from first to last between begin and end."""
    values = []
    for time in times:
        share = min(max((time - begin) / (end - begin), 0.0), 1.0)
        values.append(first + share * (last - first))
    return values


def first_order(times, begin, first, last, tau):
    """Step response v0 + dv (1 - exp(-(t - t0) / tau)) that starts at begin."""
    return [first if time <= begin else first + (last - first) * (1 - math.exp(-(time - begin) / tau))
            for time in times]


def write_wave(path, times, columns):
    """Write columns as ngspice wrdata does with wr_singlescale."""
    lines = [" ".join(f"{value:.12e}" for value in (time, *row)) for time, *row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# waveform reader
def test_read_columns_good():
    print("check: a case of three rows and a blank line reads as time and one column per name")
    times, columns = measure.read_columns(CASES / "wave_good.txt", NAMES)
    assert times == [0.0, 1e-12, 2e-12]
    assert columns == {"v(a)": [3.30, 3.30, 3.31], "v(y)": [3.60, 3.60, 3.59]}


@pytest.mark.parametrize("case, words", [
    ("wave_columns.txt", "expected 3 columns, got 4"),
    ("wave_word.txt", "not a number"),
    ("wave_nan.txt", "not finite"),
    ("wave_time.txt", "does not follow"),
    ("wave_short.txt", "holds no waveform"),
])
def test_read_columns_garbled(case, words):
    print(f"check: {case} fails with '{words}'")
    message = stops(measure.MeasureError, lambda: measure.read_columns(CASES / case, NAMES))
    assert words in message


def test_read_columns_missing(tmp_path):
    print("check: a waveform that ngspice did not write fails")
    message = stops(measure.MeasureError, lambda: measure.read_columns(tmp_path / "wave.txt", NAMES))
    assert "no waveform" in message


def test_read_columns_infinite(tmp_path):
    print("check: an infinite value fails as well as a NaN")
    path = tmp_path / "wave.txt"
    path.write_text("0 3.3 3.6\n1e-12 3.3 inf\n2e-12 3.3 3.6\n")
    assert "not finite" in stops(measure.MeasureError, lambda: measure.read_columns(path, NAMES))


# pin levels
def settling(swing, drift):
    """A pin that steps by swing from LOW and drifts by drift over the settling window."""
    last = LOW + swing
    values = []
    for time in TIMES:
        if time <= START:
            values.append(LOW)
        elif time < SETTLE_FROM:
            values.append(last - drift)
        else:
            values.append(last - drift * (TIMES[-1] - time) / (TIMES[-1] - SETTLE_FROM))
    return values


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_least_swing(sign):
    print(f"check: a pin moving {sign * 49} mV does not switch, one moving {sign * 51} mV does")
    message = stops(measure.MeasureError,
                    lambda: measure.edge(TIMES, settling(sign * 0.049, 0), START, SETTLE_FROM))
    assert "49.0 mV" in message
    before, after = measure.edge(TIMES, settling(sign * 0.051, 0), START, SETTLE_FROM)
    assert before == pytest.approx(LOW) and after - before == pytest.approx(sign * 0.051)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_settled(sign):
    swing = sign * 0.3
    print(f"check: a {swing * 1e3:.0f} mV pin drifting 2.1 % over the last window fails, 1.9 % passes")
    moving = settling(swing, swing * 0.021)
    message = stops(measure.MeasureError, lambda: measure.edge(TIMES, moving, START, SETTLE_FROM))
    assert "has not settled" in message
    before, after = measure.edge(TIMES, settling(swing, swing * 0.019), START, SETTLE_FROM)
    assert after - before == pytest.approx(swing)


def test_edge_window_after_run():
    print("check: a settling window past the end of the run fails")
    message = stops(measure.MeasureError,
                    lambda: measure.edge(TIMES, settling(0.3, 0), START, TIMES[-1] + PICO))
    assert "ends before the settling window" in message


def test_edge_start_outside_run():
    print("check: an edge that starts after the run fails")
    stops(measure.MeasureError, lambda: measure.edge(TIMES, settling(0.3, 0), TIMES[-1] + PICO, SETTLE_FROM))


# delay and slew against a first-order response
TAU = 8 * PICO
INPUT_SLEW = 10 * PICO
RAMP = INPUT_SLEW / run.SLEW_SPAN


@pytest.mark.parametrize("input_rises", [True, False])
@pytest.mark.parametrize("output_rises", [True, False])
def test_arc_first_order(input_rises, output_rises):
    begin, end = START, START + RAMP
    stimulus = ramp(TIMES, begin, end, *((LOW, HIGH) if input_rises else (HIGH, LOW)))
    first, last = (3.4, 3.7) if output_rises else (3.7, 3.4)
    response = first_order(TIMES, end, first, last, TAU)
    delay = TAU * math.log(2) + RAMP / 2
    slew = TAU * math.log(4)
    print(f"check: input {'rise' if input_rises else 'fall'}, output {'rise' if output_rises else 'fall'} "
          f"with tau 8 ps after a 16.7 ps ramp: delay {delay / PICO:.3f} ps (tau ln 2 + ramp / 2), "
          f"slew {slew / PICO:.3f} ps (tau ln 4)")
    result = measure.arc(TIMES, stimulus, response, START, SETTLE_FROM)
    print(f"  measured delay {result['delay'] / PICO:.4f} ps, slew {result['slew'] / PICO:.4f} ps")
    assert result["delay"] == pytest.approx(delay, abs=0.01 * PICO)
    assert result["slew"] == pytest.approx(slew, abs=0.01 * PICO)
    assert result["rising"] is output_rises
    assert (result["before"], result["after"]) == pytest.approx((first, last), abs=1e-9)


def test_arc_output_at_own_swing():
    print("check: an output of 100 mV swing is timed at 50 % of its own swing, not of the input's")
    stimulus = ramp(TIMES, START, START + RAMP, LOW, HIGH)
    response = first_order(TIMES, START + RAMP, 3.5, 3.6, TAU)
    result = measure.arc(TIMES, stimulus, response, START, SETTLE_FROM)
    assert result["delay"] == pytest.approx(TAU * math.log(2) + RAMP / 2, abs=0.01 * PICO)


# charge of an input source
def pulse(times, middle, peak, width):
    """A triangle of the given peak and base width centred on middle, area peak * width / 2."""
    return [peak * max(0.0, 1 - abs(time - middle) / (width / 2)) for time in times]


@pytest.mark.parametrize("static_before, static_after", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3),
                                                         (-0.2e-3, 0.05e-3)])
@pytest.mark.parametrize("peak", [0.5e-3, -0.5e-3])
def test_charge_pulse(static_before, static_after, peak):
    width = 12 * PICO
    area = peak * width / 2
    middle = 62.125 * PICO
    print(f"check: a {peak * 1e3:+.1f} mA triangle of 12 ps on {static_before * 1e3:+.2f} mA before "
          f"and {static_after * 1e3:+.2f} mA after the edge gives {area / FEMTO:+.3f} fC")
    steps = [static_before if time < middle else static_after for time in TIMES]
    current = [static + extra for static, extra in zip(steps, pulse(TIMES, 64 * PICO, peak, width))]
    found = measure.charge(TIMES, current, START, middle)
    print(f"  measured {found / FEMTO:+.4f} fC")
    assert found == pytest.approx(area, abs=1e-3 * abs(area))


def test_charge_outside_run():
    print("check: an edge whose start or middle lies outside the run fails")
    current = [0.0] * len(TIMES)
    stops(measure.MeasureError, lambda: measure.charge(TIMES, current, 60 * PICO, 50 * PICO))
    stops(measure.MeasureError, lambda: measure.charge(TIMES, current, START, TIMES[-1] + PICO))


# one edge run read from its waveform
def edge_wave(tmp_path, rising, delay_n):
    """Waveform of a buffer edge: Y follows A, Y_N starts delay_n later, both with tau 8 ps."""
    begin, end = START, START + RAMP
    low_in, high_in = (LOW, HIGH) if rising else (HIGH, LOW)
    a = ramp(TIMES, begin, end, low_in, high_in)
    a_n = ramp(TIMES, begin, end, high_in, low_in)
    y = first_order(TIMES, end, *((3.4, 3.7) if rising else (3.7, 3.4)), TAU)
    y_n = first_order(TIMES, end + delay_n, *((3.7, 3.4) if rising else (3.4, 3.7)), TAU)
    middle = begin + RAMP / 2
    # ngspice gives a source's current into its positive node, so delivered charge is negative
    i_a = [-(0.02e-3 + extra) for extra in pulse(TIMES, middle, 0.4e-3 if rising else -0.4e-3, 15 * PICO)]
    i_a_n = [-(-0.01e-3 + extra) for extra in pulse(TIMES, middle, -0.3e-3 if rising else 0.3e-3, 15 * PICO)]
    supply = ramp(TIMES, begin, end, 1.0e-3, 1.02e-3)
    return write_wave(tmp_path / "wave.txt", TIMES, [a, a_n, y, y_n, i_a, i_a_n, supply])


@pytest.mark.parametrize("rising", [True, False])
def test_read_edge(tmp_path, rising):
    delay_n = 2 * PICO
    job = Job("lutra_buf_x1", "tt", "edge", rising, INPUT_SLEW, 10 * FEMTO)
    wave = edge_wave(tmp_path, rising, delay_n)
    delay = TAU * math.log(2) + RAMP / 2
    crossing = TAU * math.log(1 + math.exp(delay_n / TAU)) + RAMP / 2
    charge_a, charge_a_n = 0.4e-3 * 7.5 * PICO, -0.3e-3 * 7.5 * PICO
    if not rising:
        charge_a, charge_a_n = -charge_a, -charge_a_n
    print(f"check: A {'rises' if rising else 'falls'}: Y delay {delay / PICO:.3f} ps, Y_N "
          f"{(delay + delay_n) / PICO:.3f} ps, crossing {crossing / PICO:.3f} ps "
          "(tau ln(1 + exp(2 ps / tau)) + ramp / 2), charges "
          f"{charge_a / FEMTO:+.2f} and {charge_a_n / FEMTO:+.2f} fC, supply 1.00 then 1.02 mA")
    figures = core.read_edge(job, wave, PAIR, OUTPUTS, 3.6)
    y, y_n = figures["outputs"]["Y"], figures["outputs"]["Y_N"]
    assert y["rising"] is rising and y_n["rising"] is not rising
    assert y["delay"] == pytest.approx(delay, abs=0.01 * PICO)
    assert y_n["delay"] == pytest.approx(delay + delay_n, abs=0.01 * PICO)
    assert y["slew"] == pytest.approx(TAU * math.log(4), abs=0.01 * PICO)
    assert figures["crossing"] == pytest.approx(crossing, abs=0.01 * PICO)
    assert figures["charge"]["A"] == pytest.approx(charge_a, rel=1e-3)
    assert figures["charge"]["A_N"] == pytest.approx(charge_a_n, rel=1e-3)
    assert figures["supply_before"] == pytest.approx(1.0e-3)
    assert figures["supply_after"] == pytest.approx(1.02e-3)


def test_read_edge_no_supply(tmp_path):
    print("check: an edge run whose cell draws no supply current fails")
    wave = edge_wave(tmp_path, True, 2 * PICO)
    rows = [line.split() for line in wave.read_text().splitlines()]
    wave.write_text("\n".join(" ".join(row[:-1] + ["0"]) for row in rows) + "\n")
    job = Job("lutra_buf_x1", "tt", "edge", True, INPUT_SLEW, 10 * FEMTO)
    assert "no supply current" in stops(measure.MeasureError,
                                        lambda: core.read_edge(job, wave, PAIR, OUTPUTS, 3.6))


# clock runs
def rate_wave(tmp_path, swing_y, swing_y_n, step=0.5 * PICO):
    """Twelve periods of a 20 GHz clock with triangle outputs of the given single-ended swings."""
    period = 50 * PICO
    count = round(12 * period / step)
    per_period = round(period / step)
    times = [index * step for index in range(count + 1)]
    shape = [abs((index % per_period) / per_period * 2 - 1) for index in range(count + 1)]
    a = [LOW + 0.3 * value for value in shape]
    a_n = [HIGH - 0.3 * value for value in shape]
    y = [3.7 - swing_y * value for value in shape]
    y_n = [3.7 - swing_y_n * (1 - value) for value in shape]
    zeros = [0.0] * len(times)
    supply = [1e-3] * len(times)
    return write_wave(tmp_path / "wave.txt", times, [a, a_n, y, y_n, zeros, zeros, supply])


@pytest.mark.parametrize("swing_y, swing_y_n", [(0.30, 0.26), (0.26, 0.30)])
def test_read_rate_least(tmp_path, swing_y, swing_y_n):
    print(f"check: Y swings {swing_y * 1e3:.0f} mV and Y_N {swing_y_n * 1e3:.0f} mV, so the least is 260 mV")
    job = Job("lutra_buf_x1", "tt", "rate", frequency=20e9, load=10 * FEMTO)
    found = core.read_rate(job, rate_wave(tmp_path, swing_y, swing_y_n), PAIR, OUTPUTS)
    assert found == pytest.approx(0.26, abs=1e-9)


@pytest.mark.parametrize("count", [9, 10])
def test_read_rate_point_count(tmp_path, count):
    print(f"check: a clock run with {count} points in its last four cycles "
          f"{'fails' if count < 10 else 'gives its swing'}")
    job = Job("lutra_buf_x1", "tt", "rate", frequency=20e9, load=10 * FEMTO)
    window = run.RATE_MEASURED / job.frequency
    # every point of the window lies clear of its start, and the run before it is far coarser
    end = 600 * PICO
    times = [index * 10 * PICO for index in range(39)]
    times += [end - window * index / count for index in reversed(range(count))]
    high = [3.7 if index % 2 else 3.4 for index in range(len(times))]
    low = [3.4 if index % 2 else 3.7 for index in range(len(times))]
    zeros, supply = [0.0] * len(times), [1e-3] * len(times)
    wave = write_wave(tmp_path / "wave.txt", times, [high, low, high, low, zeros, zeros, supply])
    if count < 10:
        assert "too few points" in stops(measure.MeasureError,
                                         lambda: core.read_rate(job, wave, PAIR, OUTPUTS))
    else:
        assert core.read_rate(job, wave, PAIR, OUTPUTS) == pytest.approx(0.3)


# largest rate
def in_order(sweep, descending):
    return dict(sorted(sweep.items(), reverse=descending))


@pytest.mark.parametrize("descending", [False, True])
def test_largest_rate_limit(descending):
    print("check: a point of 249 mV ends the sweep at the point below, even if a later point recovers; "
          "251 mV does not")
    ghz = 1e9
    sweep = {10 * ghz: 0.30, 15 * ghz: 0.28, 20 * ghz: 0.249, 25 * ghz: 0.26, 30 * ghz: 0.20}
    assert core.largest_rate(in_order(sweep, descending)) == 15 * ghz
    sweep[20 * ghz] = 0.251
    assert core.largest_rate(in_order(sweep, descending)) == 25 * ghz


@pytest.mark.parametrize("descending", [False, True])
def test_largest_rate_whole_sweep(descending):
    print("check: a sweep that keeps its swing at every point gives its highest frequency")
    sweep = {frequency: 0.3 - frequency * 1e-13 for frequency in core.RATE_FREQUENCIES}
    assert core.largest_rate(in_order(sweep, descending)) == core.RATE_FREQUENCIES[-1]


@pytest.mark.parametrize("descending", [False, True])
def test_largest_rate_lowest_point(descending):
    print("check: a sweep whose lowest point is 249 mV fails, 251 mV gives that point; an empty sweep fails")
    sweep = {10e9: 0.249, 15e9: 0.20}
    assert "lowest clock frequency" in stops(core.CharacteriseError,
                                             lambda: core.largest_rate(in_order(sweep, descending)))
    sweep[10e9] = 0.251
    assert core.largest_rate(in_order(sweep, descending)) == 10e9
    stops(core.CharacteriseError, lambda: core.largest_rate({}))


def test_rc_rate_hand():
    # tau 10 ps, swing 300 mV: tanh(T / 4 tau) = 250 / 300, so T = 40 ps * atanh(5 / 6) and
    # atanh(5 / 6) = ln(11) / 2 = 1.19895, which gives f = 20.852 GHz
    expected = 1 / (40e-12 * math.log(11) / 2)
    print(f"check: a slew of 10 ps ln 4 (tau 10 ps) and a 300 mV swing give {expected / 1e9:.3f} GHz")
    found = core.rc_rate(10 * PICO * math.log(4), 0.300)
    assert expected / 1e9 == pytest.approx(20.852, abs=1e-3)
    assert found == pytest.approx(expected, rel=1e-9)


def test_rc_rate_swing_limit():
    print("check: a full swing of 250 mV gives no estimate, 251 mV does")
    assert "is not above 250 mV" in stops(core.CharacteriseError, lambda: core.rc_rate(10 * PICO, 0.250))
    assert core.rc_rate(10 * PICO, 0.251) > 0


# largest rate against its estimate
def rate_results(largest, estimate):
    return {"lutra_buf_x1": {"tt": {"rate": {"largest_ghz": largest, "estimate_ghz": estimate}}}}


@pytest.mark.parametrize("largest, inside", [(5.9, False), (6.1, True), (15.9, True), (16.1, False)])
def test_check_rate_band(largest, inside):
    print(f"check: {largest} GHz against a 10 GHz estimate is {'inside' if inside else 'outside'} 0.6 to 1.6")
    if inside:
        command.check_rate(rate_results(largest, 10.0))
    else:
        assert "outside 0.6 to 1.6" in stops(core.CharacteriseError,
                                             lambda: command.check_rate(rate_results(largest, 10.0)))


# tables and figures of one cell
CORNER = setup.Corner("tt", "tt", 3.6, 27, params={"vbe_ef": 0.845})


def coded_delay(slew, load, pin, rising):
    """A delay in ps that names its table point, output and edge."""
    return slew / PICO + load / FEMTO / 100 + (0.5 if pin == "Y_N" else 0) + (0.25 if rising else 0)


def coded_slew(slew, load, pin, rising):
    return 10 + coded_delay(slew, load, pin, rising)


def synthetic_runs(supply_rise=1.1e-3, supply_fall=1.0e-3):
    """Figures of every edge and clock run of a buffer, each naming its own run."""
    edges = {}
    for job in core.plan("lutra_buf_x1", "tt"):
        if job.kind != "edge":
            continue
        outputs = {}
        for pin in OUTPUTS:
            rises = job.rising == (pin == "Y")
            outputs[pin] = {"delay": coded_delay(job.slew, job.load, pin, rises) * PICO,
                            "slew": coded_slew(job.slew, job.load, pin, rises) * PICO,
                            "rising": rises, "before": 3.4 if rises else 3.7, "after": 3.7 if rises else 3.4}
        # A takes 10.2 fF rising and 10.6 fF falling, A_N 10.8 and 11.0, over a 300 mV swing
        if job.rising:
            charges = {"A": 10.2 * FEMTO * 0.3, "A_N": -11.0 * FEMTO * 0.3}
        else:
            charges = {"A": -10.6 * FEMTO * 0.3, "A_N": 10.8 * FEMTO * 0.3}
        edges[job] = {"outputs": outputs, "charge": charges,
                      "supply_before": supply_rise if job.rising else supply_fall,
                      "supply_after": supply_fall if job.rising else supply_rise,
                      "crossing": (5.5 if job.rising else 5.25) * PICO}
    rates = {Job("lutra_buf_x1", "tt", "rate", frequency=frequency, load=core.RATE_LOAD):
             0.3 if frequency < 30e9 else 0.2 for frequency in core.RATE_FREQUENCIES}
    return edges, rates


def test_collect():
    print("check: collect puts every run's figures in its own table point, edge and output, and "
          "takes capacitance, supply and rate with the right sense")
    edges, rates = synthetic_runs()
    result = core.collect("lutra_buf_x1", CORNER, setup.LOGIC["lutra_buf_x1"], edges, rates, (3.3, 3.6))
    for pin in OUTPUTS:
        for edge, rising in (("rise", True), ("fall", False)):
            for row, slew in enumerate(core.SLEWS):
                for column, load in enumerate(core.LOADS):
                    assert result["arcs"][pin][edge]["delay_ps"][row][column] == pytest.approx(
                        coded_delay(slew, load, pin, rising))
                    assert result["arcs"][pin][edge]["slew_ps"][row][column] == pytest.approx(
                        coded_slew(slew, load, pin, rising))
    assert result["arcs"]["Y_N"]["sense"] == "negative_unate" and result["arcs"]["Y_N"]["function"] == "!A"
    assert result["capacitance_ff"]["A"] == pytest.approx({"rise": 10.2, "fall": 10.6})
    assert result["capacitance_ff"]["A_N"] == pytest.approx({"rise": 10.8, "fall": 11.0})
    assert result["supply_ma"] == pytest.approx({"!A": 1.1, "A": 1.0})
    assert result["crossing_ps"] == pytest.approx({"rise": 5.5, "fall": 5.25})
    assert result["swing_mv"] == pytest.approx({"Y": 300, "Y_N": 300})

    # rate: 25 GHz is the last point at 300 mV; the estimate uses the mean of the four slews at 10 ps, 10 fF
    slews = [coded_slew(10 * PICO, 10 * FEMTO, pin, rising) for pin in OUTPUTS for rising in (True, False)]
    estimate = core.rc_rate(sum(slews) / 4 * PICO, 0.3)
    assert result["rate"]["largest_ghz"] == 25
    assert result["rate"]["estimate_ghz"] == pytest.approx(estimate / 1e9)
    assert result["rate"]["swings_mv"]["10"] == pytest.approx(300)


def test_collect_negative_capacitance():
    print("check: an input that takes a charge of the wrong sign fails")
    edges, rates = synthetic_runs()
    for job, figures in edges.items():
        if job.slew == core.CAP_SLEW and job.rising:
            figures["charge"]["A"] = -figures["charge"]["A"]
    message = stops(core.CharacteriseError, lambda: core.collect(
        "lutra_buf_x1", CORNER, setup.LOGIC["lutra_buf_x1"], edges, rates, (3.3, 3.6)))
    assert "negative charge" in message


def test_collect_missing_edge():
    print("check: a table point without its run fails")
    edges, rates = synthetic_runs()
    edges.pop(Job("lutra_buf_x1", "tt", "edge", True, 5 * PICO, 20 * FEMTO))
    message = stops(core.CharacteriseError, lambda: core.collect(
        "lutra_buf_x1", CORNER, setup.LOGIC["lutra_buf_x1"], edges, rates, (3.3, 3.6)))
    assert "0 rising edges at slew 5 ps, load 20 fF" in message


# runs that stop before ngspice
def test_characterise_no_kit(monkeypatch, tmp_path):
    print("check: characterisation without PDK_ROOT, or with a kit folder that lacks .spiceinit, fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    arguments = (["lutra_buf_x1"], ["tt"], LIMITS, CONFIG, tmp_path, tmp_path / "out")
    assert "PDK_ROOT is not set" in stops(core.CharacteriseError, lambda: core.characterise(*arguments))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "no .spiceinit" in stops(core.CharacteriseError, lambda: core.characterise(*arguments))


def test_characterise_missing_netlists(tmp_path):
    print("check: characterisation without the extracted lutra_bias or cell netlist fails")
    arguments = (["lutra_buf_x1"], ["tt"], LIMITS, CONFIG, tmp_path, tmp_path / "out")
    assert "no extracted lutra_bias" in stops(core.CharacteriseError, lambda: core.characterise(*arguments))
    (tmp_path / "lutra_bias.spice").write_text(".subckt lutra_bias IREF VB VCC VEE\n.ends\n")
    assert "no extracted netlist" in stops(core.CharacteriseError, lambda: core.characterise(*arguments))
    unknown = (["lutra_nocell"], *arguments[1:])
    assert "no logic is known for lutra_nocell" in stops(core.CharacteriseError,
                                                         lambda: core.characterise(*unknown))


def test_command_missing_lef(tmp_path, capsys):
    print("check: the command stops with a one-line error when a cell has no LEF")
    status = command.main(["--lef", str(tmp_path), "--out", str(tmp_path / "out"),
                           "--lib", str(tmp_path / "lib")])
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}")
    assert status == 2 and error.startswith("error: no LEF") and single_line(error)
    assert not (tmp_path / "out").exists() and not (tmp_path / "lib").exists()


# input ramps of the decks
@pytest.mark.parametrize("rising", [True, False])
def test_edge_sources(rising):
    print(f"check: a {'rising' if rising else 'falling'} 10 ps edge ramps A over 16.67 ps, so 20 % to "
          "80 % takes 10 ps, and A_N the other way")
    job = Job("lutra_buf_x1", "tt", "edge", rising, INPUT_SLEW, 10 * FEMTO)
    text, stop = run.edge_sources(PAIR, LOW, HIGH, job)
    sources = {}
    for line in text.splitlines():
        name, _, _, points = line.split(maxsplit=3)
        values = [float(word) for word in re.findall(r"[-+0-9.e]+", points)]
        sources[name] = list(zip(values[0::2], values[1::2]))
    a, a_n = sources["va"], sources["va_n"]
    assert a[1][0] == pytest.approx(START) and a[2][0] - a[1][0] == pytest.approx(INPUT_SLEW / 0.6)
    assert (a[1][1], a[2][1]) == ((LOW, HIGH) if rising else (HIGH, LOW))
    assert (a_n[1][1], a_n[2][1]) == ((HIGH, LOW) if rising else (LOW, HIGH))
    assert stop == pytest.approx(START + INPUT_SLEW / 0.6 + run.SETTLE)


# corners and levels
def test_corners_of_limits():
    print("check: the limits file gives tt and slow, slow at 3.42 V, 85 C, wcs models and vbe_ef 0.808")
    corners = setup.corners(LIMITS)
    assert set(corners) == {"tt", "slow"}
    slow = corners["slow"]
    assert (slow.vdd, slow.temp, slow.params) == (3.42, 85.0, {"vbe_ef": 0.808})
    header = slow.header("pdk")
    for line in ("cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                 "cornerMOSlv.lib mos_ss", ".temp 85", ".param vdd=3.42", ".param vbe_ef=0.808"):
        assert line in header


@pytest.mark.parametrize("case, words", [
    ("limits_no_corner.toml", "names no corner"),
    ("limits_no_temp.toml", "has no temp"),
    ("limits_bad_vdd.toml", "not a number"),
    ("missing.toml", "no file"),
    ("small.lib", "small.lib"),
])
def test_corners_garbled(case, words):
    print(f"check: corners of {case} fail with '{words}'")
    assert words in stops(setup.SetupError, lambda: setup.corners(CASES / case))


def test_header_unknown_process():
    print("check: a corner of an unknown process has no header")
    corner = setup.Corner("odd", "xx", 3.6, 27)
    assert "unknown process" in stops(setup.SetupError, lambda: corner.header("pdk"))


@pytest.mark.parametrize("expression, value", [
    ("vdd - 0.3", 3.3), ("vdd", 3.6), ("vdd - 2 * vbe_ef", 3.6 - 2 * 0.845), ("-vbe_ef + vdd / 2", 0.955),
    (3.3, 3.3),
])
def test_evaluate(expression, value):
    print(f"check: {expression!r} at tt is {value:.3f} V")
    assert setup.evaluate(expression, CORNER.names()) == pytest.approx(value)


@pytest.mark.parametrize("expression, words", [
    ("vdd - vbe", "lacks"),
    ("vdd ** 2", "not arithmetic"),
    ("max(vdd, 3)", "not arithmetic"),
    ("'vdd'", "not arithmetic"),
    ("vdd - True", "not arithmetic"),
    (True, "not arithmetic"),
    ("vdd -", "can't be read"),
    ("vdd / 0", "not a finite number"),
    ("vdd - 1e999", "not a finite number"),
    (math.inf, "not a finite number"),
])
def test_evaluate_garbled(expression, words):
    print(f"check: level {expression!r} fails with '{words}'")
    assert words in stops(setup.SetupError, lambda: setup.evaluate(expression, CORNER.names()))


def test_cell_levels_and_fixture():
    print("check: the configuration gives A of lutra_buf_x1 at vdd - 0.3 to vdd and lutra_bias as fixture")
    assert setup.cell_levels(CONFIG, "lutra_buf_x1")["A"] == ["vdd - 0.3", "vdd"]
    assert "lutra_bias" in setup.fixture(CONFIG)
    assert "has no [[cell]] lutra_nocell" in stops(setup.SetupError,
                                                   lambda: setup.cell_levels(CONFIG, "lutra_nocell"))


def test_cell_levels_missing(tmp_path):
    print("check: a cell without levels and a library without the lutra_bias fixture fail")
    config = tmp_path / "config.toml"
    config.write_text('[library]\nfixture = ""\n\n[[cell]]\nname = "lutra_buf_x1"\n')
    assert "has no levels" in stops(setup.SetupError, lambda: setup.cell_levels(config, "lutra_buf_x1"))
    assert "not lutra_bias" in stops(setup.SetupError, lambda: setup.fixture(config))


def test_logic_senses():
    print("check: every gate output's sense matches its function of the related pin, every latch "
          "output's sense from data matches the state it gives, and each divider output low at power-up "
          "takes state 0")
    for cell, logic in setup.LOGIC.items():
        if isinstance(logic, setup.Divider):
            for low in logic.outputs:
                functions = dataclasses.replace(logic, low=low).functions()
                assert functions[low] == logic.states[0], f"{cell}/{low}"
                assert sorted(functions.values()) == sorted(logic.states), cell
            continue
        if isinstance(logic, setup.Latch):
            state, complement = logic.states
            for pin, (sense, function) in logic.outputs.items():
                assert function == {"positive_unate": state, "negative_unate": complement}[sense], f"{cell}/{pin}"
            continue
        for pin, (related, sense, function) in logic.outputs.items():
            expected = {"positive_unate": related, "negative_unate": "!" + related}[sense]
            assert function == expected, f"{cell}/{pin}"


# Liberty writer and reader
def result_of(supply=None):
    """A small characterisation result on a 3 x 2 grid whose every value differs."""
    slews, loads = [5.0, 10.0, 20.0], [10.0, 20.0]

    def grid(base):
        return [[round(base + row * 0.5 + column * 0.25, 2) for column in range(len(loads))]
                for row in range(len(slews))]

    arcs = {"Y": {"related": "A", "sense": "positive_unate", "function": "A",
                  "rise": {"delay_ps": grid(3.0), "slew_ps": grid(11.0)},
                  "fall": {"delay_ps": grid(5.0), "slew_ps": grid(4.0)}},
            "Y_N": {"related": "A", "sense": "negative_unate", "function": "!A",
                    "rise": {"delay_ps": grid(3.1), "slew_ps": grid(11.1)},
                    "fall": {"delay_ps": grid(5.1), "slew_ps": grid(4.1)}}}
    return {"cell": "lutra_buf_x1", "corner": "tt", "vdd": 3.6, "temp": 27.0, "slews_ps": slews,
            "loads_ff": loads, "input_levels_v": [3.3, 3.6], "arcs": arcs,
            "capacitance_ff": {"A": {"rise": 10.2, "fall": 10.6}, "A_N": {"rise": 10.8, "fall": 11.0}},
            "supply_ma": supply or {"!A": 1.25, "A": 1.0}, "swing_mv": {"Y": 299.0, "Y_N": 301.0},
            "crossing_ps": {"rise": 5.5, "fall": 5.25},
            "rate": {"largest_ghz": 40.0, "estimate_ghz": 30.0, "step_ghz": 5.0, "input_slew_ps": 10.0,
                     "load_ff": 10.0, "least_swing_mv": 250.0, "swings_mv": {"10": 300.0}}}


def written(tmp_path, result=None, area=504.0):
    path = tmp_path / "lutra_tt.lib"
    path.write_text(liberty.write(CORNER, {"lutra_buf_x1": result or result_of()},
                                  {"lutra_buf_x1": area}, "the characteriser tests"))
    return path


def test_liberty_round_trip(tmp_path):
    print("check: a written library reads back with the same tables, related pins, senses and functions")
    result = result_of()
    cells = liberty.read(written(tmp_path, result))
    assert list(cells) == ["lutra_buf_x1"] and set(cells["lutra_buf_x1"]) == {"Y", "Y_N"}
    kinds = {"cell_rise": ("rise", "delay_ps"), "rise_transition": ("rise", "slew_ps"),
             "cell_fall": ("fall", "delay_ps"), "fall_transition": ("fall", "slew_ps")}
    for pin, arc in result["arcs"].items():
        [timing] = cells["lutra_buf_x1"][pin]
        assert (timing["related"], timing["sense"], timing["function"]) == (
            arc["related"], arc["sense"], arc["function"])
        for kind, (edge, key) in kinds.items():
            assert timing["tables"][kind] == arc[edge][key], f"{pin} {kind}"


def test_liberty_power_and_capacitance(tmp_path):
    print("check: 1.25 mA and 1.00 mA at 3.6 V give 4500 uW and 3600 uW of leakage (mean 4050); "
          "A takes 10.2 fF rising and 10.6 fF falling (10.4 fF)")
    library = liberty.parse(written(tmp_path).read_text())
    [cell] = liberty.children(library, "cell")
    assert float(cell[2]["area"]) == 504.0
    assert float(cell[2]["cell_leakage_power"]) == pytest.approx(4050)
    states = {group[2]["when"]: float(group[2]["value"]) for group in liberty.children(cell, "leakage_power")}
    assert states == pytest.approx({"!A": 4500, "A": 3600})
    pins = {pin[1]: pin[2] for pin in liberty.children(cell, "pin")}
    assert float(pins["A"]["capacitance"]) == pytest.approx(10.4)
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(10.2)
    assert float(pins["A"]["fall_capacitance"]) == pytest.approx(10.6)
    assert float(pins["A_N"]["capacitance"]) == pytest.approx(10.9)
    assert pins["VB"] == {"direction": "input"}


def test_liberty_grid_mismatch():
    print("check: two cells characterised on different grids can't share a library")
    other = result_of()
    other["loads_ff"] = [10.0, 40.0]
    message = stops(liberty.LibertyError, lambda: liberty.write(
        CORNER, {"lutra_buf_x1": result_of(), "lutra_buf_x2": other},
        {"lutra_buf_x1": 504.0, "lutra_buf_x2": 800.0}, "the characteriser tests"))
    assert "lutra_buf_x2 was characterised on another grid" in message


def test_liberty_small_case():
    print("check: the hand-written case reads as lutra_buf_x1 with Y = A and Y_N = !A and its own values")
    cells = liberty.read(CASES / "small.lib")
    y, y_n = cells["lutra_buf_x1"]["Y"][0], cells["lutra_buf_x1"]["Y_N"][0]
    assert (y["related"], y["sense"], y["function"]) == ("A", "positive_unate", "A")
    assert (y_n["related"], y_n["sense"], y_n["function"]) == ("A", "negative_unate", "!A")
    assert y["tables"]["cell_rise"] == [[3.1, 4.1], [3.2, 4.2], [3.3, 4.3]]
    assert y_n["tables"]["fall_transition"] == [[4.5, 5.0], [4.6, 5.1], [4.7, 5.2]]


def garbled(tmp_path, old, new, count=1):
    """The hand-written case with one change."""
    text = (CASES / "small.lib").read_text()
    assert text.count(old) >= count, f"no {old!r} in the case"
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("  }\n}\n", "  }\n", "not closed"),
    ("  }\n}\n", "  }\n}\ncell (extra) { }\n", "text follows the library group"),
    ('"3.2, 4.2"', '"3.2, fast"', "not a number"),
    ('"3.2, 4.2"', '"3.2, 4.2, 4.9"', "shape"),
    ('"5.6, 6.6", ', "", "shape"),
    ('time_unit : "1ps"', 'time_unit : "1ns"', "time unit is not 1ps"),
    ("library (lutra_case)", "cell (lutra_case)", "does not begin with a library group"),
    ("cell_fall (delay_3x2)", "cell_fall (delay_4x2)", "template"),
    ("timing_sense : negative_unate;", "timing_sense negative_unate;", "unexpected"),
    ('related_pin : "A";', "", "no related_pin"),
])
def test_liberty_garbled(tmp_path, old, new, words):
    print(f"check: the case with {old!r} changed to {new!r} fails with '{words}'")
    assert words in stops(liberty.LibertyError, lambda: liberty.read(garbled(tmp_path, old, new)))


def test_liberty_missing_parts(tmp_path):
    print("check: a missing file, a library with no cell and an output without timing fail")
    assert "no Liberty file" in stops(liberty.LibertyError, lambda: liberty.read(tmp_path / "none.lib"))
    text = (CASES / "small.lib").read_text()
    head = text[:text.index("  cell (lutra_buf_x1)")]
    (tmp_path / "empty.lib").write_text(head + "}\n")
    assert "holds no cell" in stops(liberty.LibertyError, lambda: liberty.read(tmp_path / "empty.lib"))
    (tmp_path / "cut.lib").write_text(text[:text.index("cell_rise")])
    stops(liberty.LibertyError, lambda: liberty.read(tmp_path / "cut.lib"))
    no_timing = re.sub(r"      timing \(\) \{.*?\n      \}\n", "", text, count=1, flags=re.S)
    (tmp_path / "no_timing.lib").write_text(no_timing)
    assert "has no timing group" in stops(liberty.LibertyError,
                                          lambda: liberty.read(tmp_path / "no_timing.lib"))


def test_liberty_missing_table(tmp_path):
    print("check: an output without its fall transition table fails")
    path = garbled(tmp_path, "fall_transition (delay_3x2)", "fall_power (delay_3x2)")
    assert "lacks a delay or slew table" in stops(liberty.LibertyError, lambda: liberty.read(path))


def test_area_of():
    print("check: SIZE 10.08 BY 50.40 gives 508.032 um2")
    assert liberty.area_of(CASES / "small.lef") == pytest.approx(10.08 * 50.40)


@pytest.mark.parametrize("case, words", [("missing.lef", "no LEF"), ("no_size.lef", "no SIZE line"),
                                         ("garbled_size.lef", "no SIZE line")])
def test_area_of_garbled(case, words):
    print(f"check: {case} fails with '{words}'")
    assert words in stops(liberty.LibertyError, lambda: liberty.area_of(CASES / case))


def test_committed_libraries():
    print("check: the committed libraries read, each with every characterised cell and both outputs, "
          "each latch with its latch group and its setup and hold, and each divider with its ff group")
    for name in ("tt", "slow"):
        cells = liberty.read_library(ROOT / "lib" / f"lutra_{name}.lib")
        assert set(cells) == set(command.default_cells(CONFIG))
        for cell, found in cells.items():
            logic = setup.LOGIC[cell]
            assert set(found["outputs"]) == set(logic.outputs)
            if isinstance(logic, setup.Divider):
                assert found["ff"] == {"states": ["IQ", "IQN"], "clocked_on": "!CLK", "next_state": "IQN"}
                assert found["constraints"] == {}
            if isinstance(logic, setup.Latch):
                assert found["latch"] == {"states": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"}
                assert {entry["type"] for entry in found["constraints"]["D"]} == {"setup_falling", "hold_falling"}


# follower model of the largest rate
def test_follower_rate_with_sharp_edges_is_the_square_wave_formula():
    print("check: a square clock through one 5 ps pole keeps 250 mV of 300 mV at 1 / (4 tau atanh(0.833))")
    tau = 5 * PICO
    by_hand = 1 / (4 * tau * math.atanh(0.25 / 0.3))
    model = core.follower_rate(tau, 1.0, 0.01 * PICO, 0.3)
    assert model == pytest.approx(by_hand, rel=0.01)
    assert model == pytest.approx(core.rc_rate(tau * core.RC_SPAN, 0.3), rel=0.01)


def test_follower_rate_falls_with_a_slower_pole_and_input():
    # a clock whose ramps fill the half period is a triangle, whatever its slew
    fast = core.follower_rate(4 * PICO, 1.0, 2 * PICO, 0.3)
    assert core.follower_rate(8 * PICO, 1.0, 2 * PICO, 0.3) < fast
    assert core.follower_rate(4 * PICO, 1.0, 10 * PICO, 0.3) < fast


@pytest.mark.parametrize("amplitude, keeps", [(0.249, False), (0.251, True)])
def test_follower_rate_needs_the_least_swing_at_low_frequency(amplitude, keeps):
    call = lambda: core.follower_rate(5 * PICO, 1.0, 10 * PICO, amplitude)  # noqa: E731
    if keeps:
        assert call() > 1e9
    else:
        assert "at 1 GHz" in stops(core.CharacteriseError, call)


@pytest.mark.parametrize("tau, gain", [(0.0, 1.0), (-1 * PICO, 1.0), (5 * PICO, 0.0)])
def test_follower_rate_refuses_a_model_with_no_pole_or_gain(tau, gain):
    assert "no follower model" in stops(core.CharacteriseError,
                                        lambda: core.follower_rate(tau, gain, 10 * PICO, 0.3))


# latches: a timing run of an ideal latch
LATCH = setup.LOGIC["lutra_latch_ecl"]
LATCH_OUTPUTS = ["Q", "Q_N"]
LATCH_SLEW = 10 * PICO
LATCH_TAU = 4 * PICO
CLOCK_LEVELS, DATA_LEVELS = (2.455, 2.755), (3.3, 3.6)


def ramp_state(times, role, ramp):
    """Share of its swing (0 low, 1 high) of the clock or the data over a timing run."""
    starts, _ = run.event_times(LATCH_SLEW)
    values = []
    for time in times:
        value = 1.0 if role == "clock" else 0.0
        for start, (which, rises) in zip(starts, run.LATCH_EVENTS):
            if which == role and time > start:
                share = min((time - start) / ramp, 1.0)
                value = share if rises else 1.0 - share
        values.append(value)
    return values


def latch_wave(tmp_path, extra=(0.5 * PICO, 1.5 * PICO), kick=0.0, settle_off=0.0, charges=None,
               supplies=None):
    """An ideal latch run: each output steps with LATCH_TAU at the end of the ramp that changes the
    stored value, plus its own extra delay; a kick of the given height on the low output after each
    falling clock; settle_off leaves the outputs that much away after the first event; charges in fF
    per pin and supplies in mA per state name."""
    starts, stop = run.event_times(LATCH_SLEW)
    ramp = LATCH_SLEW / run.SLEW_SPAN
    times = [index * 0.1 * PICO for index in range(int(stop / (0.1 * PICO)) + 1)]
    clock, data = ramp_state(times, "clock", ramp), ramp_state(times, "data", ramp)
    states = latch.expected()
    changes = [(start + ramp, after - before) for start, (_, _, after), before in
               zip(starts, states, [0] + [state[2] for state in states[:-1]]) if after != before]
    columns = {}
    for pin, delay, sign in (("Q", extra[0], 1), ("Q_N", extra[1], -1)):
        values = []
        for time in times:
            value = 0.0
            for when, step in changes:
                if time > when + delay:
                    value += step * (1 - math.exp(-(time - when - delay) / LATCH_TAU))
            level = 3.3 + 0.3 * value if sign > 0 else 3.6 - 0.3 * value
            values.append(level)
        columns[pin] = values

    # a triangle of 5 ps on the low output after each falling clock, and a shift after the first event
    for start, (role, rises) in zip(starts, run.LATCH_EVENTS):
        if role == "clock" and not rises:
            for index, time in enumerate(times):
                share = max(0.0, 1 - abs(time - start - ramp - 2.5 * PICO) / (2.5 * PICO))
                low = "Q" if columns["Q"][index] < columns["Q_N"][index] else "Q_N"
                columns[low][index] += kick * share
    for index, time in enumerate(times):
        if starts[0] + ramp < time < starts[1]:
            columns["Q"][index] += settle_off * min((time - starts[0] - ramp) / (20 * PICO), 1.0)

    charges = charges or {"CLK": 13.0, "CLK_N": 14.0, "D": 6.0, "D_N": 6.5}
    currents = {pin: [0.0] * len(times) for pin in LATCH.inputs()}
    for start, (role, rises) in zip(starts, run.LATCH_EVENTS):
        pair, (low, high) = (LATCH.clock, CLOCK_LEVELS) if role == "clock" else (LATCH.data, DATA_LEVELS)
        for number, pin in enumerate(pair):
            step = (high - low) * (1 if rises == (number == 0) else -1)
            area = charges[pin] * FEMTO * step
            for index, time in enumerate(times):
                # current into the source's positive node, so a delivered charge is negative
                currents[pin][index] -= area / ramp * max(0.0, 1 - abs(time - start - ramp / 2) / (ramp / 2))
    supplies = supplies or {"CLK & D": 1.40, "CLK & !D": 1.42, "!CLK & D": 1.46, "!CLK & !D": 1.48}
    supply = []
    for time in times:
        clock_high = ramp_state([time], "clock", ramp)[0] > 0.5
        data_high = ramp_state([time], "data", ramp)[0] > 0.5
        supply.append(supplies[latch.state_name(LATCH, clock_high, data_high)] * 1e-3)
    low_c, high_c = CLOCK_LEVELS
    low_d, high_d = DATA_LEVELS
    ordered = [[low_d + (high_d - low_d) * value for value in data],
               [high_d - (high_d - low_d) * value for value in data],
               [low_c + (high_c - low_c) * value for value in clock],
               [high_c - (high_c - low_c) * value for value in clock],
               columns["Q"], columns["Q_N"], currents["D"], currents["D_N"], currents["CLK"], currents["CLK_N"],
               supply]
    return write_wave(tmp_path / "wave.txt", times, ordered)


SEQUENCE_JOB = Job("lutra_latch_ecl", "tt", "sequence", slew=LATCH_SLEW, load=10 * FEMTO)


def read_latch(wave):
    return latch.read_sequence(SEQUENCE_JOB, wave, LATCH, LATCH_OUTPUTS)


def test_latch_expected_states():
    print("check: the timing run holds, captures high on the clock, follows D down and up, holds, and "
          "captures low, starting transparent with D low")
    assert latch.expected() == [(False, False, 0), (False, True, 0), (True, True, 1), (True, False, 0),
                                (True, True, 1), (False, True, 1), (False, False, 1), (True, False, 0)]


def test_read_sequence_arcs(tmp_path):
    ramp = LATCH_SLEW / run.SLEW_SPAN
    expected = {pin: ramp / 2 + extra + LATCH_TAU * math.log(2)
                for pin, extra in zip(LATCH_OUTPUTS, (0.5 * PICO, 1.5 * PICO))}
    print(f"check: every event that changes the stored value gives Q a delay of {expected['Q'] / PICO:.3f} ps "
          f"and Q_N {expected['Q_N'] / PICO:.3f} ps (ramp / 2 + extra + tau ln 2), each in its own sense; the "
          "events that hold give none")
    events = latch.read_sequence(SEQUENCE_JOB, latch_wave(tmp_path), LATCH, LATCH_OUTPUTS)
    switching = [index for index, event in enumerate(events) if event["outputs"]]
    assert switching == [2, 3, 4, 7]
    for index in switching:
        event = events[index]
        for pin in LATCH_OUTPUTS:
            assert event["outputs"][pin]["delay"] == pytest.approx(expected[pin], abs=0.02 * PICO)
        assert event["outputs"]["Q"]["rising"] is bool(event["value"])
        assert event["outputs"]["Q_N"]["rising"] is not bool(event["value"])
        assert expected["Q"] - 0.2 * PICO < event["crossing"] < expected["Q_N"] + 0.2 * PICO


def test_read_sequence_charges_and_supply(tmp_path):
    print("check: each edge's charge goes to its own pin with the sense of its swing, and each event "
          "reads the supply of the state it leaves")
    events = latch.read_sequence(SEQUENCE_JOB, latch_wave(tmp_path), LATCH, LATCH_OUTPUTS)
    supplies = {"CLK & D": 1.40, "CLK & !D": 1.42, "!CLK & D": 1.46, "!CLK & !D": 1.48}
    for event in events:
        assert event["supply"] == pytest.approx(supplies[event["state"]] * 1e-3)
        pair, (low, high), sizes = ((LATCH.clock, CLOCK_LEVELS, (13.0, 14.0)) if event["role"] == "clock"
                                    else (LATCH.data, DATA_LEVELS, (6.0, 6.5)))
        for number, pin in enumerate(pair):
            step = (high - low) * (1 if event["rises"] == (number == 0) else -1)
            assert event["charge"][pin] == pytest.approx(sizes[number] * FEMTO * step, rel=0.01), pin


@pytest.mark.parametrize("kick, holds", [(0.29, True), (0.31, False)])
def test_read_sequence_kick(tmp_path, kick, holds):
    print(f"check: a {kick * 1e3:.0f} mV kick on the low output after a falling clock "
          f"{'keeps' if holds else 'changes'} the sign of Q - Q_N and {'passes' if holds else 'fails'}")
    wave = latch_wave(tmp_path, kick=kick)
    if holds:
        latch.read_sequence(SEQUENCE_JOB, wave, LATCH, LATCH_OUTPUTS)
    else:
        message = stops(measure.MeasureError, lambda: read_latch(wave))
        assert "Q - Q_N changes sign while the latch should hold" in message and "clock fall" in message


@pytest.mark.parametrize("shift, holds", [(0.049, True), (0.051, False)])
def test_read_sequence_settles_away(tmp_path, shift, holds):
    print(f"check: an output that settles {shift * 1e3:.0f} mV away while the latch holds "
          f"{'passes' if holds else 'fails'}")
    wave = latch_wave(tmp_path, settle_off=shift)
    if holds:
        latch.read_sequence(SEQUENCE_JOB, wave, LATCH, LATCH_OUTPUTS)
    else:
        message = stops(measure.MeasureError, lambda: read_latch(wave))
        assert "Q settles 51.0 mV away" in message


def test_read_sequence_swapped_outputs(tmp_path):
    print("check: Q and Q_N swapped fail at the first event, where the latch holds the wrong value")
    wave = latch_wave(tmp_path)
    rows = [line.split() for line in wave.read_text().splitlines()]
    wave.write_text("\n".join(" ".join(row[:5] + [row[6], row[5]] + row[7:]) for row in rows) + "\n")
    message = stops(measure.MeasureError, lambda: latch.read_sequence(SEQUENCE_JOB, wave, LATCH, LATCH_OUTPUTS))
    assert "Q - Q_N changes sign" in message and "clock fall at 50.0 ps" in message


def test_read_sequence_garbled(tmp_path):
    print("check: a timing run with a missing column or no supply current fails")
    wave = latch_wave(tmp_path)
    rows = [line.split() for line in wave.read_text().splitlines()]
    wave.write_text("\n".join(" ".join(row[:-1]) for row in rows) + "\n")
    assert "columns" in stops(measure.MeasureError, lambda: read_latch(wave))
    wave.write_text("\n".join(" ".join(row[:-1] + ["0"]) for row in rows) + "\n")
    assert "no supply current" in stops(measure.MeasureError,
                                        lambda: latch.read_sequence(SEQUENCE_JOB, wave, LATCH, LATCH_OUTPUTS))


# latches: the stored value of a capture run
def capture_wave(tmp_path, rising, end_share, moved_share, start_share=1.0, stop=None):
    """Q and Q_N of a capture run: they start on the old value, the low output moves by moved_share
    of the 300 mV difference and comes back, and at the end Q - Q_N is end_share of it with the sign
    of the new value (negative end_share: the old value)."""
    stop = stop or run.CAPTURE_CLOCK + run.CAPTURE_VERDICT
    times = [index * 0.5 * PICO for index in range(int(stop / (0.5 * PICO)) + 1)]
    old_sign = -1 if rising else 1
    q, q_n = [], []
    for time in times:
        bump = moved_share * 0.3 * max(0.0, 1 - abs(time - run.CAPTURE_CLOCK - 20 * PICO) / (10 * PICO))
        share = start_share if time < run.CAPTURE_CLOCK + 30 * PICO else -end_share
        difference = old_sign * 0.3 * share
        high, low = 3.6, 3.6 - abs(difference)
        if difference >= 0:
            q.append(high), q_n.append(low + bump)
        else:
            q.append(low + bump), q_n.append(high)
    zeros = [0.0] * len(times)
    steady = [3.3] * len(times)
    return write_wave(tmp_path / "wave.txt", times, [steady, steady, steady, steady, q, q_n, zeros, zeros, zeros,
                                                     zeros, [1.5e-3] * len(times)])


def capture_job(rising):
    return Job("lutra_latch_ecl", "tt", "capture", rising, 10 * PICO, latch.CAPTURE_LOAD, data_slew=10 * PICO)


# highest low and lowest high level of Q and Q_N at vdd 3.6 V, so the middle lies at 3.45 V
OUTPUT_LEVELS = {"Q": (3.4, 3.5), "Q_N": (3.4, 3.5)}


def read_capture(rising, wave, levels=OUTPUT_LEVELS):
    return latch.read_capture(capture_job(rising), wave, LATCH, LATCH_OUTPUTS, levels)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("end_share, moved_share, outcome", [
    (0.51, 0.0, "new"), (0.49, 0.0, "neither"), (-1.0, 0.49, "old"), (-1.0, 0.51, "neither"),
])
def test_read_capture(tmp_path, rising, end_share, moved_share, outcome):
    print(f"check: data {'rise' if rising else 'fall'}, Q - Q_N ending at {end_share:+.2f} of the new value and "
          f"the low output rising by {moved_share:.0%} of 300 mV, {'below' if moved_share < 0.5 else 'past'} the "
          f"middle of its levels at 3.45 V, gives {outcome}")
    found, reach = read_capture(rising, capture_wave(tmp_path, rising, end_share, moved_share))
    assert found == outcome
    # the low output starts 100 mV under its highest low level, and one that changes value goes on
    # to its high level 100 mV over the lowest high level
    assert reach == pytest.approx((0.3 * moved_share - 0.1) / 0.1 if end_share < 0 else 2.0, abs=0.02)


@pytest.mark.parametrize("levels, outcome", [((3.35, 3.5), "neither"), ((3.4, 3.55), "old")])
def test_read_capture_by_levels(tmp_path, levels, outcome):
    print(f"check: a kick of 45 % of 300 mV on the low output crosses the middle of levels {levels} "
          f"({(levels[0] + levels[1]) / 2:.3f} V) or not, and gives {outcome}")
    found, _ = read_capture(True, capture_wave(tmp_path, True, -1.0, 0.45), {"Q": levels, "Q_N": levels})
    assert found == outcome


@pytest.mark.parametrize("levels, words", [({"Q": (3.4, 3.5)}, "no logic levels for output Q_N"),
                                           ({"Q": (3.5, 3.4), "Q_N": (3.5, 3.4)}, "are not [low, high]"),
                                           ({"Q": (3.2, 3.65), "Q_N": (3.2, 3.65)}, "between its levels")])
def test_read_capture_bad_levels(tmp_path, levels, words):
    print(f"check: output levels that are missing, reversed or that hold an output between them fail ({words})")
    wave = capture_wave(tmp_path, True, -1.0, 0.2)
    assert words in stops(measure.MeasureError, lambda: read_capture(True, wave, levels))


@pytest.mark.parametrize("start, levels, expected", [(3.3, (3.4, 3.5), 0.5), (3.6, (3.4, 3.5), 0.5),
                                                      (3.3, (3.3, 3.5), 0.75)])
def test_excursion(start, levels, expected):
    print(f"check: an output that starts at {start} V and moves 150 mV toward its other level reaches "
          f"{expected:.2f} of the band between {levels}")
    step = 0.15 if start < levels[0] + 1e-9 else -0.15
    values = [start, start + step / 2, start + step, start]
    assert measure.excursion(values, levels) == pytest.approx(expected)


def test_read_capture_garbled(tmp_path):
    print("check: a capture run that starts on the new value, starts balanced or ends before the verdict fails")
    wave = capture_wave(tmp_path, True, 1.0, 0.0, start_share=-1.0)
    assert "does not start with the old value" in stops(measure.MeasureError, lambda: read_capture(True, wave))
    wave = capture_wave(tmp_path, True, 1.0, 0.0, start_share=0.0)
    assert "holds no value" in stops(measure.MeasureError, lambda: read_capture(True, wave))
    wave = capture_wave(tmp_path, True, 1.0, 0.0, stop=run.CAPTURE_CLOCK + run.CAPTURE_VERDICT - 5 * PICO)
    assert "ends before the verdict" in stops(measure.MeasureError, lambda: read_capture(True, wave))


@pytest.mark.parametrize("difference, value", [(0.151, 1), (0.149, None), (-0.149, None), (-0.151, 0)])
def test_stored_share(difference, value):
    print(f"check: Q - Q_N of {difference * 1e3:+.0f} mV against a 300 mV difference stores {value}")
    assert measure.stored(difference, 0.3) == value


# latches: setup and hold search
def synthetic_latch(setup_ps, hold_ps):
    """Outcome of a latch that stores the new value from setup_ps and stands on the old one up to
    -hold_ps, as a function of the data-to-clock offset."""
    def outcome(offset):
        if offset >= setup_ps * PICO:
            return "new"
        return "old" if offset <= -hold_ps * PICO else "neither"
    return outcome


@pytest.mark.parametrize("setup_ps, hold_ps", [(1.3, -1.3), (0.4, 1.9), (-2.2, 3.5), (3.05, 8.6)])
def test_boundaries(setup_ps, hold_ps):
    resolution = (latch.NEW_BOUND - latch.OLD_BOUND) / 2 ** latch.SEARCH_STEPS
    print(f"check: a latch that stores from {setup_ps:+.2f} ps and stands up to {-hold_ps:+.2f} ps gives both "
          f"to within {resolution / PICO:.3f} ps, each on its working side, in at most "
          f"{2 * latch.SEARCH_STEPS + 2} trials")
    outcome = synthetic_latch(setup_ps, hold_ps)
    tried = []
    new, old = measure.boundaries(lambda offset: tried.append(offset) or outcome(offset), latch.NEW_BOUND,
                                  latch.OLD_BOUND, latch.SEARCH_STEPS)
    print(f"  found {new / PICO:+.4f} ps and {old / PICO:+.4f} ps in {len(tried)} trials")
    assert outcome(new) == "new" and outcome(new - resolution) != "new"
    assert outcome(old) == "old" and outcome(old + resolution) != "old"
    assert len(tried) <= 2 * latch.SEARCH_STEPS + 2


def test_boundaries_just_short():
    print("check: a latch that stores at exactly 1.25 ps and fails 1 fs short of it gives 1.25 ps")
    outcome = lambda offset: "new" if offset >= 1.25 * PICO else "old"  # noqa: E731
    new, old = measure.boundaries(outcome, 10 * PICO, -10 * PICO, 4)
    assert new == pytest.approx(1.25 * PICO) and old == pytest.approx(0.0)
    outcome = lambda offset: "new" if offset >= 1.251 * PICO else "old"  # noqa: E731
    new, _ = measure.boundaries(outcome, 10 * PICO, -10 * PICO, 4)
    assert new == pytest.approx(2.5 * PICO)


@pytest.mark.parametrize("trial, words", [
    (lambda offset: "old", "gives old, not new"),
    (lambda offset: "new", "gives new, not old"),
    (lambda offset: "neither" if offset > 5e-12 else "old", "gives neither, not new"),
    (lambda offset: "maybe", "not new, old or neither"),
    (lambda offset: "new" if offset >= 5e-12 or -10e-12 < offset < -5e-12 else "neither" if offset > -5e-12
     else "old", "not monotonic"),
])
def test_boundaries_fail(trial, words):
    print(f"check: a search whose trials give {words!r} fails")
    assert words in stops(measure.MeasureError, lambda: measure.boundaries(trial, 10 * PICO, -40 * PICO, 8))


def test_boundaries_arguments():
    print("check: no steps, or bounds in the wrong order, fail")
    outcome = synthetic_latch(1.0, 1.0)
    assert "at least one" in stops(measure.MeasureError, lambda: measure.boundaries(outcome, 10e-12, -10e-12, 0))
    assert "must lie above" in stops(measure.MeasureError, lambda: measure.boundaries(outcome, -10e-12, 10e-12, 4))


def test_search_gives_setup_and_hold():
    print("check: the search gives the setup as the new side's offset and the hold as the old side's, "
          "negated, from a synthetic latch that stores from +1.3 ps and stands from 2.1 ps after the clock")
    outcome = synthetic_latch(1.3, 2.1)
    found = latch.search(lambda job, number: (outcome(job.offset), 0.1), 10 * PICO, 5 * PICO, True)
    resolution = (latch.NEW_BOUND - latch.OLD_BOUND) / 2 ** latch.SEARCH_STEPS
    assert 1.3 * PICO <= found["setup"] < 1.3 * PICO + resolution
    assert 2.1 * PICO <= found["hold"] < 2.1 * PICO + resolution


def test_search_names_the_clock_kick():
    print("check: where the outputs never stand, the search names the move that the clock alone gives")
    message = stops(measure.MeasureError, lambda: latch.search(
        lambda job, number: ("new", 1.0) if job.offset > 0 else ("neither", 0.512), 10 * PICO, 10 * PICO, False))
    assert "still reaches 51.2% of the way to its other level" in message and "clock edge alone" in message


@pytest.mark.parametrize("value, rounded", [(0.703125, 0.704), (-0.15625, -0.156), (1.25, 1.25),
                                            (2.9296874999999996, 2.93), (-1.8359375000000002, -1.835)])
def test_rounded_up(value, rounded):
    print(f"check: {value} ps is written as {rounded} ps, rounded up to the femtosecond")
    assert latch.rounded_up(value) == rounded


# latches: tables and figures of one latch
def latch_code(slew, load, pin, related, rising):
    """A delay in ps that names its table point, output, related pin and edge."""
    return (slew / PICO + load / FEMTO / 100 + (0.5 if pin == "Q_N" else 0) + (0.25 if rising else 0)
            + (3 if related == "D" else 0))


def latch_events(job, differences=None):
    """Events of a timing run of the ideal latch, each delay naming its point; differences gives the
    settled output difference by the index of an event that holds (290 mV where it is not given)."""
    differences = differences or {}
    events, value = [], 0
    for (role, rises), (clock, data, after) in zip(run.LATCH_EVENTS, latch.expected()):
        related = "CLK" if role == "clock" else "D"
        pair, (low, high) = (LATCH.clock, CLOCK_LEVELS) if role == "clock" else (LATCH.data, DATA_LEVELS)
        sizes = {"CLK": 13.0, "CLK_N": 14.0, "D": 6.0, "D_N": 6.5}
        event = {"role": role, "rises": rises, "state": latch.state_name(LATCH, clock, data), "value": after,
                 "outputs": {}, "supply": (1.4 + 0.1 * clock + 0.01 * data + 0.001 * after) * 1e-3,
                 "charge": {pin: sizes[pin] * FEMTO * (high - low) * (1 if rises == (number == 0) else -1)
                            for number, pin in enumerate(pair)}}
        if after != value:
            for pin in LATCH_OUTPUTS:
                pin_rises = (after == 1) == (pin == "Q")
                code = latch_code(job.slew, job.load, pin, related, pin_rises)
                event["outputs"][pin] = {"delay": code * PICO, "slew": (code + 10) * PICO, "rising": pin_rises,
                                         "before": 3.3 if pin_rises else 3.6, "after": 3.6 if pin_rises else 3.3}
            event["crossing"] = (6.0 if after else 5.5) * PICO
        else:
            event["held_difference"] = differences.get(len(events), 0.29)
        value = after
        events.append(event)
    return events


def latch_constraints():
    """Searches whose setup and hold name their clock slew, data slew, edge and load."""
    found = {}
    for clock_slew, data_slew, rising, load in latch.searches():
        code = clock_slew / PICO + data_slew / PICO / 100 + (0.5 if rising else 0) + load / FEMTO / 1000
        found[(clock_slew, data_slew, rising, load)] = {"setup": code * PICO + 1e-16, "hold": -code * PICO,
                                                        "trials": []}
    return found


def collected(sequences=None, constraints=None):
    sequences = sequences or {job: latch_events(job) for job in latch.plan("lutra_latch_ecl", "tt")}
    constraints = constraints or latch_constraints()
    return latch.collect("lutra_latch_ecl", CORNER, LATCH, sequences, constraints,
                         {"data": DATA_LEVELS, "clock": CLOCK_LEVELS, "outputs": OUTPUT_LEVELS})


def test_latch_collect_tables():
    print("check: every delay and slew lands in the table of its output, related pin, edge and point, and "
          "setup and hold in rows by clock slew and columns by data slew, rounded up to the femtosecond")
    result = collected()
    for pin in LATCH_OUTPUTS:
        arcs = {arc["related"]: arc for arc in result["arcs"][pin]}
        assert (arcs["CLK"]["type"], arcs["CLK"]["sense"]) == ("rising_edge", "non_unate")
        assert (arcs["D"]["type"], arcs["D"]["sense"]) == ("combinational", LATCH.outputs[pin][0])
        assert {arc["function"] for arc in arcs.values()} == {LATCH.outputs[pin][1]}
        for related, arc in arcs.items():
            for edge, rising in (("rise", True), ("fall", False)):
                for row, slew in enumerate(latch.SLEWS):
                    for column, load in enumerate(latch.LOADS):
                        code = latch_code(slew, load, pin, related, rising)
                        assert arc[edge]["delay_ps"][row][column] == pytest.approx(code)
                        assert arc[edge]["slew_ps"][row][column] == pytest.approx(code + 10)
    for kind, sign in (("setup_falling", 1), ("hold_falling", -1)):
        entry = result["constraints"][kind]
        assert (entry["pin"], entry["related"]) == ("D", "CLK")
        for edge, extra in (("rise", 0.5), ("fall", 0.0)):
            for row, clock_slew in enumerate(latch.CONSTRAINT_SLEWS):
                for column, data_slew in enumerate(latch.CONSTRAINT_SLEWS):
                    code = sign * (clock_slew / PICO + data_slew / PICO / 100 + extra + 0.002)
                    expected = math.ceil(round(code * 1000, 6) + (1e-4 if sign > 0 else 0)) / 1000
                    assert entry[edge][row][column] == pytest.approx(expected, abs=1e-9), (kind, edge, row, column)
    assert result["crossing_ps"] == {"rise": 6.0, "fall": 5.5}
    assert result["nominal_load_constraints"] == {"load_ff": 10.0, "setup": {"rise": 10.611, "fall": 10.111},
                                                  "hold": {"rise": -10.61, "fall": -10.11}}


def test_latch_collect_figures():
    print("check: capacitance is charge over swing with the pin's own sense, supply is the mean of each "
          "state's events in mA, and the swing comes from the slow edges")
    result = collected()
    for pin, size in (("CLK", 13.0), ("CLK_N", 14.0), ("D", 6.0), ("D_N", 6.5)):
        assert result["capacitance_ff"][pin] == pytest.approx({"rise": size, "fall": size})
    # each hold state occurs once with each stored value, each transparent state twice with one
    assert result["supply_ma"] == pytest.approx({"CLK & D": 1.511, "CLK & !D": 1.500, "!CLK & D": 1.4105,
                                                 "!CLK & !D": 1.4005})
    assert result["swing_mv"] == pytest.approx({"Q": 300.0, "Q_N": 300.0})
    assert result["input_levels_v"] == {"D": list(DATA_LEVELS), "CLK": list(CLOCK_LEVELS)}
    assert result["output_levels_v"] == {pin: list(OUTPUT_LEVELS[pin]) for pin in LATCH_OUTPUTS}


@pytest.mark.parametrize("differences, expected", [({1: 0.262, 6: 0.27}, 262.0), ({1: 0.27, 6: 0.262}, 262.0),
                                                   ({0: 0.2, 5: 0.21, 1: 0.28, 6: 0.285}, 280.0)])
def test_latch_collect_held_swing(differences, expected):
    print(f"check: the held swing is the least settled output difference while D turns against the held "
          f"value ({expected:g} mV), whichever event holds it, and a clock event's difference is left out")
    sequences = {job: latch_events(job, differences) for job in latch.plan("lutra_latch_ecl", "tt")}
    assert collected(sequences)["held_swing_mv"] == pytest.approx(expected)


def test_latch_collect_no_held_data_event():
    print("check: a capacitance run whose data never changes on a held value fails")
    sequences = {job: latch_events(job) for job in latch.plan("lutra_latch_ecl", "tt")}
    slow = next(job for job in sequences if job.slew == latch.CAP_SLEW)
    for event in sequences[slow]:
        if event["role"] == "data":
            event.pop("held_difference", None)
    assert "changes D on no held value" in stops(latch.LatchError, lambda: collected(sequences))


def test_latch_collect_swing_from_data():
    print("check: the swing comes from D while the latch is transparent, not from a clock edge that starts "
          "from a held state with the outputs pulled together")
    sequences = {job: latch_events(job) for job in latch.plan("lutra_latch_ecl", "tt")}
    slow = next(job for job in sequences if job.slew == latch.CAP_SLEW)
    for event in sequences[slow]:
        if event["role"] == "clock":
            for arc in event["outputs"].values():
                arc["before"] += 0.02 if arc["rising"] else -0.02
    assert collected(sequences)["swing_mv"] == pytest.approx({"Q": 300.0, "Q_N": 300.0})


def test_read_sequence_held_difference(tmp_path):
    print("check: every event that holds records the settled output difference, 300 mV in the ideal latch")
    events = latch.read_sequence(SEQUENCE_JOB, latch_wave(tmp_path), LATCH, LATCH_OUTPUTS)
    held = [index for index, event in enumerate(events) if "held_difference" in event]
    assert held == [0, 1, 5, 6]
    assert all(events[index]["held_difference"] == pytest.approx(0.3, abs=1e-4) for index in held)


def test_latch_collect_missing():
    print("check: a missing timing run, capacitance run or search fails")
    sequences = {job: latch_events(job) for job in latch.plan("lutra_latch_ecl", "tt")}
    lacking = dict(sequences)
    del lacking[Job("lutra_latch_ecl", "tt", "sequence", slew=20 * PICO, load=5 * FEMTO)]
    assert "lacks a point in its row at 20 ps" in stops(latch.LatchError, lambda: collected(lacking))
    lacking = {job: events for job, events in sequences.items() if job.slew != latch.CAP_SLEW}
    assert "capacitance run is missing" in stops(latch.LatchError, lambda: collected(lacking))
    constraints = latch_constraints()
    del constraints[(5 * PICO, 20 * PICO, False, latch.CAPTURE_LOAD)]
    assert "setup table of D fall" in stops(latch.LatchError, lambda: collected(constraints=constraints))
    constraints = latch_constraints()
    del constraints[(latch.NOMINAL_SLEW, latch.NOMINAL_SLEW, True, latch.NOMINAL_LOAD)]
    assert "search at 10 fF is missing" in stops(latch.LatchError, lambda: collected(constraints=constraints))


def test_latch_collect_negative_charge():
    print("check: a pin that takes a charge against its swing fails")
    sequences = {job: latch_events(job) for job in latch.plan("lutra_latch_ecl", "tt")}
    slow = next(job for job in sequences if job.slew == latch.CAP_SLEW)
    sequences[slow][0]["charge"]["CLK"] *= -1
    assert "pin CLK takes a negative charge" in stops(latch.LatchError, lambda: collected(sequences))


# latches: Liberty
def latch_result():
    result = collected()
    result["runs"] = {"count": 1, "cpu_s": 1.0}
    return result


def latch_library(tmp_path, result=None, name="latch.lib"):
    path = tmp_path / name
    path.write_text(liberty.write(CORNER, {"lutra_latch_ecl": result or latch_result()},
                                  {"lutra_latch_ecl": 600.0}, "the tests"))
    return path


def test_latch_liberty_round_trip(tmp_path):
    print("check: a written latch reads back with its latch group, both arcs of each output, and its "
          "setup and hold tables")
    result = latch_result()
    found = liberty.read_library(latch_library(tmp_path, result))["lutra_latch_ecl"]
    assert found["latch"] == {"states": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"}
    for pin in LATCH_OUTPUTS:
        for arc in result["arcs"][pin]:
            [read] = [entry for entry in found["outputs"][pin] if entry["related"] == arc["related"]]
            assert (read["type"], read["sense"], read["function"]) == (arc["type"], arc["sense"], arc["function"])
            for read_row, row in zip(read["tables"]["cell_rise"], arc["rise"]["delay_ps"]):
                assert read_row == pytest.approx(row, abs=1e-3)
            for read_row, row in zip(read["tables"]["fall_transition"], arc["fall"]["slew_ps"]):
                assert read_row == pytest.approx(row, abs=1e-2)
    kinds = {entry["type"]: entry for entry in found["constraints"]["D"]}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    for kind, entry in kinds.items():
        assert entry["related"] == "CLK"
        assert entry["tables"]["rise_constraint"] == result["constraints"][kind]["rise"]
        assert entry["tables"]["fall_constraint"] == result["constraints"][kind]["fall"]
        assert entry["template"]["variables"] == ("related_pin_transition", "constrained_pin_transition")


def test_latch_liberty_pins(tmp_path):
    print("check: CLK is the clock, every input has its capacitance, VB only a direction, and each state "
          "its own leakage at 3.6 V")
    library = liberty.parse(latch_library(tmp_path).read_text())
    [cell] = liberty.children(library, "cell")
    pins = {pin[1]: pin[2] for pin in liberty.children(cell, "pin")}
    assert pins["CLK"]["clock"] == "true" and "clock" not in pins["CLK_N"]
    assert float(pins["D_N"]["rise_capacitance"]) == pytest.approx(6.5)
    assert pins["VB"] == {"direction": "input"}
    states = {group[2]["when"]: float(group[2]["value"]) for group in liberty.children(cell, "leakage_power")}
    assert states == pytest.approx({"CLK & D": 5439.6, "CLK & !D": 5400.0, "!CLK & D": 5077.8,
                                    "!CLK & !D": 5041.8})


def test_latch_liberty_write_errors(tmp_path):
    print("check: two constraint grids in one library, a constraint on a pin without capacitance, and "
          "arcs of one output with two functions fail")
    other = latch_result()
    other["constraint_slews_ps"] = {"related": [5.0, 10.0, 40.0], "constrained": [5.0, 10.0, 20.0]}
    message = stops(liberty.LibertyError, lambda: liberty.write(
        CORNER, {"lutra_latch_ecl": latch_result(), "lutra_latch_e2cl": other},
        {"lutra_latch_ecl": 1.0, "lutra_latch_e2cl": 1.0}, "the tests"))
    assert "characterised on another constraint grid" in message
    result = latch_result()
    result["constraints"]["hold_falling"]["pin"] = "E"
    assert "constraints on E" in stops(liberty.LibertyError, lambda: latch_library(tmp_path, result))
    result = latch_result()
    result["arcs"]["Q"][1]["function"] = "IQN"
    assert "different functions" in stops(liberty.LibertyError, lambda: latch_library(tmp_path, result))


def test_latch_liberty_small_case():
    print("check: the hand-written latch case reads with its latch group and constraint tables")
    found = liberty.read_library(CASES / "latch.lib")["lutra_latch_ecl"]
    assert found["latch"]["enable"] == "CLK" and found["latch"]["data_in"] == "D"
    setup_group = next(entry for entry in found["constraints"]["D"] if entry["type"] == "setup_falling")
    assert setup_group["tables"]["rise_constraint"] == [[1.5, 2.5], [0.5, 1.5]]
    hold_group = next(entry for entry in found["constraints"]["D"] if entry["type"] == "hold_falling")
    assert hold_group["tables"]["fall_constraint"] == [[1.2, 1.1], [2.2, 2.1]]
    assert {arc["related"]: arc["type"] for arc in found["outputs"]["Q"]} == {"CLK": "rising_edge",
                                                                            "D": "combinational"}


@pytest.mark.parametrize("old, new, words", [
    ('      enable : "CLK";\n', "", "needs two states, enable and data_in"),
    ("latch (IQ, IQN)", "latch (IQ)", "needs two states"),
    ("timing_type : hold_falling;", "timing_type : recovery_falling;", "not a setup or hold"),
    ("fall_constraint (constraint_2x2)", "fall_power (constraint_2x2)", "lacks a rise or fall constraint"),
    ('"0.5, 1.5"', '"0.5, 1.5, 2.5"', "shape"),
    ("rise_constraint (constraint_2x2)", "rise_constraint (constraint_3x3)", "which the library lacks"),
    ('index_1 ("5, 10");\n    index_2 ("5, 10");', 'index_1 ("5, x");\n    index_2 ("5, 10");', "not a number"),
])
def test_latch_liberty_garbled(tmp_path, old, new, words):
    print(f"check: the latch case with {old.strip()!r} changed to {new.strip()!r} fails with '{words}'")
    text = (CASES / "latch.lib").read_text()
    assert old in text, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    assert words in stops(liberty.LibertyError, lambda: liberty.read_library(path))


def test_latch_liberty_without_constraints(tmp_path):
    print("check: a latch whose data pin has no setup or hold fails")
    text = (CASES / "latch.lib").read_text()
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_falling;")
    end = text.index("    pin (D_N)")
    path = tmp_path / "bare.lib"
    path.write_text(text[:start] + "    }\n" + text[end:])
    assert "has no setup or hold" in stops(liberty.LibertyError, lambda: liberty.read_library(path))


# latches: deck sources
def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    values = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(", 1)[1])]
    return list(zip(values[0::2], values[1::2]))


def test_sequence_sources():
    print("check: the timing run ramps the clock and the data in the order of the events, each pair "
          "against its complement, starting transparent with D low")
    levels = {"data": DATA_LEVELS, "clock": CLOCK_LEVELS}
    text, stop = run.sequence_sources(LATCH, levels, LATCH_SLEW)
    starts, end = run.event_times(LATCH_SLEW)
    ramp = LATCH_SLEW / run.SLEW_SPAN
    clock, clock_n, data = pwl_points(text, "vclk"), pwl_points(text, "vclk_n"), pwl_points(text, "vd")
    assert clock[0] == (0, CLOCK_LEVELS[1]) and data[0] == (0, DATA_LEVELS[0]) and stop == end
    ramps = sorted([(point[0], "clock") for point in clock[1:-1:2]]
                   + [(point[0], "data") for point in data[1:-1:2]])
    assert [time for time, _ in ramps] == pytest.approx(starts)
    assert [role for _, role in ramps] == [role for role, _ in run.LATCH_EVENTS]
    assert [value for _, value in clock] == [CLOCK_LEVELS[0] + CLOCK_LEVELS[1] - value for _, value in clock_n]
    assert clock[2][0] - clock[1][0] == pytest.approx(ramp)


def test_sequence_sources_refuse_a_repeated_level(monkeypatch):
    print("check: an event that does not change its pair is refused")
    monkeypatch.setattr(run, "LATCH_EVENTS", (("clock", False), ("clock", False)))
    assert "does not change the clock" in stops(run.RunError, lambda: run.sequence_sources(
        LATCH, {"data": DATA_LEVELS, "clock": CLOCK_LEVELS}, LATCH_SLEW))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset", [1.5 * PICO, -7.25 * PICO])
def test_capture_sources(rising, offset):
    print(f"check: data {'rise' if rising else 'fall'} with its 50 % point {offset / PICO:+.2f} ps before the "
          "falling clock's, each ramp of its own slew")
    job = Job("lutra_latch_ecl", "tt", "capture", rising, 5 * PICO, latch.CAPTURE_LOAD, data_slew=20 * PICO,
              offset=offset)
    text, stop = run.capture_sources(LATCH, {"data": DATA_LEVELS, "clock": CLOCK_LEVELS}, job)
    clock, data = pwl_points(text, "vclk"), pwl_points(text, "vd")
    clock_middle = (clock[1][0] + clock[2][0]) / 2
    data_middle = (data[1][0] + data[2][0]) / 2
    assert clock_middle == pytest.approx(run.CAPTURE_CLOCK)
    assert clock_middle - data_middle == pytest.approx(offset)
    assert clock[2][0] - clock[1][0] == pytest.approx(5 * PICO / run.SLEW_SPAN)
    assert data[2][0] - data[1][0] == pytest.approx(20 * PICO / run.SLEW_SPAN)
    assert (clock[1][1], clock[2][1]) == (CLOCK_LEVELS[1], CLOCK_LEVELS[0])
    low, high = DATA_LEVELS
    assert (data[1][1], data[2][1]) == ((low, high) if rising else (high, low))
    assert stop == pytest.approx(run.CAPTURE_CLOCK + run.CAPTURE_VERDICT)


@pytest.mark.parametrize("offset, words", [(30 * PICO, "before the run"), (-70 * PICO, "after the verdict")])
def test_capture_sources_outside_run(offset, words):
    print(f"check: a data edge {offset / PICO:+.0f} ps from the clock fails")
    job = Job("lutra_latch_ecl", "tt", "capture", True, 5 * PICO, latch.CAPTURE_LOAD, data_slew=20 * PICO,
              offset=offset)
    assert words in stops(run.RunError, lambda: run.capture_sources(
        LATCH, {"data": DATA_LEVELS, "clock": CLOCK_LEVELS}, job))


def test_event_times_wait_by_role():
    print("check: each event of a timing run starts after the ramp and the settle time of the one before, "
          "clock events waiting longer than data events")
    starts, stop = run.event_times(LATCH_SLEW)
    ramp = LATCH_SLEW / run.SLEW_SPAN
    assert run.LATCH_SETTLE["clock"] > run.LATCH_SETTLE["data"]
    assert starts[0] == run.EDGE_START
    for index, (role, _) in enumerate(run.LATCH_EVENTS):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        assert end - starts[index] == pytest.approx(ramp + run.LATCH_SETTLE[role])


# start states and their operating points
@pytest.mark.parametrize("kind, rising, expected", [
    ("edge", True, ((PAIR, False),)), ("edge", False, ((PAIR, True),)), ("rate", True, ((PAIR, False),))])
def test_start_state_of_a_gate(kind, rising, expected):
    print(f"check: a {kind} run with the input {'rising' if rising else 'falling'} starts with A "
          f"{'high' if expected[0][1] else 'low'}")
    assert run.start_state(Job("lutra_buf_x1", "tt", kind, rising), pair=list(PAIR)) == expected


@pytest.mark.parametrize("kind, rising, data_high", [("sequence", True, False), ("capture", True, False),
                                                     ("capture", False, True)])
def test_start_state_of_a_latch(kind, rising, data_high):
    print(f"check: a latch {kind} run starts transparent with D {'high' if data_high else 'low'}")
    state = run.start_state(Job("lutra_latch_ecl", "tt", kind, rising), latch=LATCH)
    assert state == ((LATCH.clock, True), (LATCH.data, data_high))
    assert run.state_name(state) == f"op_clk_high_d_{'high' if data_high else 'low'}"


def test_start_state_unknown_kind():
    print("check: a run of an unknown kind has no start state")
    assert "unknown run kind" in stops(run.RunError, lambda: run.start_state(Job("x", "tt", "sweep"), PAIR))


def test_operating_point_deck():
    print("check: the operating-point deck drives each pair at its start levels and prints every node to a file")
    state = ((LATCH.clock, True), (LATCH.data, False))
    levels = {LATCH.clock: CLOCK_LEVELS, LATCH.data: DATA_LEVELS}
    text = run.operating_point_deck("lutra_latch_ecl", ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"],
                                    "xbias IREF_FIXTURE VB VCC VEE lutra_bias", state, levels)
    lines = text.splitlines()
    assert f"vclk clk 0 {CLOCK_LEVELS[1]:.6f}" in lines and f"vclk_n clk_n 0 {CLOCK_LEVELS[0]:.6f}" in lines
    assert f"vd d 0 {DATA_LEVELS[0]:.6f}" in lines and f"vd_n d_n 0 {DATA_LEVELS[1]:.6f}" in lines
    assert "op" in lines and "print all > nodes.txt" in lines and "set num_threads=1" in lines
    assert "vdut vcc vcc_dut 0" in lines and ".include nodeset.spice" not in lines


def test_deck_includes_the_nodeset_when_asked():
    print("check: a run's deck includes nodeset.spice only when asked")
    job = Job("lutra_buf_x1", "tt", "edge", True, 10 * PICO, 10 * FEMTO)
    ports = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
    with_start, _ = run.deck(job, ports, "", PAIR, (LOW, HIGH), OUTPUTS, nodeset=True)
    without, _ = run.deck(job, ports, "", PAIR, (LOW, HIGH), OUTPUTS)
    assert ".include nodeset.spice" in with_start.splitlines()
    assert ".include nodeset.spice" not in without.splitlines()


def test_nodeset_of(tmp_path):
    print("check: every printed node voltage becomes a .nodeset line, and branch currents are left out")
    path = tmp_path / "nodes.txt"
    path.write_text("clk = 2.755000000000e+00\nxdut.sc = 1.9e+00\n\nvclk#branch = -2.2e-06\n")
    assert run.nodeset_of(path) == ".nodeset v(clk)=2.755000000000e+00\n.nodeset v(xdut.sc)=1.9e+00\n"


@pytest.mark.parametrize("text, words", [
    (None, "wrote no"), ("", "holds no node voltage"), ("vclk#branch = 1e-6\n", "holds no node voltage"),
    ("clk 2.755\n", "expected NAME = VALUE"), ("clk = high\n", "is not a number"),
    ("clk = nan\n", "is not finite"), ("clk = inf\n", "is not finite")])
def test_nodeset_of_fails(tmp_path, text, words):
    print(f"check: a missing or garbled node file fails ({words})")
    path = tmp_path / "nodes.txt"
    if text is not None:
        path.write_text(text)
    assert words in stops(run.RunError, lambda: run.nodeset_of(path))


def test_pair_levels():
    print("check: the clock levels of the ECL latch are vdd - vbe_ef and 0.3 V below, and a pair whose pins "
          "differ or lack levels fails")
    levels = {"CLK": ["vdd - vbe_ef - 0.3", "vdd - vbe_ef"], "CLK_N": ["vdd - vbe_ef - 0.3", "vdd - vbe_ef"]}
    assert setup.pair_levels(levels, ("CLK", "CLK_N"), CORNER) == pytest.approx((2.455, 2.755))
    assert "no levels for CLK_N" in stops(setup.SetupError, lambda: setup.pair_levels(
        {"CLK": levels["CLK"]}, ("CLK", "CLK_N"), CORNER))
    assert "different levels" in stops(setup.SetupError, lambda: setup.pair_levels(
        dict(levels, CLK_N=["vdd - 0.3", "vdd"]), ("CLK", "CLK_N"), CORNER))
    assert "must be [low, high]" in stops(setup.SetupError, lambda: setup.pair_levels(
        dict(levels, CLK=["vdd", "vdd - 0.3"]), ("CLK", "CLK_N"), CORNER))


def test_default_cells(tmp_path):
    print("check: by default the characteriser takes the configuration's library cells whose logic it "
          "knows, in their order, and a library without cells fails")
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["lutra_latch_ecl", "lutra_tail", "lutra_buf_x1"]\n')
    assert command.default_cells(config) == ["lutra_latch_ecl", "lutra_buf_x1"]
    config.write_text('[library]\ncells = []\n')
    assert "lists no cells" in stops(setup.SetupError, lambda: command.default_cells(config))


# latches: a second method
STUDY_SLEW = 10 * PICO * run.SLEW_SPAN
STUDY_LOAD = 10 * FEMTO


def study_run(tmp_path, job):
    """One run of the ECL latch schematic at tt with the schematic lutra_bias on VB."""
    corner = setup.corners(LIMITS)["tt"]
    levels = {"data": (3.3, 3.6), "clock": (3.6 - 0.845 - 0.3, 3.6 - 0.845)}
    netlist = ROOT / "cells" / "lutra_latch_ecl.spice"
    text, _ = run.deck(job, run.ports_of(netlist, "lutra_latch_ecl"), setup.fixture(CONFIG), None, levels,
                       LATCH_OUTPUTS, latch=LATCH)
    pdk_root = os.environ["PDK_ROOT"]
    return run.simulate(tmp_path / job.name, text, {"cell": netlist, "bias": ROOT / "cells" / "lutra_bias.spice"},
                        corner.header(pdk_root), f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def test_latch_against_the_sizing_study(tmp_path):
    # The latch sizing report ("Sizing of the ECL and E2CL latches", section "Function and timing")
    # ran the ECL schematic at tt with 10 ps ramps from 0 % to 100 % (a 6 ps slew here) and 10 fF on
    # each output: CLK-to-Q 4.22 ps to the rising output and 5.89 ps to the falling one, and a setup
    # of +1.61 ps, taken as the data time at which the new value is stored.
    print("check: at the sizing study's edges and load the timing run gives CLK-to-Q within 10 % of 4.22 ps "
          "(rising output) and 5.89 ps (falling output), and the search a setup within 20 % of +1.61 ps")
    job = Job("lutra_latch_ecl", "tt", "sequence", slew=STUDY_SLEW, load=STUDY_LOAD)
    events = latch.read_sequence(job, study_run(tmp_path, job), LATCH, LATCH_OUTPUTS)
    clock = [event for event in events if event["role"] == "clock" and event["outputs"]]
    assert len(clock) == 2
    for event in clock:
        for pin, arc in event["outputs"].items():
            expected = 4.22 if arc["rising"] else 5.89
            print(f"  CLK to {pin} {'rise' if arc['rising'] else 'fall'}: {arc['delay'] / PICO:.2f} ps against "
                  f"{expected} ps")
            assert arc["delay"] / PICO == pytest.approx(expected, rel=0.10)

    def trial_run(capture, number):
        capture = Job("lutra_latch_ecl", "tt", "capture", capture.rising, capture.slew, STUDY_LOAD,
                      data_slew=capture.data_slew, offset=capture.offset)
        return latch.read_capture(capture, study_run(tmp_path / f"step{number:02d}", capture), LATCH,
                                  LATCH_OUTPUTS, {pin: (3.4, 3.5) for pin in LATCH_OUTPUTS})

    found = latch.search(trial_run, STUDY_SLEW, STUDY_SLEW, True)
    print(f"  setup {found['setup'] / PICO:+.3f} ps against +1.61 ps")
    assert found["setup"] / PICO == pytest.approx(1.61, rel=0.20)


# shared measurements
def test_window():
    print("check: a window keeps the samples between its ends, and one with fewer than three fails")
    times = [index * PICO for index in range(10)]
    part_times, part = measure.window(times, {"v(q)": list(range(10))}, 2 * PICO, 5 * PICO)
    assert part_times == times[2:6] and part["v(q)"] == [2, 3, 4, 5]
    assert "no samples" in stops(measure.MeasureError,
                                 lambda: measure.window(times, {"v(q)": list(range(10))}, 2.5 * PICO, 3.5 * PICO))


@pytest.mark.parametrize("offset, inside", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_check_crossing_slack(offset, inside):
    print(f"check: outputs crossing {offset:+.2f} ps beyond their 50 % points (3 and 4 ps, slews 5 ps) "
          f"{'pass' if inside else 'fail'} against the 0.2 ps slack")
    arcs = {"Y": {"delay": 3 * PICO, "slew": 5 * PICO}, "Y_N": {"delay": 4 * PICO, "slew": 5 * PICO}}
    crossing = (4 + offset if offset > 0 else 3 + offset) * PICO
    if inside:
        measure.check_crossing(crossing, arcs, OUTPUTS, "case")
    else:
        assert "outside the times" in stops(
            measure.MeasureError, lambda: measure.check_crossing(crossing, arcs, OUTPUTS, "case"))


def mirrored_edges(before, after, begin=START, ramp_time=10 * PICO):
    """Q ramps from before[0] to after[0] and Q_N from before[1] to after[1] over the same time."""
    return {pin: ramp(TIMES, begin, begin + ramp_time, first, last)
            for pin, first, last in zip(("Q", "Q_N"), before, after)}


def arcs_of(responses):
    return {pin: {"before": values[0], "after": values[-1]} for pin, values in responses.items()}


def test_meeting_delays_equal_midpoints():
    print("check: outputs whose midpoints agree meet at their own 50 % points")
    responses = mirrored_edges((3.3, 3.6), (3.6, 3.3))
    found = measure.meeting_delays(TIMES, responses, arcs_of(responses), START, START)
    assert found["Q"] == pytest.approx(5 * PICO, abs=1e-15) and found["Q_N"] == pytest.approx(5 * PICO, abs=1e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_meeting_delays_held_start(order):
    print("check: outputs that start 20 mV inside their settled levels meet when each has covered 46.5 % of "
          f"its swing, in either order of the pins ({order})")
    starts, ends = (3.3177, 3.5798), (3.5994, 3.2976)
    before = tuple(starts[index] for index in order)
    after = tuple(ends[index] for index in order)
    responses = mirrored_edges(before, after)
    found = measure.meeting_delays(TIMES, responses, arcs_of(responses), START, START)
    level = (sum(before) + sum(after)) / 4
    for pin, first, last in zip(("Q", "Q_N"), before, after):
        assert found[pin] == pytest.approx(10 * PICO * (level - first) / (last - first), abs=1e-15)
        assert found[pin] < 5 * PICO


def test_meeting_delays_no_overlap():
    print("check: outputs whose levels never reach a common level fail")
    responses = {"Q": ramp(TIMES, START, START + 10 * PICO, 3.3, 3.4),
                 "Q_N": ramp(TIMES, START, START + 10 * PICO, 3.6, 3.5)}
    assert "never passes" in stops(measure.MeasureError, lambda: measure.meeting_delays(
        TIMES, responses, arcs_of(responses), START, START))


@pytest.mark.parametrize("offset, inside", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_check_crossing_meeting_times(offset, inside):
    print(f"check: with meeting times of 2.5 and 3 ps (50 % points 3 and 4 ps, slews 5 ps), a crossing "
          f"{offset:+.2f} ps beyond them {'passes' if inside else 'fails'}")
    arcs = {"Y": {"delay": 3 * PICO, "slew": 5 * PICO}, "Y_N": {"delay": 4 * PICO, "slew": 5 * PICO}}
    meeting = {"Y": 2.5 * PICO, "Y_N": 3 * PICO}
    crossing = (3 + offset if offset > 0 else 2.5 + offset) * PICO
    if inside:
        measure.check_crossing(crossing, arcs, OUTPUTS, "case", meeting)
    else:
        assert "outside the times" in stops(
            measure.MeasureError, lambda: measure.check_crossing(crossing, arcs, OUTPUTS, "case", meeting))


def test_check_crossing_share_of_slew():
    print("check: with 20 ps slews the slack is 2 % of the slew, 0.4 ps, so 0.39 ps passes and 0.41 ps fails")
    arcs = {"Y": {"delay": 3 * PICO, "slew": 20 * PICO}, "Y_N": {"delay": 4 * PICO, "slew": 10 * PICO}}
    measure.check_crossing(4.39 * PICO, arcs, OUTPUTS, "case")
    stops(measure.MeasureError, lambda: measure.check_crossing(4.41 * PICO, arcs, OUTPUTS, "case"))
