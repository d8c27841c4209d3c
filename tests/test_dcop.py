"""DC operating-point test"""

import re
import shutil

import pytest

from conftest import ROOT, single_line, stops
from lutra import dcop

CASES = ROOT / "tests" / "cases" / "dcop"
HEADER = CASES / "header_tt.spice"
LIMITS = ROOT / "signoff" / "lutra.limits.toml"
SINGLE = ["--point", "typ,typ,27,3.6", "--trim", "0"]
BUFFER_STATES = ["--state", "A=vdd,A_N=vdd-0.3", "--state", "A=vdd-0.3,A_N=vdd"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")

# load of lutra_buf_x1, four rsil strips of 0.7 x 6.41 um: rsh_rsil is 7.0 ohm/sq in res_typ of
# cornerRES.lib; the rsil subcircuit of resistors_mod.lib passes w + 0.01 um to r3_cmc, whose xw adds
# another 0.01 um, and each end adds rzspec / w with rzspec = 4.5e-6 ohm m
R_LOAD = 4 * (7.0 * 6.41 / (0.7 + 0.02) + 2 * 4.5e-6 / 0.7e-6)
I_TAIL = 1.0e-3


def fails(call):
    return stops(dcop.DcopError, call)


class Result:
    """Exit status, figures, naming lines and row verdicts of one main() call."""

    def __init__(self, status, out, error):
        self.status, self.out, self.error = status, out, error
        self.figures, self.where, self.rows = {}, {}, {}
        lines = out.splitlines()
        for index, line in enumerate(lines):
            match = FIGURE_LINE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
                self.where[match.group(1)] = lines[index + 1]
            verdict = re.match(r"^(PASS|FAIL) (\w+):", line)
            if verdict:
                self.rows[verdict.group(2)] = verdict.group(1) == "PASS"


def run_dcop(tmp_path, capsys, case, *extra, bench="dcop_tail", points=SINGLE):
    """Run the test on a planted case (a name in tests/cases/dcop) or a netlist path."""
    argv = ["--netlist", str(CASES / case), "--header", str(HEADER), "--corner", "tt",
            "--fixture", str(ROOT / "cells" / "lutra_bias.spice"), "--out", str(tmp_path / "out"),
            "--limits", str(LIMITS), *points, *extra]
    if bench:
        argv += ["--bench", bench]
    earlier = capsys.readouterr().out
    status = dcop.main(argv)
    captured = capsys.readouterr()
    print(earlier + captured.out.rstrip())
    if captured.err:
        print(f"  stderr: {captured.err.strip()}")
    return Result(status, captured.out, captured.err)


def failed_run(result):
    assert result.status == 2
    assert single_line(result.error) and result.error.startswith("error: ")
    assert not result.figures
    return result.error


# header rewrite
def header_text():
    return HEADER.read_text()


def test_header_rewrite():
    print("check: a point replaces the hbt and res sections, .temp and vdd, and keeps every other line")
    text = dcop.rewrite_header(header_text(), dcop.Point("hbt_wcs", "res_bcs", 0, 3.42))
    assert ".lib cornerHBT.lib hbt_wcs" in text and ".lib cornerRES.lib res_bcs" in text
    assert re.search(r"^\.temp 0$", text, re.M) and re.search(r"^\.param vdd=3\.42$", text, re.M)
    assert ".lib cornerCAP.lib cap_typ" in text and ".lib cornerMOSlv.lib mos_tt" in text
    assert ".param vbe_ef=0.845" in text and "hbt_typ" not in text and "res_typ" not in text


def test_header_gives_corner_sections_and_points():
    print("check: the corner's own sections give the four range points, then the two mixed pairings")
    assert dcop.corner_sections(header_text()) == ("hbt_typ", "res_typ")
    labels = [point.label for point in dcop.points_of(header_text())]
    assert labels == ["hbt_typ, res_typ, 0 C, 3.42 V", "hbt_typ, res_typ, 0 C, 3.78 V",
                      "hbt_typ, res_typ, 85 C, 3.42 V", "hbt_typ, res_typ, 85 C, 3.78 V",
                      "hbt_wcs, res_bcs, 0 C, 3.42 V", "hbt_bcs, res_wcs, 85 C, 3.78 V"]
    assert dcop.header_params(header_text()) == {"vbe_ef": 0.845}


@pytest.mark.parametrize("pattern, what", [
    (r"^\.lib cornerHBT\.lib.*\n", "cornerHBT"), (r"^\.lib cornerRES\.lib.*\n", "cornerRES"),
    (r"^\.temp.*\n", ".temp"), (r"^\.param vdd.*\n", "vdd"),
])
def test_header_without_a_line_fails(pattern, what):
    print(f"check: a header without its {what} line stops")
    text = re.sub(pattern, "", header_text(), flags=re.M)
    fails(lambda: dcop.rewrite_header(text, dcop.Point("hbt_typ", "res_typ", 0, 3.42)))


def test_header_with_two_temp_lines_fails():
    print("check: a header with two .temp lines stops")
    fails(lambda: dcop.corner_sections(header_text() + ".temp 85\n"))


# states
def test_state_levels():
    print("check: L0 levels at 3.42 V and an L2 level from vbe_ef")
    state = dcop.parse_state("A=vdd, A_N=vdd - 0.3")
    assert dcop.drive_levels(state, 3.42, {}) == pytest.approx({"A": 3.42, "A_N": 3.12})
    state = dcop.parse_state("CLK=vdd-2*vbe_ef")
    assert dcop.drive_levels(state, 3.6, {"vbe_ef": 0.845})["CLK"] == pytest.approx(1.91)


@pytest.mark.parametrize("text", ["A", "A=", "A=vdd,A=vdd-0.3", "A=vdd-vbe", "A=__import__('os')"])
def test_bad_state_fails(text):
    print(f"check: the state {text!r} stops")
    fails(lambda: dcop.drive_levels(dcop.parse_state(text), 3.6, {"vbe_ef": 0.845}))


def test_states_must_drive_cell_inputs():
    print("check: states that drive an unknown port, a supply, or different ports stop")
    ports = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
    fails(lambda: dcop.check_states([dcop.parse_state("B=vdd")], ports))
    fails(lambda: dcop.check_states([dcop.parse_state("VB=1")], ports))
    fails(lambda: dcop.check_states([dcop.parse_state("A=vdd"), dcop.parse_state("A_N=vdd")], ports))


# netlist reading
def test_devices_of_nested_netlist(tmp_path):
    print("check: npn13G2 are found in any case, with Nx, through a subcircuit, with nets named as ngspice does")
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt inner C B E VEE\nXQ C B e1 VEE npn13G2 Nx=2\nXRE e1 E VEE rppd w=1u l=1u\n"
                    ".ends inner\n.subckt lutra_buf_x1 A A_N Y Y_N VB VCC VEE\nXQT tc VB te VEE npn13g2\n"
                    "+ nx=4\nXIN Y A s VEE inner\n.ends lutra_buf_x1\n")
    subckts = dcop.read_subckts(path)
    nets = {"a": "in_a", "y": "open_y", "vb": "vb", "vee": "0"}
    devices = dcop.devices_of(subckts, "lutra_buf_x1", "xdut", "", nets)
    assert [(device.name, device.nx) for device in devices] == [("XQT", 4.0), ("XIN.XQ", 2.0)]
    assert (devices[0].collector, devices[0].base, devices[0].emitter) == ("xdut.tc", "vb", "xdut.te")
    assert (devices[1].collector, devices[1].base, devices[1].emitter) == ("open_y", "in_a", "xdut.xin.e1")
    assert devices[1].current_probe == "@q.xdut.xin.xq.qnpn13g2[ic]"


# ngspice output
DEVICES = [dcop.Device("XQ1", "xdut.xq1", "xdut.c", "in_a", "xdut.s", 1.0),
           dcop.Device("XQT", "xdut.xqt", "xdut.s", "vb", "0", 2.0)]
PROBES = dcop.probes_of(DEVICES)
OUTPUT = """No. of Data Rows : 1
dcop probes begin
v(xdut.c) = 3.300000e+00
v(in_a) = 3.600000e+00
v(xdut.s) = 2.700000e+00
v(vb) = 1.000000e+00
@q.xdut.xq1.qnpn13g2[ic] = 1.000000e-03
@q.xdut.xqt.qnpn13g2[ic] = -3.000000e-03
dcop probes end
"""


def test_read_op_and_device_figures():
    print("check: Vce is Vc - Ve, Vbc is Vb - Vc, Ic per Nx in mA from the probe block")
    values = dcop.read_op(OUTPUT, PROBES)
    run = dcop.Run(dcop.Point("hbt_typ", "res_typ", 27, 3.6), 0, 0, "A at vdd")
    first, tail = dcop.device_records(values, DEVICES, run)
    assert (first["vce"], first["vbc"], first["ic_nx_ma"]) == pytest.approx((0.6, 0.3, 1.0))
    assert (tail["vce"], tail["vbc"], tail["ic_nx_ma"]) == pytest.approx((2.7, -1.7, 1.5))


@pytest.mark.parametrize("old, new, what", [
    ("v(xdut.s) = 2.700000e+00", "v(xdut.s) = 2.7000#0e+00", "a garbled value"),
    ("v(xdut.s) = 2.700000e+00", "v(xdut.s) = -nan", "a value that is not a number"),
    ("v(xdut.s) = 2.700000e+00", "v(xdut.s) 2.700000e+00", "a line without its equals sign"),
    ("@q.xdut.xqt.qnpn13g2[ic] = -3.000000e-03\n", "", "a missing device probe"),
    ("dcop probes end\n", "", "a block that does not end"),
    ("dcop probes begin\n", "", "no probe block"),
    ("v(vb) = 1.000000e+00\n", "v(vb) = 1.000000e+00\nv(vb) = 1.000000e+00\n", "a probe printed twice"),
    ("v(vb) = 1.000000e+00\n", "v(vb) = 1.000000e+00\nsome other line\n", "an unexpected line"),
])
def test_garbled_output_fails(old, new, what):
    print(f"check: ngspice output with {what} stops")
    assert old in OUTPUT
    fails(lambda: dcop.read_op(OUTPUT.replace(old, new), PROBES))


# worst of every run
def records(order):
    runs = [dcop.Run(dcop.Point("hbt_typ", "res_typ", 0, 3.42), -20, 0, "A at vdd"),
            dcop.Run(dcop.Point("hbt_wcs", "res_bcs", 0, 3.42), 20, 1, "A at vdd-0.3")]
    rows = [{"device": "XQ1", "run": runs[0], "vce": 1.20, "vbc": -0.50, "ic_nx_ma": 1.1},
            {"device": "XQT", "run": runs[1], "vce": 1.30, "vbc": 0.35, "ic_nx_ma": 0.9},
            {"device": "XQ2", "run": runs[0], "vce": 0.90, "vbc": -0.80, "ic_nx_ma": 1.3}]
    return [rows[index] for index in order]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_of_in_both_orders(order):
    print(f"check: each worst names its own device and run, records in order {order}")
    worst = dcop.worst_of(records(order))
    names = {figure: (round(value, 4), record["device"]) for figure, (value, record) in worst.items()}
    assert names == {"vce_max_v": (1.30, "XQT"), "vbc_max_v": (0.35, "XQT"), "vbc_min_v": (-0.80, "XQ2"),
                     "ic_nx_max_ma": (1.3, "XQ2"), "bvceo_margin_v": (0.30, "XQT")}
    assert worst["vce_max_v"][1]["run"].label == "hbt_wcs, res_bcs, 0 C, 3.42 V, trim +20 %, A at vdd-0.3"


def test_worst_of_nothing_fails():
    print("check: no records stop")
    fails(lambda: dcop.worst_of([]))


def test_report_lines_have_five_figures():
    print("check: the report holds the five figures, each followed by a line with no equals sign")
    lines = dcop.report_lines(dcop.worst_of(records((0, 1, 2))))
    figures = [FIGURE_LINE.match(line).group(1) for line in lines if FIGURE_LINE.match(line)]
    assert figures == list(dcop.FIGURES)
    assert all("=" not in line for line in lines[1::2])


# planted netlists, judged against the rows of the limits file
@pytest.mark.parametrize("case, row, passes, figure, value", [
    ("vce_141.spice", "tail_vce", False, "vce_max_v", 1.41),
    ("vce_139.spice", "tail_vce", True, "vce_max_v", 1.39),
    ("vbc_forward_041.spice", "tail_vbc_forward", False, "vbc_max_v", 0.41),
    ("vbc_forward_039.spice", "tail_vbc_forward", True, "vbc_max_v", 0.39),
    ("vbc_reverse_381.spice", "tail_vbc_reverse", False, "vbc_min_v", -3.81),
    ("vbc_reverse_379.spice", "tail_vbc_reverse", True, "vbc_min_v", -3.79),
    ("ic_36.spice", "tail_ic", False, "ic_nx_max_ma", 3.6),
    ("ic_34.spice", "tail_ic", True, "ic_nx_max_ma", 3.4),
    ("ic_nx2_70.spice", "tail_ic", True, "ic_nx_max_ma", 3.5),
])
def test_planted_limit(tmp_path, capsys, case, row, passes, figure, value):
    print(f"check: {case} gives {figure} {value} at XQT and {'passes' if passes else 'fails'} {row} alone")
    result = run_dcop(tmp_path, capsys, case)
    assert result.figures[figure] == pytest.approx(value, abs=1e-4)
    assert "at XQT:" in result.where[figure]
    assert result.rows == {name: name != row or passes
                           for name in ("tail_vce", "tail_vbc_forward", "tail_vbc_reverse", "tail_ic")}
    assert result.status == (0 if passes else 1)


def test_planted_case_over_every_point(tmp_path, capsys):
    print("check: the 1.41 V case holds its figure over the six points and three trims, and fails")
    result = run_dcop(tmp_path, capsys, "vce_141.spice", points=[])
    assert "18 ngspice runs (6 points, 3 trims, 1 states)" in result.out
    assert result.figures["vce_max_v"] == pytest.approx(1.41, abs=1e-4)
    assert result.figures["bvceo_margin_v"] == pytest.approx(0.19, abs=1e-4)
    assert result.rows["tail_vce"] is False and result.status == 1


@pytest.mark.parametrize("case, first, second", [
    ("two_devices_pq.spice", "XQP", "XQQ"), ("two_devices_qp.spice", "XQQ", "XQP"),
])
def test_two_devices_in_both_orders(tmp_path, capsys, case, first, second):
    print(f"check: with {first} first in the netlist, Vce and least Vbc name XQP, greatest Vbc and Ic name XQQ")
    result = run_dcop(tmp_path, capsys, case)
    assert result.figures["vce_max_v"] == pytest.approx(1.30, abs=1e-4)
    assert result.figures["vbc_max_v"] == pytest.approx(-0.25, abs=1e-4)
    assert result.figures["vbc_min_v"] == pytest.approx(-0.70, abs=1e-4)
    for figure, device in (("vce_max_v", "XQP"), ("vbc_min_v", "XQP"), ("bvceo_margin_v", "XQP"),
                           ("vbc_max_v", "XQQ"), ("ic_nx_max_ma", "XQQ")):
        assert f"at {device}:" in result.where[figure]


@pytest.mark.parametrize("order", [BUFFER_STATES, BUFFER_STATES[2:] + BUFFER_STATES[:2]])
def test_worst_names_the_state(tmp_path, capsys, order):
    print(f"check: the worst Vce names XQ1 in the state with A high, states given as {order[1]} first")
    result = run_dcop(tmp_path, capsys, "states.spice", *order, bench="dcop_buf_x1")
    assert result.figures["vce_max_v"] == pytest.approx(1.30, abs=1e-4)
    assert "at XQ1:" in result.where["vce_max_v"]
    assert result.where["vce_max_v"].endswith("A at vdd, A_N at vdd-0.3")
    assert result.figures["vbc_max_v"] == pytest.approx(-0.15, abs=1e-4)
    assert "at XQ2:" in result.where["vbc_max_v"]
    assert result.status == 0


# inputs and runs that give no figure
def test_missing_netlist_fails(tmp_path, capsys):
    print("check: a missing netlist exits 2 with one line and no figure")
    assert "missing netlist" in failed_run(run_dcop(tmp_path, capsys, "nothere.spice"))


def test_missing_fixture_fails(tmp_path, capsys):
    print("check: a missing fixture netlist exits 2 with one line and no figure")
    result = run_dcop(tmp_path, capsys, "vce_139.spice", "--fixture", str(tmp_path / "lutra_bias.spice"))
    assert "missing netlist" in failed_run(result)


def test_cell_without_npn13g2_fails(tmp_path, capsys):
    print("check: a cell with no npn13G2 exits 2 with one line")
    assert "holds no npn13G2" in failed_run(run_dcop(tmp_path, capsys, "no_npn.spice"))


def test_ngspice_error_fails(tmp_path, capsys):
    print("check: a deck with an unknown model makes every run fail, and the bench exits 2 with one line")
    error = failed_run(run_dcop(tmp_path, capsys, "unknown_model.spice", points=[]))
    assert "18 of 18 runs failed" in error and "ngspice failed" in error


def test_garbled_ngspice_line_fails(tmp_path, capsys, monkeypatch):
    print("check: a stand-in ngspice that garbles one probe line makes the bench exit 2 with one line")
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text("#!/bin/sh\necho 'dcop probes begin'\n"
                        "sed -n 's/^print //p' \"$2\" | sed 's/$/ = 1.000000e+00/' | sed '1s/e+00$/e+0x/'\n"
                        "echo 'dcop probes end'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert "can't read the probe line" in failed_run(run_dcop(tmp_path, capsys, "vce_139.spice"))


def missing_ngspice(tmp_path, monkeypatch, misses):
    """A stand-in ngspice that misses the operating point while the deck holds one of the given
    options, and hands every other deck to the real ngspice."""
    real = shutil.which("ngspice")
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    tests = " || ".join(f"grep -q '^.options {options}$' \"$2\"" for options in misses)
    stand_in.write_text("#!/bin/sh\n"
                        f"if {tests}; then\n"
                        "  echo 'Error: Transient op failed, timestep too small'\n  exit 1\nfi\n"
                        f"exec {real} \"$@\"\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_missed_operating_point_is_tried_again(tmp_path, capsys, monkeypatch):
    print("check: a run that misses its operating point at itl1=300 converges at itl1=1000, says so, "
          "and gives the same figure")
    missing_ngspice(tmp_path, monkeypatch, ["itl1=300"])
    result = run_dcop(tmp_path, capsys, "vce_139.spice")
    assert result.status == 0
    assert result.figures["vce_max_v"] == pytest.approx(1.39, abs=0.002)
    assert "converged only with itl1 1000" in result.out


def test_operating_point_missed_every_time_fails(tmp_path, capsys, monkeypatch):
    print("check: a run that misses its operating point at every Newton setting fails with one line")
    missing_ngspice(tmp_path, monkeypatch, list(dcop.SOLVES))
    error = failed_run(run_dcop(tmp_path, capsys, "vce_139.spice"))
    assert "timestep too small" in error and "also with itl1 1000 rshunt 1e9" in error


def test_header_without_temp_fails(tmp_path, capsys):
    print("check: a header without .temp exits 2 with one line before any run")
    header = tmp_path / "header.spice"
    header.write_text(re.sub(r"^\.temp.*\n", "", header_text(), flags=re.M))
    result = run_dcop(tmp_path, capsys, "vce_139.spice", "--header", str(header))
    assert ".temp" in failed_run(result)


def test_signoff_mode_prints_only_figures(tmp_path, capsys, monkeypatch):
    print("check: --signoff prints the five figures and no other line with an equals sign")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "two_devices_pq.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    earlier = capsys.readouterr().out
    status = dcop.main(["--signoff", "--fixture", str(ROOT / "cells" / "lutra_bias.spice"), *SINGLE,
                        "--bench", "dcop_tail"])
    out = capsys.readouterr().out
    print(earlier + out.rstrip())
    assert status == 0
    assert [FIGURE_LINE.match(line).group(1) for line in out.splitlines() if FIGURE_LINE.match(line)] == \
        list(dcop.FIGURES)
    assert sum("=" in line for line in out.splitlines()) == len(dcop.FIGURES)
    assert "PASS" not in out and "FAIL" not in out
    assert (tmp_path / "signoff" / "runs").is_dir()


def test_signoff_mode_outside_signoff_fails(monkeypatch, capsys):
    print("check: --signoff without the SIGNOFF variables exits 2 naming them")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    status = dcop.main(["--signoff"])
    error = capsys.readouterr().err
    print(f"  stderr: {error.strip()}")
    assert status == 2 and single_line(error) and "SIGNOFF_NETLIST" in error


def test_rows_of_an_unknown_bench_fail():
    print("check: a bench with no row in the limits file stops")
    fails(lambda: dcop.limit_rows(LIMITS, "dcop_nokit"))


# hand calculation on the schematics
def test_buffer_vbc_against_load_drop(tmp_path, capsys):
    expected = I_TAIL * R_LOAD
    print(f"check: lutra_buf_x1's greatest Vbc at tt, 27 C, 3.6 V, trim 0 is the load drop "
          f"{I_TAIL * 1e3:.1f} mA x {R_LOAD:.1f} ohm = {expected:.4f} V within 15 %")
    result = run_dcop(tmp_path, capsys, ROOT / "cells" / "lutra_buf_x1.spice", *BUFFER_STATES, bench=None)
    assert result.status == 0
    measured = result.figures["vbc_max_v"]
    print(f"  measured {measured:.4f} V, {100 * (measured / expected - 1):+.1f} % from the hand calculation")
    assert measured == pytest.approx(expected, rel=0.15)
    assert re.search(r"at XQ[12]: hbt_typ, res_typ, 27 C, 3.60 V, trim 0 %", result.where["vbc_max_v"])


# stored states
LATCH_PORTS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
TRANSPARENT = "CLK=vdd-vbe_ef,CLK_N=vdd-vbe_ef-0.3"
CLOSE = "CLK=vdd-vbe_ef-0.3,CLK_N=vdd-vbe_ef"
WRITE_HIGH = f"{TRANSPARENT},D=vdd,D_N=vdd-0.3"
WRITE_LOW = f"{TRANSPARENT},D=vdd-0.3,D_N=vdd"
HELD = re.compile(r"^dcop \w+: (.*): Q - Q_N held at ([-+0-9]+) to ([-+0-9]+) mV in (\d+) runs, written at "
                  r"([-+0-9]+) to ([-+0-9]+) mV$", re.M)


def test_stored_state_steps():
    print("check: a stored state keeps its first step's drives and carries each later step's changes")
    state = dcop.parse_state(f"{WRITE_HIGH} ; {CLOSE} ; d=vdd-0.3,D_N=vdd")
    assert state.drives == {"CLK": "vdd-vbe_ef", "CLK_N": "vdd-vbe_ef-0.3", "D": "vdd", "D_N": "vdd-0.3"}
    assert state.steps == [{"CLK": "vdd-vbe_ef-0.3", "CLK_N": "vdd-vbe_ef"}, {"D": "vdd-0.3", "D_N": "vdd"}]
    assert state.label.endswith("then CLK at vdd-vbe_ef-0.3, CLK_N at vdd-vbe_ef, then D at vdd-0.3, D_N at vdd")
    levels = dcop.sequence_levels(state, 3.6, {"vbe_ef": 0.845})
    assert [step["CLK"] for step in levels] == pytest.approx([2.755, 2.455, 2.455])
    assert [step["D"] for step in levels] == pytest.approx([3.6, 3.6, 3.3])
    assert dcop.output_pairs(state, LATCH_PORTS) == [("Q", "Q_N")]


@pytest.mark.parametrize("text, words", [
    (f"{WRITE_HIGH} ; E=vdd", "a later step drives E"),
    (f"{WRITE_HIGH} ;", "expected PORT=EXPRESSION"),
    (f"{WRITE_HIGH} ; CLK=vdd,CLK=vdd-0.3", "drives CLK twice in one step"),
    (f"{WRITE_HIGH} ; CLK=", "empty"),
])
def test_stored_state_garbled(text, words):
    print(f"check: the state {text!r} stops with '{words}'")
    assert words in fails(lambda: dcop.parse_state(text))


def test_stored_state_needs_an_output_pair():
    print("check: a stored state that leaves no X and X_N pair undriven stops; one that does passes")
    state = dcop.parse_state(f"{WRITE_HIGH} ; {CLOSE}")
    dcop.check_states([state], LATCH_PORTS)
    assert "leaves no output pair" in fails(lambda: dcop.check_states([state], [
        port for port in LATCH_PORTS if port != "Q_N"]))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("written, kept, words", [
    (0.099, 0.099, "writes no value"), (0.101, 0.101, None),
    (0.300, 0.149, "is not held"), (0.300, 0.151, None), (0.300, -0.300, "is not held"),
])
def test_check_held_limits(sign, written, kept, words):
    print(f"check: written {sign * written * 1e3:+.0f} mV and held {sign * kept * 1e3:+.0f} mV "
          f"{'stop with ' + repr(words) if words else 'pass'}")
    held = {("Q", "Q_N"): (sign * written, sign * kept)}
    if words:
        assert words in fails(lambda: dcop.check_held(held, "a point"))
    else:
        dcop.check_held(held, "a point")


def test_stored_state_deck():
    print("check: a stored state's deck sweeps VSTEP over 20 points a step, drives each port along its "
          "levels, saves the collector currents and prints every probe at the last point")
    devices = [dcop.Device("XQ1", "xdut.xq1", "open_q_n", "in_d", "xdut.sd", 1.0)]
    setup = dcop.Setup("lutra_latch_ecl", LATCH_PORTS, devices, dcop.probes_of(devices), [], None, None, 0,
                       "", {}, None, None)
    state = dcop.parse_state(f"{WRITE_HIGH} ; {CLOSE}")
    levels = dcop.sequence_levels(state, 3.6, {"vbe_ef": 0.845})
    run = dcop.Run(dcop.Point("hbt_typ", "res_typ", 27, 3.6), 0, 0, state.label)
    lines = dcop.deck_text(setup, run, levels, pairs=[("Q", "Q_N")]).splitlines()
    assert "BIN_CLK in_clk 0 V = pwl(v(step), 0, 2.755000, 20, 2.455000)" in lines
    assert "BIN_D in_d 0 V = pwl(v(step), 0, 3.600000, 20, 3.600000)" in lines
    assert "dc VSTEP 0 20 1" in lines and "save all @q.xdut.xq1.qnpn13g2[ic]" in lines
    assert "print @q.xdut.xq1.qnpn13g2[ic][20]" in lines and "print v(open_q_n)[20]" in lines
    assert "print v(open_q)[0]" in lines and "print v(open_q_n)[0]" in lines
    assert sum(line == "print v(open_q_n)[20]" for line in lines) == 1


def held_by_state(result):
    return {match[0]: [int(value) for value in match[1:]] for match in HELD.findall(result.out)}


def test_stored_states_of_opposite_sign(tmp_path, capsys):
    print("check: the ECL latch written high and written low, then closed, holds Q - Q_N of opposite "
          "signs, each within 5 % of what it wrote")
    result = run_dcop(tmp_path, capsys, ROOT / "cells" / "lutra_latch_ecl.spice",
                      "--state", f"{WRITE_HIGH} ; {CLOSE}", "--state", f"{WRITE_LOW} ; {CLOSE}", bench=None)
    assert result.status == 0
    held = held_by_state(result)
    high, low = (held[dcop.parse_state(f"{write} ; {CLOSE}").label] for write in (WRITE_HIGH, WRITE_LOW))
    assert high[0] > 250 and low[1] < -250
    assert high[0] == pytest.approx(high[3], rel=0.05) and low[1] == pytest.approx(low[4], rel=0.05)
    assert set(result.figures) == set(dcop.FIGURES)


def test_stored_state_held_against_data(tmp_path, capsys):
    print("check: the ECL latch written low and closed keeps Q low when D then goes high")
    result = run_dcop(tmp_path, capsys, ROOT / "cells" / "lutra_latch_ecl.spice",
                      "--state", f"{WRITE_LOW} ; {CLOSE} ; D=vdd,D_N=vdd-0.3", bench=None)
    assert result.status == 0
    [(low, high, runs, *_)] = held_by_state(result).values()
    assert high < -250 and runs == 1


def test_state_not_held_fails(tmp_path, capsys):
    print("check: a latch whose storage pair can't hold fails with one line naming the state")
    result = run_dcop(tmp_path, capsys, "latch_no_storage.spice", "--state", f"{WRITE_HIGH} ; {CLOSE}", bench=None)
    error = failed_run(result)
    assert "Q is not held" in error and "1 of 1 runs failed" in error and "then CLK at vdd-vbe_ef-0.3" in error


def test_state_changed_while_open_fails(tmp_path, capsys):
    print("check: a sequence that moves D while CLK is still high ends on the other value and fails")
    result = run_dcop(tmp_path, capsys, ROOT / "cells" / "lutra_latch_ecl.spice",
                      "--state", f"{WRITE_HIGH} ; D=vdd-0.3,D_N=vdd", bench=None)
    assert "Q is not held" in failed_run(result)


def test_state_that_writes_nothing_fails(tmp_path, capsys):
    print("check: a stored state whose first step leaves the outputs balanced writes no value and fails")
    result = run_dcop(tmp_path, capsys, "latch_no_storage.spice", "--state",
                      f"{CLOSE},D=vdd,D_N=vdd-0.3 ; D=vdd-0.3,D_N=vdd", bench=None)
    assert "writes no value" in failed_run(result)


# released outputs of a divider
DIVIDER_PORTS = ["CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
CLOCK_LOW = "CLK=vdd-vbe_ef-0.3,CLK_N=vdd-vbe_ef"
HOLD_HIGH, HOLD_LOW, RELEASE = "Q=vdd,Q_N=vdd-0.3", "Q=vdd-0.3,Q_N=vdd", "Q=open,Q_N=open"
HELD_CLOCK_HIGH = f"{TRANSPARENT},{HOLD_LOW} ; {RELEASE}"
PASSED_CLOCK_LOW = f"{TRANSPARENT},{HOLD_LOW} ; {CLOCK_LOW} ; {HOLD_HIGH} ; {RELEASE}"


def test_released_state_steps():
    print("check: a state that releases Q and Q_N in its third later step names them released, keeps "
          "their last levels and holds them as its output pair")
    state = dcop.parse_state(PASSED_CLOCK_LOW)
    assert state.releases == {"Q": 3, "Q_N": 3}
    assert state.label.endswith("then Q at vdd, Q_N at vdd-0.3, then Q released, Q_N released")
    levels = dcop.sequence_levels(state, 3.6, {"vbe_ef": 0.845})
    assert [step["Q"] for step in levels] == pytest.approx([3.3, 3.3, 3.6, 3.6])
    assert [step["CLK"] for step in levels] == pytest.approx([2.755, 2.455, 2.455, 2.455])
    assert dcop.output_pairs(state, DIVIDER_PORTS) == [("Q", "Q_N")]
    assert dcop.parse_state(f"{TRANSPARENT},{HOLD_LOW} ; Q=OPEN,Q_N=Open").releases == {"Q": 1, "Q_N": 1}


@pytest.mark.parametrize("text, words", [
    (f"{TRANSPARENT},Q=open,Q_N=vdd ; {RELEASE}", "the first step releases Q"),
    (f"{TRANSPARENT},{HOLD_LOW} ; {RELEASE} ; {HOLD_HIGH}", "drives Q after its release"),
    (f"{TRANSPARENT},{HOLD_LOW} ; {RELEASE} ; {RELEASE}", "drives Q after its release"),
])
def test_released_state_garbled(text, words):
    print(f"check: the state {text!r} stops with '{words}'")
    assert words in fails(lambda: dcop.parse_state(text))


def test_states_release_the_same_ports():
    print("check: states that release different ports stop, because the cell's nets are named once")
    states = [dcop.parse_state(HELD_CLOCK_HIGH), dcop.parse_state(f"{TRANSPARENT},{HOLD_LOW} ; Q=open")]
    assert "release different sets of ports" in fails(lambda: dcop.check_states(states, DIVIDER_PORTS))
    dcop.check_states([dcop.parse_state(HELD_CLOCK_HIGH), dcop.parse_state(PASSED_CLOCK_LOW)], DIVIDER_PORTS)


@pytest.mark.parametrize("step, last", [(1, 20), (3, 60), (2, 80)])
def test_release_points(step, last):
    print(f"check: a port released in step {step} of a sweep to {last} is held through 1 ohm to the step's "
          "start, loses nine decades over it and has no source from its end")
    points = [float(word) for word in dcop.release_points(step, last).split(",")]
    pairs = dict(zip(points[0::2], points[1::2]))
    begin = (step - 1) * dcop.SEQUENCE_POINTS
    assert list(pairs) == sorted(pairs)
    assert pairs[0] == pairs[begin] == dcop.PIN_SIEMENS
    assert pairs[begin + 1] < dcop.PIN_SIEMENS and pairs[begin + 19] == pytest.approx(1e-9)
    assert pairs[begin + 20] == 0 and pairs[last] == 0
    assert dcop.written_index(("Q", "Q_N"), {"Q": step, "Q_N": step}) == begin
    assert dcop.written_index(("Q", "Q_N"), {}) == 0


def test_released_state_deck():
    print("check: a released port's source drives in_Q through a falling conductance into the cell's open_Q, "
          "and its pair is printed where it was last held and at the end")
    devices = [dcop.Device("XSQS1", "xdut.xsqs1", "open_q_n", "open_q", "xdut.sss", 1.0)]
    setup = dcop.Setup("lutra_div2_ecl", DIVIDER_PORTS, devices, dcop.probes_of(devices), [], None, None, 0,
                       "", {}, None, None)
    state = dcop.parse_state(PASSED_CLOCK_LOW)
    levels = dcop.sequence_levels(state, 3.6, {"vbe_ef": 0.845})
    run = dcop.Run(dcop.Point("hbt_typ", "res_typ", 27, 3.6), 0, 0, state.label)
    lines = dcop.deck_text(setup, run, levels, pairs=[("Q", "Q_N")], releases=state.releases).splitlines()
    assert "XDUT in_clk in_clk_n open_q open_q_n vb vcc 0 lutra_div2_ecl" in lines
    assert "BIN_Q in_q 0 V = pwl(v(step), 0, 3.300000, 20, 3.300000, 40, 3.600000, 60, 3.600000)" in lines
    [pin] = [line for line in lines if line.startswith("BPIN_Q ")]
    assert pin.startswith("BPIN_Q in_q open_q I = (v(in_q) - v(open_q)) * pwl(v(step), 0, 1.000000e+00, "
                          "40, 1.000000e+00, 41, ")
    assert pin.endswith("59, 1.000000e-09, 60, 0.000000e+00)")
    assert "dc VSTEP 0 60 1" in lines
    assert "print v(open_q)[40]" in lines and "print v(open_q)[60]" in lines and "print v(open_q)[0]" not in lines


def test_divider_states_on_the_schematic(tmp_path, capsys):
    print("check: the ECL divider schematic held with Q low and released holds it while CLK is high, and "
          "with CLK low passes on the master's value, whatever Q was before; each within 5 % of its write")
    states = [HELD_CLOCK_HIGH, PASSED_CLOCK_LOW, f"{TRANSPARENT},{HOLD_HIGH} ; {CLOCK_LOW} ; {HOLD_LOW} ; {RELEASE}"]
    result = run_dcop(tmp_path, capsys, ROOT / "cells" / "lutra_div2_ecl.spice",
                      *[word for state in states for word in ("--state", state)], bench=None)
    assert result.status == 0
    held = held_by_state(result)
    low, high, back = (held[dcop.parse_state(state).label] for state in states)
    assert low[1] < -250 and high[0] > 250 and back[1] < -250
    for values in (low, high, back):
        assert values[0] == pytest.approx(values[3], rel=0.05)
    assert set(result.figures) == set(dcop.FIGURES)


def test_divider_whose_slave_does_not_pass_fails(tmp_path, capsys):
    print("check: a divider whose slave data pair sits at VCC holds while CLK is high but leaves Q and Q_N "
          "balanced when CLK is low, which fails with one line naming the state")
    case = "div2_slave_open.spice"
    result = run_dcop(tmp_path, capsys, case, "--state", HELD_CLOCK_HIGH, bench=None)
    assert result.status == 0
    result = run_dcop(tmp_path, capsys, case, "--state", PASSED_CLOCK_LOW, bench=None)
    error = failed_run(result)
    assert "Q is not held" in error and "then Q released, Q_N released" in error
