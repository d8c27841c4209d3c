"""Shared test fixtures"""

import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# make the package importable when pytest runs from another folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lutra import build, rules  # noqa: E402
from lutra.slices import SLICES  # noqa: E402


@dataclass
class Build:
    """One build of every slice: its output folder and what each generator run returned."""
    out: Path
    status: int
    generated: dict = field(default_factory=dict)
    placed: dict = field(default_factory=dict)

    def gds(self, name):
        return self.out / "gds" / f"{name}.gds"

    def lef(self, name):
        return self.out / "lef" / f"{name}.lef"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def kit_rule_file():
    return rules.kit_root() / rules.RULE_FILE


@pytest.fixture(scope="session")
def kit_table(kit_rule_file):
    return json.loads(kit_rule_file.read_text())["drc_rules"]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = Build(out, status=None)
    generate, place = build.generate, build.place

    # record placement and generation while the CLI runs, so that every slice is built once
    def recording_generate(name, *args, **kwargs):
        result.generated[name] = generate(name, *args, **kwargs)
        return result.generated[name]

    def recording_place(spec, *args, **kwargs):
        result.placed[spec.name] = place(spec, *args, **kwargs)
        return result.placed[spec.name]

    print(f"\nbuilding {', '.join(SLICES)} into {out}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(build, "generate", recording_generate)
        patch.setattr(build, "place", recording_place)
        result.status = build.main([*SLICES, "--out", str(out)])
    return result


def stops(kind, call):
    """Run a call that must raise kind with a one-line message, and return the message."""
    with pytest.raises(kind) as caught:
        call()
    message = str(caught.value)
    print(f"  stopped with: {message}")
    assert single_line(message)
    return message


def single_line(text):
    """True for a message that holds exactly one non-empty line."""
    return len(text.strip().splitlines()) == 1 and text.strip() != ""


def set_value(text, state, name, value):
    """Replace one printed value inside the block of one state marker."""
    head, marker, rest = text.partition(f"state {state}\n")
    assert marker, f"no state {state} in the case"
    pattern = re.compile(rf"^{re.escape(name)} = .*$", re.M)
    assert pattern.search(rest), f"no {name} in state {state}"
    return head + marker + pattern.sub(f"{name} = {value}", rest, count=1)


def failed_main(module, argv, capsys):
    """Run a bench script's main, which must exit 2 with one error line."""
    status = module.main(argv)
    error = capsys.readouterr().err
    print(f"  exit {status}, stderr: {error.strip()}")
    assert status == 2
    assert single_line(error) and error.startswith("error: ")
    return error


def patched_builds(top, patch, cells):
    """Build cells from this checkout and from a copy of lutra/ with a fault patch applied, side by side."""
    copy = top / "copy"
    shutil.copytree(ROOT / "lutra", copy / "lutra", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    print(f"\nbuilding {', '.join(cells)} with and without {patch.name}")
    runs = [subprocess.Popen([sys.executable, "-m", "lutra.build", *cells, "--out", str(out)], cwd=cwd,
                             stdout=subprocess.DEVNULL)
            for cwd, out in ((ROOT, top / "clean"), (copy, top / "patched"))]
    assert all(process.wait() == 0 for process in runs)
    return top / "clean", top / "patched"


def xor_area(first, second):
    """Area in um2 where two layouts differ, over every layer of the first."""
    one, other = db.Layout(), db.Layout()
    one.read(str(first))
    other.read(str(second))
    area = 0
    for index in one.layer_indexes():
        match = other.find_layer(one.get_info(index))
        theirs = db.Region(other.top_cell().begin_shapes_rec(match)) if match is not None else db.Region()
        area += (db.Region(one.top_cell().begin_shapes_rec(index)) ^ theirs).area()
    return area * one.dbu ** 2
