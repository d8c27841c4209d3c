"""Swing, tail and bias bench tests"""

import importlib.util
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, failed_main, set_value, stops


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


swing = load("swing_bench", "benches/swing/swing.py")
tail = load("tail_bench", "benches/tail/tail.py")
bias = load("bias_bench", "benches/bias/bias.py")


@pytest.fixture(scope="module")
def logs(cases):
    folder = cases / "benches"
    return {name: (folder / f"{name}_run.txt").read_text() for name in ("swing", "tail", "bias")}


# swing figures
def test_swing_from_log(logs):
    print("check: the case log gives Y 310 mV, Y_N 299 mV, so least 299, greatest 310, supply 1.02 mA")
    values = swing.figures(swing.read_states(logs["swing"]))
    assert values["swing_min_mv"] == pytest.approx(299.0)
    assert values["swing_max_mv"] == pytest.approx(310.0)
    assert values["supply_ma"] == pytest.approx(1.02)


@pytest.mark.parametrize("y_low, y_n_high, least, greatest", [
    (3.29, 3.599, 299.0, 310.0),
    (3.31, 3.62, 290.0, 320.0),
])
def test_swing_least_and_greatest_in_both_orders(logs, y_low, y_n_high, least, greatest):
    print(f"check: Y low at {y_low} V and Y_N high at {y_n_high} V give {least} and {greatest} mV")
    text = set_value(set_value(logs["swing"], "1", "v(y)", y_low), "1", "v(y_n)", y_n_high)
    values = swing.figures(swing.read_states(text))
    assert values["swing_min_mv"] == pytest.approx(least)
    assert values["swing_max_mv"] == pytest.approx(greatest)


@pytest.mark.parametrize("first, second", [(1.00e-3, 1.02e-3), (1.02e-3, 1.00e-3)])
def test_supply_takes_the_larger_state(logs, first, second):
    print(f"check: supply currents of {first} A and {second} A give 1.02 mA")
    text = set_value(set_value(logs["swing"], "0", "i(vsup)", first), "1", "i(vsup)", second)
    assert swing.figures(swing.read_states(text))["supply_ma"] == pytest.approx(1.02)


def test_swing_the_wrong_way_is_negative(logs):
    print("check: an output that is low while A is high gives a negative least swing")
    text = set_value(set_value(logs["swing"], "0", "v(y)", 3.29), "1", "v(y)", 3.6)
    assert swing.figures(swing.read_states(text))["swing_min_mv"] == pytest.approx(-310.0)


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state 1\n", "state 2\n"), "no state 1"),
    (lambda text: text.replace("i(vsup) = 1.0200000000e-03\n", ""), "a missing supply current"),
    (lambda text: set_value(text, "0", "v(y)", "3.6e+0x"), "a value that is not a number"),
    (lambda text: set_value(text, "1", "v(y_n)", "nan"), "a value of nan"),
    (lambda text: text.replace("state 1\n", "state 0\n"), "a state printed twice"),
    (lambda text: text.replace("i(vsup) = 1.0000000000e-03\n", "i(vsup) = 1e-3\ni(vsup) = 1e-3\n"),
     "a value printed twice"),
    (lambda text: "", "an empty log"),
])
def test_garbled_swing_log_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a swing log with {what} stops")
    text = edit(logs["swing"])
    stops(swing.SwingError, lambda: swing.read_states(text))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(swing, [str(path)], capsys)


def test_swing_without_log_fails(tmp_path, capsys, monkeypatch):
    print("check: the swing script stops without a log and without SIGNOFF_DIR")
    failed_main(swing, [str(tmp_path / "run.log")], capsys)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    failed_main(swing, [], capsys)


def test_swing_script_reads_signoff_dir(logs, tmp_path, capsys, monkeypatch):
    print("check: run from signoff, the swing script reads run.log in SIGNOFF_DIR and prints three figures")
    (tmp_path / "run.log").write_text(logs["swing"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert swing.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == ["swing_min_mv = 299.000", "swing_max_mv = 310.000", "supply_ma = 1.020"]


# tail figures
def test_tail_from_log(logs):
    print("check: 1.03 mA against 2 x 0.5 mA is a 3 % error")
    values = tail.figures(tail.read_point(logs["tail"]))
    assert values["tail_ma"] == pytest.approx(1.03)
    assert values["reference_ma"] == pytest.approx(0.5)
    assert values["ratio_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("current", [1.051e-3, 0.949e-3])
def test_tail_error_is_unsigned(logs, current):
    print(f"check: a tail of {current} A against 1 mA gives an error of 5.1 %, above or below")
    text = set_value(logs["tail"], "op", "i(vt)", current)
    assert tail.figures(tail.read_point(text))["ratio_error_pct"] == pytest.approx(5.1)


def test_tail_of_the_wrong_sense_is_far_off(logs):
    print("check: a tail current of the wrong sign gives an error near 200 %")
    text = set_value(logs["tail"], "op", "i(vt)", -1.03e-3)
    assert tail.figures(tail.read_point(text))["ratio_error_pct"] == pytest.approx(203.0)


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace("state op\n", ""), "no marker"),
    (lambda text: text.replace("@q.xbias.xqd.qnpn13g2[ic] = 5.0000000000e-04\n", ""), "no reference"),
    (lambda text: set_value(text, "op", "i(vt)", "1.03e-3mA"), "a value that is not a number"),
    (lambda text: set_value(text, "op", "@q.xbias.xqd.qnpn13g2[ic]", "0"), "a zero reference"),
    (lambda text: set_value(text, "op", "@q.xbias.xqd.qnpn13g2[ic]", "-5e-4"), "a negative reference"),
    (lambda text: text + "state op\n", "the marker twice"),
])
def test_garbled_tail_log_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a tail log with {what} stops")
    text = edit(logs["tail"])
    stops(tail.TailError, lambda: tail.figures(tail.read_point(text)))
    path = tmp_path / "run.log"
    path.write_text(text)
    failed_main(tail, [str(path)], capsys)


def test_tail_without_log_fails(tmp_path, capsys):
    print("check: the tail script stops without a log")
    failed_main(tail, [str(tmp_path / "run.log")], capsys)


# start-up figures
def start_up(vb=1.0, current=1.0e-3, stop=bias.STOP, step=2e-9, end=1.0, ripple=0.0):
    """A supply ramp that settles to end x the operating point, with a ripple over the last microsecond."""
    times, vbs, tails = [], [], []
    for index in range(round(stop / step) + 1):
        time = index * step
        rise = 1 - math.exp(-time / 0.3e-6)
        wobble = ripple / 2 * math.sin(2 * math.pi * time / 0.1e-6) if time > stop - 1.5e-6 else 0.0
        times.append(time)
        vbs.append(end * vb * rise + wobble)
        tails.append(end * current * rise)
    return times, {bias.VB: vbs, bias.TAIL: tails}


def write_wave(path, times, waves):
    lines = [" time  v(vb)  i(vt)"]
    lines += [f" {time:.10e} {vb:.10e} {current:.10e}"
              for time, vb, current in zip(times, waves[bias.VB], waves[bias.TAIL])]
    path.write_text("\n".join(lines) + "\n")
    return path


OPERATING_POINT = {bias.VB: 1.0, bias.TAIL: 1.0e-3}


def test_bias_starts(logs):
    print("check: a run that settles to the operating point of the log starts")
    point = bias.read_point(logs["bias"])
    assert point == OPERATING_POINT
    values = bias.figures(point, *start_up())
    assert values["starts"] == 1
    assert values["vb_end_v"] == pytest.approx(1.0, rel=1e-6)
    assert values["tail_end_ma"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("end, starts", [(1.019, 1), (1.021, 0), (0.981, 1), (0.979, 0)])
def test_bias_end_band(end, starts):
    print(f"check: VB and the tail ending at {end} x the operating point give starts = {starts}")
    assert bias.figures(OPERATING_POINT, *start_up(end=end))["starts"] == starts


@pytest.mark.parametrize("name", ["vb", "current"])
@pytest.mark.parametrize("end, starts", [(1.019, 1), (1.021, 0), (0.979, 0)])
def test_bias_end_band_of_each_figure(name, end, starts):
    print(f"check: {name} alone settling at {end} x its operating point gives starts = {starts}")
    settled = {"vb": 1.0, "current": 1.0e-3}
    settled[name] *= end
    assert bias.figures(OPERATING_POINT, *start_up(**settled))["starts"] == starts


@pytest.mark.parametrize("ripple, starts", [(1.9e-3, 1), (2.1e-3, 0)])
def test_bias_settling(ripple, starts):
    print(f"check: {ripple * 1e3} mV peak-to-peak on VB over the last microsecond gives starts = {starts}")
    values = bias.figures(OPERATING_POINT, *start_up(ripple=ripple))
    assert values["vb_pp_mv"] == pytest.approx(ripple * 1e3, rel=0.01)
    assert values["starts"] == starts


@pytest.mark.parametrize("current, starts", [(0.31e-3, 1), (0.29e-3, 0), (-1.0e-3, 0)])
def test_bias_live_reference(current, starts):
    print(f"check: an operating point with {current * 1e3} mA of tail current gives starts = {starts}")
    point = {bias.VB: 1.0, bias.TAIL: current}
    assert bias.figures(point, *start_up(current=current))["starts"] == starts


def test_bias_zero_state_does_not_start():
    print("check: an operating point and a run that both stay at zero give starts = 0")
    point = {bias.VB: 0.0, bias.TAIL: 0.0}
    assert bias.figures(point, *start_up(vb=0.0, current=0.0))["starts"] == 0


def test_bias_run_of_another_length_fails():
    print("check: a waveform that ends at 5 us, not at the deck's 6 us, stops")
    stops(bias.BiasError, lambda: bias.figures(OPERATING_POINT, *start_up(stop=5e-6)))


def test_bias_from_folder(logs, tmp_path, capsys):
    print("check: the bias script reads run.log and bias.txt of a run folder and prints starts = 1")
    (tmp_path / "run.log").write_text(logs["bias"])
    write_wave(tmp_path / "bias.txt", *start_up())
    capsys.readouterr()
    assert bias.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines()[0] == "starts = 1"


@pytest.mark.parametrize("edit, what", [
    (lambda folder: (folder / "bias.txt").unlink(), "no waveform"),
    (lambda folder: (folder / "run.log").unlink(), "no log"),
    (lambda folder: (folder / "run.log").write_text("state op\nv(vb) = 1.0\n"), "no tail current at the op"),
    (lambda folder: (folder / "bias.txt").write_text(" time v(vb)\n 0 0\n 1e-9 0.1\n"), "a column missing"),
    (lambda folder: (folder / "bias.txt").write_text(" time v(vb) i(vt)\n 0 0 0\n 1e-9 0.1 x\n"),
     "a value that is not a number"),
    (lambda folder: (folder / "bias.txt").write_text(" time v(vb) i(vt)\n 0 0 0\n 0 0.1 0\n"),
     "a time that does not advance"),
    (lambda folder: (folder / "bias.txt").write_text(" time v(vb) i(vt)\n"), "a header and no rows"),
])
def test_garbled_bias_run_fails(logs, tmp_path, capsys, edit, what):
    print(f"check: a bias run folder with {what} stops")
    (tmp_path / "run.log").write_text(logs["bias"])
    write_wave(tmp_path / "bias.txt", *start_up())
    edit(tmp_path)
    failed_main(bias, [str(tmp_path)], capsys)


# hand calculations
# rsil from the kit's model files: sheet resistance 7.0 ohm per square at res_typ (cornerRES.lib),
# width grown by 0.01 um in the rsil subcircuit and by xw = 0.01 um in its model, and an end
# resistance of rzspec / w = 4.5e-6 / w ohm at each of the two ends (resistors_mod.lib)
RSIL_SHEET = 7.0
RSIL_WIDEN_UM = 0.02
RSIL_END = 4.5e-6

# Vbe of an npn13G2 at 0.5 mA per Nx, 27 C, hbt typical (architecture, section "Logic levels")
VBE = 0.845
MIRROR = 2
TOLERANCE = 0.10


def rsil(w_um, l_um):
    return RSIL_SHEET * l_um / (w_um + RSIL_WIDEN_UM) + 2 * RSIL_END / (w_um * 1e-6)


def test_kit_resistor_terms():
    print("check: the rsil terms of the hand calculations are those of the kit's model files")
    models = os.environ.get("PDK_ROOT", "")
    models = os.path.join(models, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    corners = open(os.path.join(models, "cornerRES.lib")).read()
    typical = corners.split(".LIB res_typ\n", 1)[1].split(".ENDL", 1)[0]
    assert float(re.search(r"rsh_rsil\s*=\s*(\S+)", typical).group(1)) == RSIL_SHEET
    resistors = open(os.path.join(models, "resistors_mod.lib")).read()
    block = resistors.split(".subckt rsil", 1)[1].split(".ends", 1)[0]
    assert re.search(r"weff=w\+0\.01e-6", block) and re.search(r"xw=0\.01\b", block)
    assert float(re.search(r"rzspec=(\S+)", block).group(1)) == RSIL_END


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """tail and swing_buf_x1 on the schematics at tt, 27 C, 3.6 V, run by signoff sim."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("sim")
    command = ["signoff", "sim", "signoff/lutra.toml", "tail", "swing_buf_x1", "--schematic",
               "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.6", "--out", str(out)]
    print(f"\nrunning {' '.join(command)}")
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(process.stdout + process.stderr)

    # take the figures from each run's own post.log, because signoff sim exits 1 for a missed row too
    assert process.returncode in (0, 1), f"signoff sim exited {process.returncode}"
    figures = {}
    for bench in ("tail", "swing_buf_x1"):
        posts = list((out / "spec" / bench).glob("*/post.log"))
        assert len(posts) == 1, f"expected one run of {bench}, found {len(posts)}"
        lines = posts[0].read_text().splitlines()
        figures[bench] = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    return figures


def series_ohm(cell, prefix):
    """Resistance of the series strips whose instance names start with prefix, from the schematic."""
    total, count = 0.0, 0
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            values = dict(word.split("=") for word in words if "=" in word)
            total += rsil(float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
            count += 1
    assert count, f"{cell} has no instance {prefix}*"
    return total


def test_tail_current_by_hand(schematic_run):
    reference_ohm = series_ohm("lutra_bias", "XRREF")
    expected_ma = 1e3 * MIRROR * VBE / reference_ohm
    measured_ma = schematic_run["tail"]["tail_ma"]
    print(f"check: tail current {measured_ma:.4f} mA against {expected_ma:.4f} mA by hand "
          f"(RREF {reference_ohm:.1f} ohm)")
    assert measured_ma == pytest.approx(expected_ma, rel=TOLERANCE)


def test_swing_by_hand(schematic_run):
    current = MIRROR * VBE / series_ohm("lutra_bias", "XRREF")
    load_ohm = series_ohm("lutra_buf_x1", "XRL1")
    expected_mv = 1e3 * current * load_ohm
    measured_mv = schematic_run["swing_buf_x1"]["swing_min_mv"]
    print(f"check: lutra_buf_x1 swing {measured_mv:.1f} mV against {expected_mv:.1f} mV by hand "
          f"(load {load_ohm:.1f} ohm)")
    assert measured_mv == pytest.approx(expected_mv, rel=TOLERANCE)
    assert schematic_run["swing_buf_x1"]["swing_max_mv"] == pytest.approx(expected_mv, rel=TOLERANCE)


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    """swing_div2_ecl on the schematics at tt, 27 C, 3.6 V, run by signoff sim."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("sim")

    # list the divider beside the sign-off configuration, as the sweep benches do before its layout
    config = out / "dividers.toml"
    config.write_text(load("sweep_schematic", "benches/sweep/schematic.py").config_text())
    command = ["signoff", "sim", str(config), "swing_div2_ecl", "--schematic", "--corner", "tt",
               "--at", "temp=27", "--at", "vdd=3.6", "--out", str(out / "run")]
    print(f"\nrunning {' '.join(command)}")
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(process.stdout + process.stderr)
    assert process.returncode in (0, 1), f"signoff sim exited {process.returncode}"
    [post] = list((out / "run" / "spec" / "swing_div2_ecl").glob("*/post.log"))
    return {name: float(value) for name, value in (line.split(" = ") for line in post.read_text().splitlines())}


def test_divider_swing_by_hand(divider_run):
    # the divider's tails are three times the reference in Nx and in degeneration width
    current = 3 * VBE / series_ohm("lutra_bias", "XRREF")
    load_ohm = series_ohm("lutra_div2_ecl", "XSRL1")
    expected_mv = 1e3 * current * load_ohm
    print(f"check: lutra_div2_ecl swing {divider_run['swing_min_mv']:.1f} to {divider_run['swing_max_mv']:.1f} mV, "
          f"Q held by the slave against Q passed on from the master, against {expected_mv:.1f} mV by hand "
          f"(load {load_ohm:.1f} ohm), and a supply of two such tails")
    assert divider_run["swing_min_mv"] == pytest.approx(expected_mv, rel=TOLERANCE)
    assert divider_run["swing_max_mv"] == pytest.approx(expected_mv, rel=TOLERANCE)
    assert divider_run["supply_ma"] == pytest.approx(2e3 * current, rel=TOLERANCE)
