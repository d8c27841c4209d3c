"""Sizing study of lutra_bias under a VB load"""

import importlib.util
import math
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT, single_line, stops

spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SCHEMATIC = ROOT / "cells" / "lutra_bias.spice"

# hand calculation at tt, 27 C, 3.6 V
# Vbe of an npn13G2 at 0.5 mA per Nx, 27 C, hbt typical (architecture, section "Logic levels"),
# moved along the ideal diode law for other currents
VBE = 0.845
VBE_CURRENT_A = 0.5e-3
THERMAL_V = 8.617e-5 * 300.15
VCC = 3.6
REFERENCE_A = 0.5e-3
TOLERANCE = 0.10

# kit model terms: sheet resistance, width growth in um and end resistance in ohm um
# (cornerRES.lib res_typ and resistors_mod.lib)
SHEET = {"rsil": 7.0, "rppd": 260.0}
WIDEN_UM = {"rsil": 0.02, "rppd": 0.012}
END_OHM_UM = {"rsil": 4.5, "rppd": 35.0}


def vbe(current):
    return VBE + THERMAL_V * math.log(current / VBE_CURRENT_A)


def resistance(name):
    """Sum of the strips of one resistor of the schematic, from the kit's sheet and end terms."""
    total, found = 0.0, 0
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not re.fullmatch(rf"X{name}[A-Z]?", words[0]):
            continue
        kind = words[4]
        width = float(re.search(r"w=([\d.]+)u", line).group(1))
        length = float(re.search(r"l=([\d.]+)u", line).group(1))
        total += SHEET[kind] * length / (width + WIDEN_UM[kind]) + 2 * END_OHM_UM[kind] / width
        found += 1
    assert found, f"no resistor {name} in {SCHEMATIC}"
    return total


def reference_by_hand():
    """QD's collector current: Vbe of QA over RREF, plus QA's own current from RPU."""
    rref, rpu, rd, rvb = (resistance(name) for name in ("RREF", "RPU", "RD", "RVB"))
    vb = vbe(REFERENCE_A) + REFERENCE_A * rd
    gate = vb + vbe(vb / rvb)
    current_a = (VCC - gate) / rpu
    return vbe(current_a) / rref + current_a, {"RREF": rref, "RPU": rpu, "G": gate, "QA": current_a}


def test_reference_current_by_hand(tmp_path):
    expected, terms = reference_by_hand()
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    spiceinit = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    subckts = study.read_subckts(sorted(study.CELLS.glob("*.spice")) + sorted(study.HERE.glob("*.spice")))
    job = ("load_1", "vb_load.cir", *study.NOMINAL, 0.0, 0)
    result = study.run_point(job, tmp_path, spiceinit, subckts)
    measured = study.ic_of(result["states"][0], "x1.xqd") * 1e-3
    print(f"check: reference {1e3 * measured:.4f} mA against {1e3 * expected:.4f} mA by hand "
          f"(RREF {terms['RREF']:.1f} ohm, RPU {terms['RPU']:.0f} ohm, G {terms['G']:.3f} V, "
          f"QA {1e6 * terms['QA']:.1f} uA)")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


# waveform figures
def wave(points, vb_final=1.0, tail=1e-3):
    times = [index * 0.1e-6 for index in range(len(points))]
    return {"time": times, "v(vb)": [vb_final * p for p in points], "i(vt)": [tail] * len(points),
            "v(vcc)": [min(3.6, 36e6 * time) for time in times],
            "v(c)": [2.0] * len(points), "v(b)": [1.0] * len(points), "v(e)": [0.5] * len(points)}


DEVICE = {"device": "x1.xqh", "c": "c", "b": "b", "e": "e"}
SETTLING = [0.0, 0.5, 0.9, 0.98, 1.02, 1.005] + [1.0] * 60


def test_settle_time_is_the_last_time_outside_the_band():
    print("check: start-up time is the last sample more than 1 % from the operating point")
    figures = study.ramp_figures(wave(SETTLING), {"v(vb)": 1.0, "i(vt)": 1e-3}, [DEVICE])
    assert figures["starts"] and figures["settle_s"] == pytest.approx(0.4e-6)
    assert figures["devices"]["QH"]["vce"] == 1.5 and figures["devices"]["QH"]["vbc"] == -1.0


def test_ramp_that_ends_off_the_operating_point_does_not_start():
    print("check: VB ending 2 % away, or a dead tail, is not a start")
    points = SETTLING[:-1] + [1.02]
    assert not study.ramp_figures(wave(points), {"v(vb)": 1.0, "i(vt)": 1e-3}, [DEVICE])["starts"]
    assert not study.ramp_figures(wave(SETTLING, tail=0.2e-3), {"v(vb)": 1.0, "i(vt)": 0.2e-3}, [DEVICE])["starts"]


@pytest.mark.parametrize("order", ["early", "late"])
def test_ramp_peak_in_both_orders(order):
    print(f"check: the largest Vce is found when it comes {order}")
    data = wave(SETTLING)
    collector = [2.0] * len(data["time"])
    collector[1 if order == "early" else -2] = 2.1
    data["v(c)"] = collector
    figures = study.ramp_figures(data, {"v(vb)": 1.0, "i(vt)": 1e-3}, [DEVICE])
    assert figures["devices"]["QH"]["vce"] == pytest.approx(1.6)
    assert figures["devices"]["QH"]["vcc_at_vce"] == pytest.approx(data["v(vcc)"][collector.index(2.1)])


def test_waveform_without_a_node_fails():
    print("check: a device node missing from the waveform fails")
    data = wave(SETTLING)
    del data["v(c)"]
    assert "v(c)" in stops(study.RunError, lambda: study.ramp_figures(data, {"v(vb)": 1.0, "i(vt)": 1e-3},
                                                                       [DEVICE]))


@pytest.mark.parametrize("text, what", [
    ("", "header"),
    ("time v(vb)\n0 1.0\n1e-9 1.0 2.0\n", "columns"),
    ("time v(vb)\n0 1.0\n1e-9 nan?\n", "not a number"),
    ("time v(vb)\n0 1.0\n", "no waveform"),
])
def test_garbled_wave_fails(tmp_path, text, what):
    print(f"check: a wave file with a fault ({what}) fails")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    assert what in stops(study.RunError, lambda: study.read_wave(path))


def test_missing_wave_fails(tmp_path):
    print("check: a run that wrote no wave file fails")
    assert "wrote no" in stops(study.RunError, lambda: study.read_wave(tmp_path / "wave.txt"))


# worst device figures
def record(vce, vbc, device="x1.xqh", cell="lutra_bias"):
    return {"cell": cell, "device": device, "vce": vce, "vbc": vbc, "vcb": -vbc, "ic_nx_ma": 0.2, "ic_ma": 0.2}


def result(rows, temp=0, trim=0.0):
    return {"study": "load_1", "corner": "tt", "temp": temp, "vcc": 3.42, "trim": trim,
            "states": [{"devices": rows, "nodes": {}}]}


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_vce_in_both_orders(first, second):
    print(f"check: the worst of Vce {first} and {second} is 1.3, with its run")
    runs = [result([record(first, 0.1)], temp=0), result([record(second, 0.1)], temp=85)]
    worst = study.worst_rows(runs, "lutra_bias")["QH"]
    assert worst["vce"][0] == 1.3
    assert worst["vce"][1].startswith("tt 0 C" if first > second else "tt 85 C")


def test_other_cells_are_left_out():
    print("check: a tail device does not count for the bias")
    runs = [result([record(1.0, 0.1), record(1.9, 0.1, device="xt1.xqt", cell="lutra_tail")])]
    assert study.worst_rows(runs, "lutra_bias")["QH"]["vce"][0] == 1.0


@pytest.mark.parametrize("vce, vbc, outside", [
    (1.40, 0.40, False), (1.401, 0.0, True), (1.0, 0.401, True), (1.0, -3.801, True)])
def test_limits_just_past(vce, vbc, outside):
    print(f"check: Vce {vce} V, Vbc {vbc} V is {'outside' if outside else 'inside'} the limits")
    assert study.out_of_limits(record(vce, vbc)) is outside


def test_tail_error_without_the_thirty_tail_run_fails():
    print("check: a point with one tail and no thirty-tail run fails")
    tail = {"cell": "lutra_tail", "device": "xt1.xqt", "vce": 1.2, "vbc": 0.0, "vcb": 0.0, "ic_nx_ma": 0.5, "ic_ma": 1.0}
    one = {"study": "load_1", "corner": "tt", "temp": 27, "vcc": 3.6, "trim": 0.0,
           "states": [{"devices": [tail], "nodes": {}}]}
    message = stops(study.RunError, lambda: study.tail_error_rows([one], "load"))
    assert single_line(message) and "thirty-tail" in message


def test_operating_point_that_fails_every_retry_fails(tmp_path, monkeypatch):
    print("check: a run that fails at its own options and at every retry is an error")
    calls = []

    class Process:
        stdout, stderr, returncode = "", "", 1

    def failing(folder, deck, log_name):
        calls.append(deck)
        return Process(), True

    monkeypatch.setattr(study, "ngspice", failing)
    spiceinit = tmp_path / "kit" / ".spiceinit"
    spiceinit.parent.mkdir()
    spiceinit.write_text("* stand-in\n")
    job = ("bias", "bias.cir", *study.NOMINAL, 0.0, 0)
    message = stops(study.RunError, lambda: study.run_point(job, tmp_path / "runs", spiceinit, {}))
    assert "ngspice failed" in message
    assert calls == ["bias.cir"] + [f"retry{n}_bias.cir" for n in range(1, len(study.RETRIES) + 1)]


@pytest.mark.parametrize("log, converged", [
    ("Error: The operating point could not be simulated successfully.", 0.0),
    ("Error: unknown subckt: x2 a a_n y y_n vb vcc 0 lutra_nokit", None),
])
def test_newton_study_counts_only_convergence(tmp_path, monkeypatch, log, converged):
    print(f"check: a Newton run that fails with {log[:40]!r} is {'counted' if converged == 0.0 else 'an error'}")

    class Process:
        stdout, stderr, returncode = log, "", 1

    monkeypatch.setattr(study, "ngspice", lambda folder, deck, log_name: (Process(), True))
    spiceinit = tmp_path / "kit" / ".spiceinit"
    spiceinit.parent.mkdir()
    spiceinit.write_text("* stand-in\n")
    job = ("newton", "newton.cir", *study.NOMINAL, 0.0, 3)
    run = lambda: study.run_point(job, tmp_path / "runs", spiceinit, {})
    if converged is None:
        assert "another reason" in stops(study.RunError, run)
    else:
        assert run()["measures"]["converged"] == converged
