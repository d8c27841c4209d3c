"""Build and LEF tests"""

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, single_line
from lutra import build
from lutra.slices import SLICES

HEIGHT = "50.400"
WIDTH_STEP = 0.96


def failed_build(argv, out, capsys):
    status = build.main([*argv, "--out", str(out)])
    error = capsys.readouterr().err
    print(f"  exit {status}, stderr: {error.strip()}")
    assert status == 2
    assert single_line(error) and error.startswith("error: ")
    assert not list(out.rglob("*.gds")) and not list(out.rglob("*.part"))
    return error


# stops
def test_unknown_cell(tmp_path, capsys):
    print("check: an unknown cell exits 2 with one line naming it and writes no GDS")
    error = failed_build(["lutra_nope"], tmp_path, capsys)
    assert "lutra_nope" in error


def test_unset_pdk_root(tmp_path, capsys, monkeypatch):
    print("check: an unset PDK_ROOT exits 2 with one line and writes no GDS")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    error = failed_build(["lutra_gap"], tmp_path, capsys)
    assert "PDK_ROOT" in error


# repeatability
def test_full_build(built):
    print("check: the build of every slice exits 0 and writes its GDS and LEF")
    assert built.status == 0
    for name in SLICES:
        assert built.gds(name).stat().st_size > 0
        assert built.lef(name).stat().st_size > 0


@pytest.fixture(scope="session")
def alone(tmp_path_factory):
    """Build one slice by itself in a fresh process, once for each name and hash seed."""
    folders = {}

    def run(name, seed):
        if (name, seed) not in folders:
            out = tmp_path_factory.mktemp(f"{name}_{seed}")
            environment = dict(os.environ, PYTHONHASHSEED=str(seed))
            done = subprocess.run([sys.executable, "-m", "lutra.build", name, "--out", str(out)],
                                  cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
            assert done.returncode == 0, done.stderr
            folders[name, seed] = out
        return folders[name, seed]
    return run


@pytest.mark.parametrize("name", ["lutra_buf_x1", "lutra_gap"])
def test_repeat_build(name, alone):
    print(f"check: two builds of {name} in fresh processes with other hash seeds give byte-identical GDS and LEF")
    first, second = alone(name, 1), alone(name, 2)
    assert (first / "gds" / f"{name}.gds").read_bytes() == (second / "gds" / f"{name}.gds").read_bytes()
    assert (first / "lef" / f"{name}.lef").read_text() == (second / "lef" / f"{name}.lef").read_text()


@pytest.mark.parametrize("name", ["lutra_buf_x1", "lutra_gap"])
def test_build_alone_matches_full_build(name, alone, built):
    print(f"check: {name} built alone gives the same GDS bytes and LEF as in the build of every slice")
    folder = alone(name, 1)
    assert (folder / "lef" / f"{name}.lef").read_text() == built.lef(name).read_text()
    assert (folder / "gds" / f"{name}.gds").read_bytes() == built.gds(name).read_bytes()


# LEF outline
@pytest.mark.parametrize("name", list(SLICES))
def test_lef_outline(name, built):
    print(f"check: the LEF of {name} is CLASS BLOCK, {HEIGHT} um high and a multiple of {WIDTH_STEP} um wide")
    text = built.lef(name).read_text()
    assert re.search(r"^\s*CLASS BLOCK ;$", text, re.M)
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;$", text, re.M)
    assert size, "no SIZE line"
    width, height = size.groups()
    print(f"  SIZE {width} BY {height}")
    assert height == HEIGHT
    steps = float(width) / WIDTH_STEP
    assert steps >= 1 and abs(steps - round(steps)) < 1e-6
    assert float(width) == pytest.approx(built.generated[name][-1]["width_um"])


def test_builds_side_by_side(tmp_path):
    print("check: six builds at once, as the fault copies of a sign-off run start them, all succeed")
    command = [sys.executable, "-m", "lutra.build", "lutra_bias"]
    runs = [subprocess.Popen(command + ["--out", str(tmp_path / f"run{index}")], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for index in range(6)]
    outputs = [run.communicate()[0] for run in runs]
    for index, (run, output) in enumerate(zip(runs, outputs)):
        print(f"  run {index}: exit {run.returncode}")
        assert run.returncode == 0, output
    assert len({(tmp_path / f"run{index}" / "gds" / "lutra_bias.gds").read_bytes() for index in range(6)}) == 1


# planted faults
@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_exactly(patch):
    print(f"check: {patch.name} applies to the sources as they stand, with no offset or fuzz")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
