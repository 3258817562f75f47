from pathlib import Path

import pytest

from stub_bench import run_on_stub

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "release_core_stub.spice"
LEVELS = [0.50 + 0.04 * k for k in range(8)]


def run(tmp_path, levels=LEVELS, kicks=(0,) * 8, stub=STUB):
    return run_on_stub(tmp_path, "release.sp", stub, levels, kicks)


def test_known_failure_voltages_and_no_failure(tmp_path):
    figures = run(tmp_path)
    for k, level in enumerate(LEVELS):
        assert abs(figures["vfail%d_mv" % k] - 1000 * level) < 3
        assert abs(figures["margin%d_mv" % k] - 40) < 1
    assert figures["code31_failed"] == 0
    assert figures["failed_sets"] == 0


@pytest.mark.parametrize("kicked", [2, 5])
def test_set_kicked_at_its_own_release(tmp_path, kicked):
    kicks = [0.06 if k == kicked else 0 for k in range(8)]
    figures = run(tmp_path, kicks=kicks)
    assert figures["code31_failed"] == 0
    assert abs(figures["vfail%d_mv" % kicked] - 1000 * LEVELS[kicked]) < 3
    assert figures["failed_sets"] == 1


def test_kick_too_small_for_the_margin(tmp_path):
    figures = run(tmp_path, kicks=[0.03] * 8)
    assert figures["failed_sets"] == 0


def test_failure_at_code_31(tmp_path):
    figures = run(tmp_path, kicks=[0, 0, 0, 0.5, 0, 0, 0.3, 0])
    assert figures["code31_failed"] == 2
    assert figures["failed_sets"] == 2


def test_set_that_never_fails_gives_no_figure(tmp_path):
    levels = list(LEVELS)
    levels[2] = 0.2
    figures = run(tmp_path, levels=levels)
    assert "failed_sets" not in figures


def test_broken_core_gives_no_figure(tmp_path):
    stub = tmp_path / "stub.spice"
    stub.write_text(STUB.read_text().replace("+ senseb0 senseb1", "+ senseb1"))
    figures = run(tmp_path, stub=stub)
    assert "failed_sets" not in figures
