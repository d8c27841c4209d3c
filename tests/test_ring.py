"""Ring bench measurement tests"""

import importlib.util
import shutil
import subprocess

import pytest

from conftest import ROOT, single_line, stops

SCRIPT = ROOT / "benches" / "ring_buf" / "ring.py"
spec = importlib.util.spec_from_file_location("ring_bench", SCRIPT)
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

PERIOD = 31.7e-12
START = 0.1 * PERIOD
SWING = 0.3


def triangle(time):
    """Rises through zero at START + n x PERIOD."""
    phase = ((time - START) / PERIOD) % 1.0
    if phase < 0.25:
        return 4 * SWING * phase
    if phase < 0.75:
        return SWING * (2 - 4 * phase)
    return SWING * (4 * phase - 4)


def write_wave(path, stop, step=0.37e-12):
    lines = [" time            v(y1)-v(y1_n)"]
    count = int(stop / step)
    lines += [f" {index * step:.8e}  {triangle(index * step):.8e}" for index in range(count + 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def fails(call):
    return stops(ring.RingError, call)


# synthetic waveform
def test_known_period(tmp_path):
    print("check: a triangle wave of 31.7 ps gives its crossings, a period of 31.7 ps and 3.17 ps a stage")
    times, values = ring.read_wave(write_wave(tmp_path / "ring.txt", 40 * PERIOD))
    crossings = ring.rising_crossings(times, values)
    assert len(crossings) == 40
    for number, time in enumerate(crossings):
        assert time == pytest.approx(START + number * PERIOD, abs=1e-18)
    period = ring.period_of(crossings)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert ring.stage_delay(period) == pytest.approx(PERIOD / 10, rel=1e-9)


def test_falling_edges_are_not_counted():
    print("check: only rising crossings count, and a sample exactly at zero counts once")
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [-1.0, 0.0, 1.0, -1.0, 1.0, 1.0]
    assert ring.rising_crossings(times, values) == pytest.approx([1.0, 3.5])


def test_enough_crossings_limit():
    print("check: 30 rising crossings are enough, 29 stop")
    crossings = [number * 2.0 for number in range(30)]
    assert ring.period_of(crossings) == pytest.approx(2.0)
    message = fails(lambda: ring.period_of(crossings[:29]))
    assert "only 29 rising crossings" in message


# ngspice output
def test_missing_wave_fails(tmp_path):
    print("check: a waveform that ngspice did not write stops")
    fails(lambda: ring.read_wave(tmp_path / "ring.txt"))


@pytest.mark.parametrize("text, what", [
    (" time  v(y1)-v(y1_n)\n 0.0  -0.1\n 1e-12  nan?\n", "a value that is not a number"),
    (" time  v(y1)-v(y1_n)\n 0.0  -0.1  0.2\n 1e-12  0.1\n", "three columns"),
    (" time  v(y1)-v(y1_n)\n 1e-12  -0.1\n 1e-12  0.1\n", "a time that does not advance"),
    (" time  v(y1)-v(y1_n)\n", "a header and no rows"),
])
def test_garbled_wave_fails(tmp_path, text, what):
    print(f"check: a waveform with {what} stops")
    path = tmp_path / "ring.txt"
    path.write_text(text)
    fails(lambda: ring.read_wave(path))


def test_load_resistance():
    print("check: r_load_ohm is read from the log, and a log without it or with zero stops")
    assert ring.read_load("No. of Data Rows : 1\nr_load_ohm = 3.006500e+02\n") == pytest.approx(300.65)
    fails(lambda: ring.read_load("No. of Data Rows : 1\n"))
    fails(lambda: ring.read_load("r_load_ohm = 0.000000e+00\n"))


# whole runs with a stand-in ngspice
@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A git checkout with the schematics as extracted netlists, a kit folder and a stand-in ngspice."""
    folder = tmp_path / "checkout"
    (folder / "cells").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    for cell in ring.CELLS:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", folder / "cells")
        shutil.copy(ROOT / "cells" / f"{cell}.spice", folder / "build" / "extracted")
    (folder / ".gitignore").write_text("build/\n")
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=test", "-c", "user.email=test@localhost",
                                                   "commit", "-q", "-m", "cells"]):
        subprocess.run(["git", "-C", str(folder), *command], check=True)

    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return folder, tools


def stand_in(tools, script):
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def failed_run(folder, tmp_path, capsys):
    status = ring.main(["--checkout", str(folder), "--out", str(tmp_path / "runs"), "--jobs", "2"])
    error = capsys.readouterr().err
    print(f"  exit {status}, stderr: {error.strip()}")
    assert status == 2
    assert single_line(error) and error.startswith("error: ")
    return error


def test_missing_netlist_fails(checkout, tmp_path, capsys):
    print("check: a missing extracted netlist exits 2 with one line before ngspice runs")
    folder, tools = checkout
    stand_in(tools, "exit 0\n")
    (folder / "build" / "extracted" / "lutra_buf_x1.spice").unlink()
    assert "lutra_buf_x1.spice" in failed_run(folder, tmp_path, capsys)


def test_port_order_mismatch_fails(checkout, tmp_path, capsys):
    print("check: an extracted subcircuit whose ports differ from the schematic's exits 2")
    folder, tools = checkout
    stand_in(tools, "exit 0\n")
    path = folder / "build" / "extracted" / "lutra_buf_x1.spice"
    path.write_text(path.read_text().replace("A A_N Y Y_N", "A_N A Y Y_N"))
    assert "ports" in failed_run(folder, tmp_path, capsys)


def test_failed_ngspice_fails(checkout, tmp_path, capsys):
    print("check: an ngspice run that exits 1 makes the bench exit 2 with one line")
    folder, tools = checkout
    stand_in(tools, "echo 'Error: no such model'\nexit 1\n")
    assert "ngspice failed" in failed_run(folder, tmp_path, capsys)


def test_ring_that_does_not_oscillate_fails(checkout, tmp_path, capsys):
    print("check: a ring waveform with one rising crossing exits 2 and says how many were found")
    folder, tools = checkout
    stand_in(tools, 'case "$2" in\n'
                    "  ring.cir) printf ' time  v\\n 0 -0.1\\n 1e-12 0.1\\n 2e-12 0.2\\n' > ring.txt ;;\n"
                    "  load.cir) echo 'r_load_ohm = 3.006500e+02' ;;\n"
                    "esac\nexit 0\n")
    assert "only 1 rising crossings" in failed_run(folder, tmp_path, capsys)


def test_whole_run_with_stand_in(checkout, tmp_path, capsys):
    print("check: with a stand-in ngspice that writes a 31.7 ps wave both rings give 3.17 ps and ratio 1")
    folder, tools = checkout
    wave = write_wave(tmp_path / "wave.txt", 40 * PERIOD)
    stand_in(tools, 'case "$2" in\n'
                    f"  ring.cir) cp {wave} ring.txt ;;\n"
                    "  load.cir) echo 'r_load_ohm = 3.006500e+02' ;;\n"
                    "esac\nexit 0\n")
    status = ring.main(["--checkout", str(folder), "--out", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "schematic: stage_delay_ps = 3.170" in out and "ratio = 1.000" in out
    assert (tmp_path / "runs" / "ring.json").is_file()


# signoff bench mode
def test_subcircuit_picks_one_block(tmp_path):
    print("check: subcircuit() returns the named .subckt block and stops when it is missing")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.subckt other A B\nR1 A B 1\n.ends other\n"
                       ".subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE\nC1 Y VEE 1f\n.ends lutra_buf_x1\n")
    block = ring.subcircuit(netlist, "lutra_buf_x1")
    assert block.splitlines()[0].startswith(".subckt lutra_buf_x1") and block.splitlines()[-1].startswith(".ends")
    assert "other" not in block
    message = fails(lambda: ring.subcircuit(netlist, "lutra_buf_x2"))
    assert "no .subckt lutra_buf_x2" in message


def test_signoff_mode_without_signoff_fails(monkeypatch, capsys):
    print("check: --signoff outside a signoff run exits 2 naming the variables it lacks")
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    status = ring.main(["--signoff"])
    error = capsys.readouterr().err
    print(f"  stderr: {error.strip()}")
    assert status == 2 and single_line(error)
    assert "SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER not set" in error
