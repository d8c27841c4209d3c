"""Latch sizing study: measurements and hand calculations"""

import importlib.util
import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load("latch_measure", "benches/latch/measure.py")
MeasureError = measure.MeasureError


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(times, start, stop, low, high):
    """A waveform that ramps from low to high between start and stop."""
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / (stop - start)))
        values.append(low + share * (high - low))
    return values


# waveform reading
def test_table_reads_columns(tmp_path):
    print("check: a wrdata file with a time column and two vectors reads back as columns")
    path = write_table(tmp_path / "wave.txt", ["time", "v(q)", "v(q_n)"],
                       [(0, 3.6, 3.3), (1e-12, 3.5, 3.4), (2e-12, 3.3, 3.6)])
    table = measure.read_table(path)
    assert table["time"] == [0, 1e-12, 2e-12]
    assert table["v(q_n)"] == [3.3, 3.4, 3.6]


@pytest.mark.parametrize("text, what", [
    ("time v(q)\n0 1\n1e-12 1 2\n2e-12 1\n", "a short row"),
    ("time v(q)\n0 1\n1e-12 x\n2e-12 1\n", "a word in place of a number"),
    ("time v(q)\n0 1\n2e-12 1\n1e-12 1\n", "time running back"),
    ("v(q) time\n0 1\n1 2\n2 3\n", "no time column first"),
    ("time v(q)\n0 1\n", "no waveform"),
])
def test_garbled_table_fails(tmp_path, text, what):
    print(f"check: a waveform with {what} fails")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_table_fails(tmp_path):
    print("check: a waveform that ngspice did not write fails")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "wave.txt")


# crossings and interpolation
def test_crossings_in_both_directions():
    print("check: a triangle crosses 0.5 rising at 0.5 ps and falling at 1.5 ps")
    times, values = [0, 1e-12, 2e-12], [0.0, 1.0, 0.0]
    assert measure.crossings(times, values, 0.5, True) == [pytest.approx(0.5e-12)]
    assert measure.crossings(times, values, 0.5, False) == [pytest.approx(1.5e-12)]


def test_missing_crossing_fails():
    print("check: a level that the waveform never reaches gives no crossing time")
    with pytest.raises(MeasureError):
        measure.first_crossing([0, 1e-12], [0.0, 1.0], 2.0, True, 0.0)


def test_value_outside_the_run_fails():
    print("check: a sample time after the run ends fails")
    with pytest.raises(MeasureError):
        measure.value_at([0, 1e-12], [0.0, 1.0], 2e-12)


# clock to output
def test_clock_to_output_from_own_midpoint():
    print("check: clock crossing at 105 ps, Q rising 3.3 to 3.6 V through 3.45 V at 112 ps: 7 ps")
    times = [index * 0.5e-12 for index in range(401)]
    table = {"time": times,
             "v(clk)": ramp(times, 100e-12, 110e-12, 2.455, 2.755),
             "v(clk_n)": ramp(times, 100e-12, 110e-12, 2.755, 2.455),
             "v(q)": ramp(times, 107e-12, 117e-12, 3.3, 3.6)}
    delay = measure.clock_to_output(table, 100e-12, 95e-12, 190e-12, "v(q)")
    assert delay == pytest.approx(7e-12, abs=0.05e-12)


def test_output_that_does_not_move_fails():
    print("check: an output that moves 50 mV across the edge has no 50 % point")
    times = [0, 1e-10, 2e-10]
    with pytest.raises(MeasureError):
        measure.midpoint(times, [3.3, 3.3, 3.35], 0.5e-10, 1.5e-10)


# clock kick
def kick_waves(low_first=True, peak=3.45):
    """Outputs at 3.3 V and 3.6 V; the low one rises to peak at 110 ps and settles back by 130 ps."""
    times = [index * 1e-12 for index in range(201)]
    low = [3.3 + (peak - 3.3) * max(0.0, 1 - abs(time - 110e-12) / 20e-12) for time in times]
    high = [3.6] * len(times)
    return (times, low, high) if low_first else (times, high, low)


@pytest.mark.parametrize("low_first", [True, False])
def test_clock_kick_share_of_the_low_output(low_first):
    print(f"check: the low output ({'first' if low_first else 'second'}) rises 150 mV of 300 mV: 50 %")
    times, first, second = kick_waves(low_first)
    assert measure.clock_kick(times, first, second, 90e-12, 150e-12) == pytest.approx(0.5, abs=1e-9)


def test_clock_kick_ignores_moves_after_the_window():
    print("check: a rise that peaks after the window's end counts only up to the end")
    times, low, high = kick_waves()
    assert measure.clock_kick(times, low, high, 90e-12, 100e-12) == pytest.approx(0.25, abs=1e-9)


def test_clock_kick_of_balanced_outputs_fails():
    print("check: outputs 50 mV apart before the edge give no kick")
    times = [0, 1e-10, 2e-10]
    with pytest.raises(MeasureError):
        measure.clock_kick(times, [3.3, 3.3, 3.3], [3.35, 3.35, 3.35], 0.5e-10, 1.5e-10)


def test_clock_kick_window_outside_the_run_fails():
    print("check: a window past the run's end fails")
    times, low, high = kick_waves()
    with pytest.raises(MeasureError):
        measure.clock_kick(times, low, high, 90e-12, 250e-12)


def test_kick_decks_read_the_runners_window():
    print("check: the kick decks' own peak reading spans KICK_FROM to KICK_FLIP")
    runner = load("latch_run", "benches/latch/run.py")
    for latch in ("ecl", "e2cl"):
        text = (ROOT / f"benches/latch/kick_{latch}.cir").read_text()
        window = f"from={runner.KICK_FROM * 1e12:g}p to={runner.KICK_FLIP * 1e12:g}p"
        assert window in text, f"kick_{latch}.cir does not measure over {window}"


def test_netlist_without_a_missing_instance_fails():
    print("check: leaving out an instance that the netlist lacks fails")
    runner = load("latch_run", "benches/latch/run.py")
    text = "XRKA SD RK_1 VEE rppd w=0.5u l=3u\nXQT SC VB TE VEE npn13G2 Nx=2\n"
    assert "XRKA" not in runner.without(text, ("XRKA",))
    with pytest.raises(runner.RunError):
        runner.without(text, ("XRKA", "XRKB"))


# stored value
@pytest.mark.parametrize("difference, right, expected", [
    (0.151, 1, True), (0.149, 1, False), (-0.151, -1, True), (-0.149, -1, False), (0.3, -1, False),
])
def test_stored_value_at_half_of_the_level(difference, right, expected):
    print(f"check: Q - Q_N = {difference} V against the value {right:+d} at 0.3 V full gives {expected}")
    assert measure.stores(difference, right, 0.3) is expected


@pytest.mark.parametrize("right, full", [(0, 0.3), (1, 0.0), (1, -0.3)])
def test_stored_value_of_a_garbled_request_fails(right, full):
    print(f"check: value {right} with full level {full} fails")
    with pytest.raises(MeasureError):
        measure.stores(0.3, right, full)


# bisection
def test_bisection_finds_the_boundary():
    print("check: a boundary at 1.234 ps is found within the resolution of 14 steps over 160 ps")
    boundary = 1.234e-12
    found = measure.bisect(lambda offset: offset >= boundary, 80e-12, -80e-12, 14)
    assert boundary <= found <= boundary + 160e-12 / 2 ** 14


def test_bisection_counts_its_steps():
    print("check: a search of 5 steps makes exactly 7 tests (two bounds, then 5)")
    calls = []
    measure.bisect(lambda offset: calls.append(offset) or offset >= 0, 1.0, -1.0, 5)
    assert len(calls) == 7


@pytest.mark.parametrize("passing, failing", [(-1.0, 1.0), (2.0, 1.0)])
def test_bisection_with_bounds_that_do_not_hold_fails(passing, failing):
    print(f"check: bounds {passing} (passing) and {failing} (failing) around a boundary at 0 fail")
    with pytest.raises(MeasureError):
        measure.bisect(lambda offset: offset >= 0, passing, failing, 8)


# divider
def square(times, period, phase=0.0):
    return [1.0 if math.sin(2 * math.pi * (time / period) + phase) >= 0 else -1.0 for time in times]


def test_divider_output_at_half_rate():
    print("check: a square wave at 10 GHz divides a 20 GHz clock")
    times = [index * 1e-12 for index in range(2001)]
    assert measure.divides(times, square(times, 100e-12, 0.3), 20e9, 200e-12, 24) == (True, 12)


@pytest.mark.parametrize("period, edges", [(50e-12, 24), (200e-12, 6)])
def test_divider_output_at_the_wrong_rate_fails(period, edges):
    print(f"check: an output period of {period * 1e12:.0f} ps does not divide a 20 GHz clock")
    times = [index * 1e-12 for index in range(2001)]
    ok, found = measure.divides(times, square(times, period, 0.3), 20e9, 200e-12, 24)
    assert not ok and found == edges


def test_divider_run_too_short_fails():
    print("check: a run that ends before the counted clock periods fails")
    times = [index * 1e-12 for index in range(500)]
    with pytest.raises(MeasureError):
        measure.divides(times, square(times, 100e-12), 20e9, 200e-12, 24)


def test_self_oscillation_frequency():
    print("check: a 19 GHz square wave gives 19 GHz, and a flat line fails")
    times = [index * 0.5e-12 for index in range(4001)]
    assert measure.frequency(times, square(times, 1 / 19e9, 0.1), 100e-12) == pytest.approx(19e9, rel=0.01)
    with pytest.raises(MeasureError):
        measure.frequency(times, [0.3] * len(times), 100e-12)


# worst values and limits
def record(name, **values):
    base = {"device": name, "vce": 1.0, "vbc": 0.0, "ic_nx_ma": 1.0}
    base.update(values)
    return base


@pytest.mark.parametrize("first, second", [(1.30, 1.35), (1.35, 1.30)])
def test_worst_in_both_orders(first, second):
    print(f"check: Vce {first} V and {second} V give 1.35 V from its own device")
    records = [record("A", vce=first), record("B", vce=second)]
    chosen = measure.worst(records, "vce", max)
    assert chosen["vce"] == 1.35 and chosen["device"] == ("A" if first == 1.35 else "B")
    least = measure.worst(records, "vce", min)
    assert least["vce"] == 1.30


def test_worst_of_equal_values_is_the_first():
    print("check: two equal values give the first record")
    assert measure.worst([record("A"), record("B")], "vce", max)["device"] == "A"


@pytest.mark.parametrize("records", [[], [record("A"), record("B", vce=float("nan"))], [record("A", vce="x")] * 2])
def test_worst_of_garbled_records_fails(records):
    print("check: no records, a NaN or a word in place of a number fails")
    with pytest.raises(MeasureError):
        measure.worst(records, "vce", max)


@pytest.mark.parametrize("values, expected", [
    ({"vce": 1.40}, True), ({"vce": 1.401}, False),
    ({"vbc": 0.40}, True), ({"vbc": 0.401}, False),
    ({"vbc": -3.80}, True), ({"vbc": -3.801}, False),
    ({"ic_nx_ma": 3.5}, True), ({"ic_nx_ma": 3.501}, False),
])
def test_limits_just_inside_and_just_past(values, expected):
    print(f"check: {values} keeps every limit: {expected}")
    assert measure.within_limits([record("A"), record("B", **values)]) is expected


def test_limits_of_no_record_fail():
    with pytest.raises(MeasureError):
        measure.within_limits([])


@pytest.mark.parametrize("held, expected", [
    ({-20: True, -10: True, 0: True, 10: True, 20: True}, (-20, 20)),
    ({-20: False, -10: True, 0: True, 10: False, 20: True}, (-10, 0)),
    ({-20: True, -10: False, 0: True, 10: True, 20: False}, (0, 10)),
    ({-20: True, 0: False, 20: True}, None),
])
def test_trim_range_around_zero(held, expected):
    print(f"check: {held} holds {expected}")
    assert measure.trim_range(held) == expected


def test_trim_range_without_zero_fails():
    with pytest.raises(MeasureError):
        measure.trim_range({-20: True, 20: True})


# hand calculations against the schematics
OP_DECK = """* {cell} at tt, 27 C, 3.6 V, transparent with D high
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.6 vbe_ef=0.845
.include {root}/cells/lutra_bias.spice
.include {root}/cells/{cell}.spice
VCC vcc 0 {{vdd}}
ITRIM 0 iref 0
XBIAS iref vb vcc 0 lutra_bias
VD d 0 {{vdd}}
VDN d_n 0 {{vdd-0.3}}
VCLK clk 0 {{{clock}}}
VCLKN clk_n 0 {{{clock}-0.3}}
X1 d d_n clk clk_n q q_n vb vcc 0 {cell}
.control
set num_threads=1
op
print v(q) v(q_n) @q.x1.xqt.qnpn13g2[ic]
.endc
.end
"""
CLOCKS = {"lutra_latch_ecl": "vdd-vbe_ef", "lutra_latch_e2cl": "vdd-2*vbe_ef"}
# tail Nx, degeneration width (um); load strip width, length (um) and count
SIZES = {"lutra_latch_ecl": (3, 3.0, 1.05, 6.37, 4), "lutra_latch_e2cl": (2, 3.3, 1.05, 6.37, 4)}
TOLERANCE = 0.10


@pytest.fixture(scope="module", params=sorted(CLOCKS))
def schematic_op(request, tmp_path_factory):
    cell = request.param
    kit = os.environ.get("PDK_ROOT")
    if not kit or shutil.which("ngspice") is None:
        pytest.fail("PDK_ROOT is not set or ngspice is not on PATH")
    folder = tmp_path_factory.mktemp(cell)
    shutil.copy(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "op.cir").write_text(OP_DECK.format(cell=cell, root=ROOT, clock=CLOCKS[cell]))
    print(f"\nrunning the operating point of {cell} in {folder}")
    process = subprocess.run(["ngspice", "-b", "op.cir"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    assert process.returncode == 0, process.stdout + process.stderr
    values = {}
    for line in process.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0].strip().lower()] = float(words[1])
    for key in ("v(q)", "v(q_n)", "@q.x1.xqt.qnpn13g2[ic]"):
        assert key in values, f"ngspice printed no {key}"
    return cell, values


def test_tail_current_by_hand(schematic_op):
    cell, values = schematic_op
    tail_nx, degeneration, *_ = SIZES[cell]
    expected = measure.tail_current_ma(tail_nx, degeneration)
    measured = values["@q.x1.xqt.qnpn13g2[ic]"] * 1e3
    print(f"check: {cell} tail {measured:.4f} mA against {expected:.4f} mA by hand")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_swing_by_hand(schematic_op):
    cell, values = schematic_op
    tail_nx, degeneration, width, length, strips = SIZES[cell]
    expected = measure.swing_mv(measure.tail_current_ma(tail_nx, degeneration), width, length, strips)
    measured = (values["v(q)"] - values["v(q_n)"]) * 1e3
    print(f"check: {cell} swing {measured:.1f} mV against {expected:.1f} mV by hand "
          f"(load {strips * measure.rsil(width, length):.1f} ohm)")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_hand_tail_of_a_denser_tail_is_smaller():
    print("check: the same degeneration on half the Nx gives about 6 % less current, not half")
    dense, matched = measure.tail_current_ma(2, 3.0), measure.tail_current_ma(3, 3.0)
    assert matched == pytest.approx(1.5)
    assert 0.9 * matched < dense < 0.97 * matched
