from pathlib import Path

import numpy as np
import pytest

from stub_bench import run_on_stub

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "release_core_stub.spice"
# off the sweep's 5 mV grid, so each set's failure voltage reads as the grid point under it
LEVELS = [0.5225 + 0.04 * k for k in range(8)]
GATES = [0.10 + 0.04 * k for k in range(8)]
FAST = 2e-6
SLOW = 2e-7


def stub_text(rates, broken=False):
    text = STUB.read_text()
    for k, rate in enumerate(rates):
        old = "* 2e-6 * (1 - v(state%d))" % k
        assert old in text
        text = text.replace(old, "* %g * (1 - v(state%d))" % (rate, k))
    gates = "\n".join("vvctrl%d vctrl%d vss %g" % (k, k, GATES[k]) for k in range(8))
    text = text.replace(".ends rudlow_canary_core", gates + "\n.ends rudlow_canary_core", 1)
    if broken:
        text = text.replace("+ senseb0 senseb1", "+ senseb1")
    return text


def run(tmp_path, levels=LEVELS, rates=(FAST,) * 8, broken=False):
    stub = tmp_path / "stub.spice"
    stub.write_text(stub_text(rates, broken))
    return run_on_stub(tmp_path, "canary_sweep.sp", stub, levels, (0,) * 8)


def test_known_failure_voltages_and_gates(tmp_path):
    figures = run(tmp_path)
    for k, level in enumerate(LEVELS):
        assert abs(figures["vfail%d_mv" % k] - (1000 * level - 2.5)) < 0.5
        assert abs(figures["vctrl%d_mv" % k] - 1000 * GATES[k]) < 0.5


def test_flip_time_from_the_set_outputs(tmp_path):
    # the rail crosses the failure voltage about 0.1 us into its 1 us step and settles through
    # 2 kOhm onto 20 pF; the stand-in set's state rises as 1 - exp(-t rate / 1 pF), so it reads
    # failed ln 2 times 0.5 us later at the fast rate and ln 2 times 5 us later at the slow one
    rates = [FAST] * 8
    rates[3] = SLOW
    figures = run(tmp_path, rates=rates)
    for k in range(8):
        expected = 3.8 if k == 3 else 0.6
        assert abs(figures["tflip%d_us" % k] - expected) < 0.3
    assert figures["tflip_worst_us"] == figures["tflip3_us"]


@pytest.mark.parametrize("slow", [1, 6])
def test_worst_flip_is_the_slowest_set(tmp_path, slow):
    rates = [FAST] * 8
    rates[slow] = SLOW
    figures = run(tmp_path, rates=rates)
    others = [figures["tflip%d_us" % k] for k in range(8) if k != slow]
    assert figures["tflip_worst_us"] == figures["tflip%d_us" % slow]
    assert figures["tflip_worst_us"] > 2 * max(others)


def test_linearity_is_the_worst_distance_from_the_fitted_line(tmp_path):
    levels = list(LEVELS)
    levels[5] += 0.02
    figures = run(tmp_path, levels=levels)
    gates = np.array([figures["vctrl%d_mv" % k] for k in range(8)])
    fails = np.array([figures["vfail%d_mv" % k] for k in range(8)])
    slope, offset = np.polyfit(gates, fails, 1)
    expected = np.max(np.abs(fails - slope * gates - offset))
    assert expected > 10
    assert abs(figures["linearity_mv"] - expected) < 0.05


def test_broken_core_gives_no_figure(tmp_path):
    figures = run(tmp_path, broken=True)
    assert "linearity_mv" not in figures


def test_set_that_never_fails_gives_no_linearity(tmp_path):
    levels = list(LEVELS)
    levels[2] = 0.2
    figures = run(tmp_path, levels=levels)
    assert "vfail2_mv" not in figures
    assert "linearity_mv" not in figures
    assert abs(figures["vfail3_mv"] - (1000 * LEVELS[3] - 2.5)) < 0.5
