"""Characteriser tests on synthetic waveforms and hand-written cases"""

import math
import re

import pytest

from conftest import ROOT, single_line, stops
from lutra.characterise import __main__ as command
from lutra.characterise import core, liberty, measure, run, setup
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
    print("check: every output's sense matches its function of the related pin")
    for cell, logic in setup.LOGIC.items():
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
    print("check: the committed libraries read, each with every characterised cell and both outputs")
    for name in ("tt", "slow"):
        cells = liberty.read(ROOT / "lib" / f"lutra_{name}.lib")
        assert set(cells) == set(command.CELLS)
        for pins in cells.values():
            assert set(pins) == {"Y", "Y_N"}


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
