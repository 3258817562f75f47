"""The implant enclosure check (layout/implant_check.py) on small cases with known answers,
on missing and garbled files, and on the drawn canary core."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "python3")  # the interpreter that has klayout.db
CHECK = ROOT / "layout" / "implant_check.py"


def check(path):
    done = subprocess.run([PYTHON, str(CHECK), str(path)], capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout.splitlines()


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("implant")
    subprocess.run([PYTHON, str(ROOT / "tests" / "cases" / "make_implant_cases.py"),
                    str(folder)], check=True, timeout=120)
    return folder


@pytest.mark.parametrize("name", ["clean", "butting"])
def test_enclosed_by_the_bar(cases, name):
    assert check(cases / (name + ".gds")) == (0, ["0 violations"])


@pytest.mark.parametrize("name, line", [
    ("p_left_0100", "psd.5b at (0.000, 0.205): enclosure 0.100 um, under 0.125"),
    ("p_right_0060", "psd.5b at (1.000, 0.205): enclosure 0.060 um, under 0.125"),
    ("n_top_0120", "nsd.5a at (3.500, 0.420): enclosure 0.120 um, under 0.125"),
    ("p_diff_bottom_0100", "psd.5a at (3.500, 0.000): enclosure 0.100 um, under 0.125"),
    ("n_tap_right_0090", "nsd.5b at (1.000, 0.205): enclosure 0.090 um, under 0.125"),
    ("flush_in_child", "psd.5b at (10.000, 20.205): enclosure 0.000 um, under 0.125"),
])
def test_one_edge_short(cases, name, line):
    assert check(cases / (name + ".gds")) == (1, [line, "1 violations"])


@pytest.mark.parametrize("name", ["garbled.gds", "no_implant.gds", "missing.gds"])
def test_unreadable_input_fails(cases, name):
    code, lines = check(cases / name)
    assert code == 2 and not any("violations" in line for line in lines)


def test_drawn_core():
    gds = ROOT / "build" / "gds" / "rudlow_canary_core.gds"
    assert gds.exists(), "run make first"
    assert check(gds) == (0, ["0 violations"])


def test_planted_flush_tap(tmp_path):
    # the layout script, copied with tests/faults/tap_flush_layout.patch applied
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "rudlow_canary_core.py").write_text(
        (ROOT / "layout" / "rudlow_canary_core.py").read_text())
    patch = ROOT / "tests" / "faults" / "tap_flush_layout.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True,
                   timeout=60)
    gds = tmp_path / "core.gds"
    subprocess.run([PYTHON, str(tmp_path / "layout" / "rudlow_canary_core.py"), str(gds)],
                   check=True, timeout=300)
    code, lines = check(gds)
    assert code == 1
    assert lines[-1] == "10 violations"
    assert "psd.5b at (0.000, 37.850): enclosure 0.000 um, under 0.125" in lines
