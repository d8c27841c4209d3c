"""Divider sweep bench tests"""

import importlib.util
import math
import re
import shutil
import sys
import tomllib

import pytest

from conftest import ROOT, failed_main, stops

sys.path.insert(0, str(ROOT / "benches" / "sweep"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load("sweep_bench", "benches/sweep/sweep.py")
schematic = load("sweep_schematic", "benches/sweep/schematic.py")

MIDDLE = 2.605
LEVEL = 0.3
SWING = 0.3
SETTLE, COUNT = sweep.SETTLE_CYCLES, sweep.COUNT_CYCLES


# synthetic waveforms
def square(frequency, phase=0.3, level=LEVEL):
    """A differential output with sharp edges at a frequency, as a function of time."""
    return lambda time: level * math.tanh(8 * math.sin(2 * math.pi * frequency * time + phase))


def wave(rate_ghz, amplitude_mvppd, output, cycles=SETTLE + COUNT + 0.5, points=100, balanced=False):
    """Columns of a sweep waveform: a sine clock at a rate and amplitude, and an output."""
    rate = rate_ghz * 1e9
    times = [index / rate / points for index in range(round(cycles * points) + 1)]
    size = 0.0 if balanced else amplitude_mvppd / 4000
    clock = [size * math.sin(2 * math.pi * rate * time) for time in times]
    values = [output(time) for time in times]
    return {"time": times, "v(q)": [3.45 + value / 2 for value in values],
            "v(q_n)": [3.45 - value / 2 for value in values],
            "v(clk)": [MIDDLE + value for value in clock], "v(clk_n)": [MIDDLE - value for value in clock],
            "i(vsup)": [3.0e-3] * len(times)}


def write_wave(path, columns):
    names = list(sweep.COLUMNS)
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{columns[name][index]:.10e}" for name in names)
              for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def output_of(columns):
    return sweep.difference(columns, "v(q)", "v(q_n)")


def decide(rate_ghz, output):
    columns = wave(rate_ghz, 400, output)
    return sweep.half_rate(columns["time"], output_of(columns), rate_ghz * 1e9)


# edge counting
@pytest.mark.parametrize("size, count", [(0.099, 0), (0.101, 4)])
def test_edges_need_the_threshold_both_ways(size, count):
    print(f"check: a 10 GHz sine of {size * 1e3:.0f} mV peak gives {count} rising edges in 0.5 ns "
          f"against the {sweep.THRESHOLD_V * 1e3:.0f} mV threshold")
    times = [index * 1e-12 for index in range(501)]
    values = [size * math.sin(2 * math.pi * 10e9 * time - 0.1) for time in times]
    assert len(sweep.rising_edges(times, values)) == count


def test_edge_is_timed_at_the_zero_crossing():
    print("check: a ramp through zero at 40 ps that reaches the threshold at 50 ps is timed at 40 ps")
    times = [index * 1e-12 for index in range(101)]
    values = [max(-0.3, min(0.3, 0.01 * (time * 1e12 - 40))) for time in times]
    assert sweep.rising_edges(times, values) == pytest.approx([40e-12])


# half-rate decision
@pytest.mark.parametrize("rate", [2, 20, 120])
def test_half_rate_divides(rate):
    print(f"check: an output at half of {rate} GHz divides, with {COUNT // 2} rising edges")
    divided, edges, worst = decide(rate, square(rate * 1e9 / 2))
    assert divided and edges == COUNT // 2 and worst < 1e-3


@pytest.mark.parametrize("share, label", [(3, "a third"), (1, "the input rate"), (4, "a quarter")])
def test_other_ratios_do_not_divide(share, label):
    print(f"check: an output at {label} of 20 GHz does not count as dividing")
    divided, edges, _ = decide(20, square(20e9 / share))
    print(f"  {edges} rising edges")
    assert not divided


def test_free_running_near_half_rate_fails():
    print("check: an output 2 % off half the input rate has the right edge count and fails on its phase")
    divided, edges, worst = decide(20, square(10e9 * 1.02))
    print(f"  {edges} rising edges, phase {worst:.3f} of a period")
    assert edges == COUNT // 2 and worst > sweep.PHASE_SHARE and not divided


@pytest.mark.parametrize("shift, divides", [(0.09, True), (0.11, False)])
def test_phase_step_just_inside_and_past_the_limit(shift, divides):
    print(f"check: a phase step of {shift} of an output period inside the window gives divides = {divides}")
    rate, half, phase = 20e9, 10e9, 0.3 + math.pi
    # edges half an output period from the window's ends, and the step in the middle of a high
    # half period, so that the output stays high across it
    moment = (SETTLE + 8) / rate + (1.25 - phase / (2 * math.pi)) / half
    before, after = square(half, phase), square(half, phase - 2 * math.pi * shift)
    divided, _, worst = decide(20, lambda time: before(time) if time < moment else after(time))
    assert worst == pytest.approx(shift, abs=0.005)
    assert divided == divides


@pytest.mark.parametrize("depth, divides", [(0.39, True), (0.41, False)])
def test_glitch_just_short_of_and_past_the_threshold(depth, divides):
    print(f"check: a runt pulse {depth * 1e3:.0f} mV deep from the high level gives divides = {divides}")
    half = 10e9
    base = square(half)
    # one sample into the middle of a high half period, 8 ps wide
    centre = round(((SETTLE + 10) / 20e9 + (0.25 - 0.3 / (2 * math.pi)) / half) * 2e12) / 2e12
    divided, edges, _ = decide(20, lambda time: base(time) - depth * math.exp(-((time - centre) / 4e-12) ** 2))
    print(f"  {edges} rising edges")
    assert divided == divides


def test_run_shorter_than_the_window_fails():
    print("check: a run that ends half a period before the counted window does stops")
    columns = wave(20, 400, square(10e9), cycles=SETTLE + COUNT - 0.5)
    stops(sweep.SweepError, lambda: sweep.half_rate(columns["time"], output_of(columns), 20e9))


@pytest.mark.parametrize("count", [3, 2, 15])
def test_odd_or_short_count_fails(count):
    print(f"check: {count} counted periods is refused")
    columns = wave(20, 400, square(10e9))
    stops(sweep.SweepError, lambda: sweep.half_rate(columns["time"], output_of(columns), 20e9, count=count))


# clock of each point
@pytest.mark.parametrize("planned, fails", [(404, False), (420, True), (380, True)])
def test_clock_amplitude(planned, fails):
    print(f"check: a 400 mVppd clock against a plan of {planned} mVppd {'stops' if fails else 'passes'}")
    columns = wave(20, 400, square(10e9))
    call = lambda: sweep.point_result(columns, 20, planned)  # noqa: E731
    if fails:
        stops(sweep.SweepError, call)
    else:
        call()


@pytest.mark.parametrize("rate, fails", [(20.2, False), (20.6, True)])
def test_clock_rate(rate, fails):
    print(f"check: a 20 GHz clock read as a {rate} GHz point {'stops' if fails else 'passes'}")
    columns = wave(20, 400, square(10e9))
    call = lambda: sweep.check_clock(columns["time"], sweep.difference(columns, "v(clk)", "v(clk_n)"),  # noqa: E731
                                     rate * 1e9, 400)
    if fails:
        stops(sweep.SweepError, call)
    else:
        call()


# figures from the points
def rates(failing=()):
    return {float(rate): rate not in failing for rate in sweep.RATES_GHZ}


@pytest.mark.parametrize("failing, expected", [
    ((), 1), ((2,), 0), ((30,), 0), ((35,), 1), ((2, 120), 0), ((120, 2), 0),
])
def test_divides_up_to_the_binding_fmax(failing, expected):
    print(f"check: with {failing or 'no'} failing rates, divides up to 30 GHz is {expected}")
    assert sweep.divides_all(rates(failing), 30) == expected


def test_divides_needs_both_ends_in_the_sweep():
    print("check: a sweep without 2 GHz or without the binding fmax stops")
    stops(sweep.SweepError, lambda: sweep.divides_all({5.0: True, 30.0: True}, 30))
    stops(sweep.SweepError, lambda: sweep.divides_all({2.0: True, 25.0: True}, 30))


@pytest.mark.parametrize("failing, expected", [
    ((), 120), ((95,), 120), ((90,), 80), ((2, 5, 90), 80), ((90, 110), 80), ((110, 90), 80), ((20,), 0), ((25,), 20),
])
def test_fmax_is_the_top_of_the_band_through_20_ghz(failing, expected):
    print(f"check: with {failing or 'no'} failing rates fmax is {expected} GHz")
    assert sweep.fmax(rates(failing)) == expected


def test_fmax_reads_in_any_order():
    print("check: the same points in reverse order give the same fmax")
    results = rates((70,))
    assert sweep.fmax(dict(reversed(list(results.items())))) == sweep.fmax(results) == 65


@pytest.mark.parametrize("failing, expected", [
    ((), 10), ((10,), 20), ((10, 20, 30), 40), ((30,), 40), ((300,), 400), ((400,), None), ((10, 400), None),
])
def test_sensitivity_is_the_least_of_the_unbroken_top(failing, expected):
    print(f"check: with {failing or 'no'} failing amplitudes the sensitivity is {expected}")
    results = {float(amplitude): amplitude not in failing
               for amplitude in sweep.SENSITIVITY_MVPPD + (sweep.AMPLITUDE_MVPPD,)}
    assert sweep.sensitivity(results) == expected
    assert sweep.sensitivity(dict(reversed(list(results.items())))) == expected


# amplitude search and the rate of best sensitivity
@pytest.mark.parametrize("threshold", [3.0, 57.0, 611.0])
def test_least_amplitude_finds_a_threshold(threshold):
    print(f"check: a divider that needs {threshold} mVppd is found within one step above it")
    found = sweep.least_amplitude(lambda amplitude: amplitude >= threshold, 1, 800, 8)
    assert threshold <= found <= threshold * (800 ** (1 / 256)) * 1.0001


def test_least_amplitude_at_the_bounds():
    print("check: a divider that needs more than the top gives None, one that needs less than the floor gives it")
    assert sweep.least_amplitude(lambda amplitude: amplitude > 900, 1, 800, 8) is None
    assert sweep.least_amplitude(lambda amplitude: True, 1, 800, 8) == 1
    stops(sweep.SweepError, lambda: sweep.least_amplitude(lambda amplitude: True, 800, 1, 8))


@pytest.mark.parametrize("curve, expected", [
    ({20: 50.0, 40: 3.0, 60: 40.0}, 40),
    ({60: 40.0, 40: 3.0, 20: 50.0}, 40),
    ({20: 50.0, 35: 1.0, 40: 1.0, 45: 1.0, 60: 40.0, 80: None}, 40),
    ({80: None, 45: 1.0, 20: 50.0, 40: 1.0, 35: 1.0}, 40),
])
def test_best_rate(curve, expected):
    print(f"check: the curve {curve} is best at {expected} GHz")
    assert sweep.best_rate(curve) == expected


@pytest.mark.parametrize("curve", [{20: 1.0, 40: 9.0, 60: 1.0}, {20: None, 40: None}])
def test_best_rate_without_one_rate_fails(curve):
    print(f"check: the curve {curve} names no single best rate")
    stops(sweep.SweepError, lambda: sweep.best_rate(curve))


# self-oscillation
def self_wave(frequency, stop=2e-9, last=None):
    step = 0.5e-12
    times = [index * step for index in range(round(stop / step) + 1)]
    base = square(frequency) if frequency else (lambda time: 0.0)
    return times, [base(time) if last is None or time < last else LEVEL for time in times]


def test_self_oscillation_frequency():
    print("check: a lasting 25 GHz oscillation reads 25 GHz")
    assert sweep.self_oscillation(*self_wave(25e9)) == pytest.approx(25e9, rel=1e-3)


@pytest.mark.parametrize("frequency, last", [(0, None), (25e9, 1.2e-9)])
def test_no_lasting_oscillation_is_zero(frequency, last):
    print(f"check: {'a flat output' if not frequency else 'an oscillation that stops at 1.2 ns'} gives 0")
    assert sweep.self_oscillation(*self_wave(frequency, last=last)) == 0.0


@pytest.mark.parametrize("frequency, fails", [(4.6e9, True), (6.2e9, False)])
def test_self_oscillation_needs_eight_periods(frequency, fails):
    print(f"check: {frequency / 1e9} GHz, {frequency * 1.5e-9:.1f} periods in the 1.5 ns after settling, "
          f"{'stops' if fails else 'is read'}")
    times, values = self_wave(frequency)
    if fails:
        stops(sweep.SweepError, lambda: sweep.self_oscillation(times, values))
    else:
        assert sweep.self_oscillation(times, values) == pytest.approx(frequency, rel=2e-3)


def test_self_oscillation_run_shorter_than_settling_fails():
    print("check: a run that ends before the settling time stops")
    stops(sweep.SweepError, lambda: sweep.self_oscillation(*self_wave(25e9, stop=0.4e-9)))


@pytest.mark.parametrize("offset, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_self_oscillation_clock_must_be_balanced(offset, fails):
    print(f"check: CLK {offset * 1e3} mV off CLK_N {'stops' if fails else 'passes'}")
    call = lambda: sweep.check_balanced([0.0, offset, -offset / 2])  # noqa: E731
    if fails:
        stops(sweep.SweepError, call)
    else:
        call()


# log, waveforms and limits
@pytest.fixture(scope="module")
def log(cases):
    return (cases / "benches" / "sweep_run.txt").read_text()


def test_case_log_holds_the_plan(log):
    print(f"check: the case log of a schematic run holds the {len(sweep.plan())} points of the plan")
    assert len(sweep.read_points(log)) == len(sweep.plan())


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("point 5 25 400\n", ""), "a point missing"),
    (lambda text: text.replace("point 23 20 30\n", "point 23 20 35\n"), "an amplitude off the plan"),
    (lambda text: text.replace("point 7 35 400\n", "point 7 3S 400\n"), "a rate that is not a number"),
    (lambda text: text.replace("point 3 15 400\n", "point 4 15 400\n"), "an index out of order"),
    (lambda text: text.replace("\nself\n", "\n"), "no self-oscillation run"),
    (lambda text: text + "self\n", "the self-oscillation run twice"),
    (lambda text: "", "an empty log"),
])
def test_garbled_log_fails(log, edit, what):
    print(f"check: a log with {what} stops")
    stops(sweep.SweepError, lambda: sweep.read_points(edit(log)))


@pytest.mark.parametrize("edit, what", [
    (lambda path: path.unlink(), "no file"),
    (lambda path: path.write_text(""), "an empty file"),
    (lambda path: path.write_text(path.read_text().replace("v(q_n)", "v(qn)", 1)), "a renamed column"),
    (lambda path: path.write_text(path.read_text().replace("e-", "x-", 1)), "a number that is not one"),
    (lambda path: path.write_text(path.read_text().replace("3.0000000000e-03", "nan", 1)), "a nan"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n"), "a single row"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1] + path.read_text().splitlines()[-2:-1])),
     "a time that does not advance"),
    (lambda path: path.write_text(path.read_text().replace("  3.0000000000e-03\n", "\n", 1)), "a short row"),
])
def test_garbled_waveform_fails(tmp_path, edit, what):
    print(f"check: a waveform with {what} stops")
    path = write_wave(tmp_path / "point0.txt", wave(20, 400, square(10e9), cycles=2))
    edit(path)
    stops(sweep.SweepError, lambda: sweep.read_wave(path))


def test_binding_fmax_from_the_limits():
    print("check: the locked rows bind fmax at 30 GHz (ECL) and 40 GHz (E2CL)")
    assert sweep.binding_fmax("ecl") == 30
    assert sweep.binding_fmax("e2cl") == 40


def test_missing_fmax_row_fails(tmp_path):
    print("check: a limits file without the fmax row stops")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "div2_ecl_sensitivity"\nmax = 300\n')
    stops(sweep.SweepError, lambda: sweep.binding_fmax("ecl", path))
    path.write_text("[[spec]\n")
    stops(sweep.SweepError, lambda: sweep.binding_fmax("ecl", path))


# whole run folder
FMAX = 65
SENSITIVITY = 50


def run_folder(folder, log, fmax=FMAX, sensitivity=SENSITIVITY, self_ghz=25):
    """A run folder of the ECL deck: divides from 5 GHz to fmax, and from the sensitivity up at 20 GHz."""
    (folder / "run.log").write_text(log)
    for index, (rate, amplitude) in enumerate(sweep.plan()):
        divides = 5 <= rate <= fmax and amplitude >= sensitivity
        output = square(rate * 1e9 / 2) if divides else square(rate * 1e9 / 3)
        write_wave(folder / f"point{index}.txt", wave(rate, amplitude, output))
    times, values = self_wave(self_ghz * 1e9)
    write_wave(folder / "self.txt", {"time": times, "v(q)": [3.45 + value / 2 for value in values],
                                     "v(q_n)": [3.45 - value / 2 for value in values],
                                     "v(clk)": [MIDDLE] * len(times), "v(clk_n)": [MIDDLE] * len(times),
                                     "i(vsup)": [3.0e-3] * len(times)})
    return folder


def test_run_folder_figures(tmp_path, log, capsys, monkeypatch):
    print("check: a folder that fails at 2 GHz and above 65 GHz, and below 50 mVppd at 20 GHz, "
          "prints divides 0, fmax 65, sof 25, sensitivity 50, supply 3 mA")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    capsys.readouterr()
    assert sweep.main(["ecl"]) == 0
    out = capsys.readouterr().out
    print(out)
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert values == pytest.approx({"divides": 0, "fmax_ghz": 65, "sof_ghz": 25, "sens_mvppd_20g": 50,
                                    "supply_ma": 3.0}, rel=1e-3)


def test_run_folder_without_sensitivity(tmp_path, log, capsys):
    print("check: a divider that fails at 20 GHz even at 400 mVppd prints no sensitivity, and says why")
    folder = run_folder(tmp_path, log, sensitivity=500)
    capsys.readouterr()
    assert sweep.main(["ecl", str(folder)]) == 0
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert "sens_mvppd_20g" not in captured.out and "no sens_mvppd_20g" in captured.err


@pytest.mark.parametrize("edit, what", [
    (lambda folder: (folder / "point12.txt").unlink(), "a point's waveform missing"),
    (lambda folder: (folder / "self.txt").unlink(), "no self-oscillation waveform"),
    (lambda folder: (folder / "run.log").unlink(), "no log"),
    (lambda folder: (folder / "point3.txt").write_text(" time v(q)\n 0 1\n 1e-12 1\n 2e-12 1\n"), "a garbled waveform"),
    (lambda folder: shutil.copy(folder / "point4.txt", folder / "point5.txt"), "a waveform of another rate"),
])
def test_broken_run_folder_fails(tmp_path, log, capsys, edit, what):
    print(f"check: a run folder with {what} exits 2")
    folder = run_folder(tmp_path, log)
    edit(folder)
    failed_main(sweep, ["ecl", str(folder)], capsys)


def test_no_folder_fails(capsys, monkeypatch):
    print("check: the sweep script stops without a folder and without SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    failed_main(sweep, ["ecl"], capsys)


# decks and configuration
def deck(name):
    return (ROOT / "benches" / "sweep" / f"sweep_div2_{name}.cir").read_text()


def test_decks_follow_the_plan():
    print("check: both decks sweep the plan's rates and amplitudes with its settling and counted periods")
    for name in sweep.DIVIDERS:
        text = deck(name)
        lists = re.findall(r"^foreach \w+ (.*)$", text, re.M)
        assert lists == [" ".join(str(rate) for rate in sweep.RATES_GHZ),
                         " ".join(str(amplitude) for amplitude in sweep.SENSITIVITY_MVPPD)]
        assert text.count(f"let stop = {SETTLE + COUNT + 0.5} / hz") == 2
        assert f"let volts = {sweep.AMPLITUDE_MVPPD} / 4000" in text


def test_decks_differ_only_in_cell_and_level():
    print("check: the E2CL deck is the ECL deck with its own cell and the clock one follower drop lower")
    expected = (deck("ecl").replace("lutra_div2_ecl", "lutra_div2_e2cl").replace("at L1", "at L2")
                .replace("the L1 high", "the L2 high").replace("vdd - vbe_ef - 0.15", "vdd - 2 * vbe_ef - 0.15"))
    assert deck("e2cl") == expected


def test_benches_are_declared_with_their_post():
    print("check: signoff/lutra.toml declares both sweep benches with the sweep script as post")
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff/lutra.toml").read_text())["bench"]}
    for name in sweep.DIVIDERS:
        bench = benches[f"sweep_div2_{name}"]
        assert bench["deck"] == f"benches/sweep/sweep_div2_{name}.cir"
        assert bench["post"] == f".venv/bin/python benches/sweep/sweep.py {name}"


def test_schematic_config_adds_only_missing_cells(tmp_path):
    print("check: the schematic configuration lists the dividers that signoff/lutra.toml lacks, and no others")
    text = schematic.config_text()
    assert text.startswith('include = "signoff/lutra.toml"')
    listed = tomllib.loads(text).get("cell", [])
    config = tomllib.loads((ROOT / "signoff/lutra.toml").read_text())
    names = set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    assert [cell["name"] for cell in listed] == [cell for cell in schematic.DIVIDERS if cell not in names]

    # a configuration that lists the ECL divider alone
    copy = tmp_path / "lutra.toml"
    copy.write_text('[library]\ncells = ["lutra_buf_x1"]\n\n[[cell]]\nname = "lutra_div2_ecl"\n')
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(schematic, "ROOT", tmp_path)
        listed = tomllib.loads(schematic.config_text(copy)).get("cell", [])
    assert [cell["name"] for cell in listed] == ["lutra_div2_e2cl"]


# the ECL bench on the schematics
# cell table of the architecture: two ECL latches of 1.5 mA
ECL_SUPPLY_MA = 3.0
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def schematic_sweep(tmp_path_factory):
    """sweep_div2_ecl on the schematics at tt, run by signoff sim."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("sweep")
    figures, folders = schematic.run(out, benches=("sweep_div2_ecl",), corners=("tt",), jobs=1)
    return figures["sweep_div2_ecl"]["tt"], folders["sweep_div2_ecl"]["tt"]


def test_schematic_sweep_prints_every_figure(schematic_sweep):
    figures, folder = schematic_sweep
    print(f"check: the ECL sweep on the schematic at tt prints its five figures: {figures}")
    assert set(figures) == {"divides", "fmax_ghz", "sof_ghz", "sens_mvppd_20g", "supply_ma"}
    assert figures["fmax_ghz"] >= sweep.binding_fmax("ecl")
    assert 0 < figures["sens_mvppd_20g"] <= 300
    assert figures["sof_ghz"] > 0
    assert len(list(folder.glob("point*.txt"))) == len(sweep.plan())


def test_schematic_supply_by_hand(schematic_sweep):
    figures, _ = schematic_sweep
    print(f"check: lutra_div2_ecl draws {figures['supply_ma']:.3f} mA against {ECL_SUPPLY_MA} mA of two latches")
    assert figures["supply_ma"] == pytest.approx(ECL_SUPPLY_MA, rel=TOLERANCE)


def test_schematic_self_oscillation_by_the_bench_points(schematic_sweep):
    figures, folder = schematic_sweep
    print("check: at 20 GHz with 10 mVppd the output runs free, within 10 % of the self-oscillation frequency")
    index = sweep.plan().index((sweep.SENSITIVITY_GHZ, 10))
    columns = sweep.read_wave(folder / f"point{index}.txt")
    free = sweep.self_oscillation(columns["time"], output_of(columns), settle=SETTLE / 20e9)
    print(f"  {free / 1e9:.2f} GHz against {figures['sof_ghz']:.2f} GHz")
    assert free / 1e9 == pytest.approx(figures["sof_ghz"], rel=0.10)


def test_schematic_run_takes_the_divider_schematic(schematic_sweep):
    _, folder = schematic_sweep
    print("check: signoff supplied the divider's schematic to the run")
    schematic_text = (ROOT / "cells" / "lutra_div2_ecl.spice").read_text()
    supplied = (folder / "cells.spice").read_text().lower()
    assert re.search(r"^\.subckt lutra_div2_ecl ", supplied, re.M)
    assert all(line.lower() in supplied for line in schematic_text.splitlines() if line.startswith("X"))
