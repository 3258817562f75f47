import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "run_usage.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments, directory=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=60)


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines())


def test_known_log():
    done = run(CASES / "usage_known.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"iterations": "41512", "cpu_s": "1164.2", "peak_mb": "2450"}


def test_run_log_in_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "usage_known.txt").read_text())
    done = run(directory=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["iterations"] == "41512"


@pytest.mark.parametrize("name", ["usage_garbled.txt", "usage_missing.txt",
                                  "usage_zero.txt", "no_such.txt"])
def test_bad_log_fails(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "iterations" not in done.stdout
    assert "run_usage:" in done.stderr


def test_two_counts_fail_in_either_order(tmp_path):
    known = (CASES / "usage_known.txt").read_text()
    other = known.replace("Total iterations = 41512", "Total iterations = 38278")
    for first, second in ((known, other), (other, known)):
        log = tmp_path / "run.log"
        log.write_text(first + second)
        done = run(log)
        assert done.returncode != 0
        assert done.stdout == ""


def test_no_log_named_fails(tmp_path):
    done = run()
    assert done.returncode != 0
    done = run(directory=tmp_path)
    assert done.returncode != 0
    assert "run.log" in done.stderr
