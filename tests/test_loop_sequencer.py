import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "loop_sequencer.sv", ROOT / "tests" / "loop" / "sequencer_tb.sv"]


class WrongFigure(AssertionError):
    pass


# settled, code and errors of each case
CASES = [
    ("clean0", 1, 12, 0),
    ("clean1", 1, 12, 0),
    ("flip_first", 1, 12, 1),
    ("flip_last", 1, 12, 1),
    ("row_x", 1, 12, 16),
    ("second_tick", 1, 12, 0),
    ("third_tick", 1, 12, 256),
    ("floor", 0, 12, 0),
    ("ceiling", 0, 12, 0),
    ("not_below", 0, 12, 0),
    ("outside_group", 0, 12, 0),
    ("code_moves", 0, 12, 0),
    ("group_fails", 0, 12, 0),
    ("steady_fail", 0, 12, 0),
]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    target = tmp_path_factory.mktemp("loop") / "sequencer_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def run_case(image, name):
    done = subprocess.run(["vvp", "-n", str(image), f"+case={name}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "bench: done" in done.stdout, done.stdout + done.stderr
    lines = re.findall(r"^(settled|code|errors) = (.*)$", done.stdout, re.MULTILINE)
    figures = dict(lines)
    assert len(figures) == len(lines), done.stdout
    return figures, done.stdout


@pytest.mark.parametrize("name, settled, code, errors", CASES)
def test_sequencer_figures(image, name, settled, code, errors):
    figures, output = run_case(image, name)
    assert sorted(figures) == ["code", "errors", "settled"], output
    expected = {"settled": str(settled), "code": str(code), "errors": str(errors)}
    if figures != expected:
        raise WrongFigure(f"{name}: {figures}, expected {expected}")


def test_pattern_x_gives_no_figures(image):
    figures, output = run_case(image, "pattern_x")
    assert figures == {}, output
    assert "no pattern run" in output


def test_unknown_case_is_refused(image):
    done = subprocess.run(["vvp", "-n", str(image), "+case=none"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
