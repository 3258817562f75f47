import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402

CASES = ROOT / "tests" / "cases"


def vvp(image, *arguments):
    return subprocess.run(["vvp", "-n", str(ROOT / "build" / image), *arguments], cwd=ROOT, capture_output=True, text=True)


def test_retention_known_answers():
    done = vvp("model/retention_tb.vvp")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "0 failed" in done.stdout


@pytest.mark.parametrize("name", ["butterfly_truncated.raw", "butterfly_garbled.raw", "butterfly_wrong_node.raw",
                                  "butterfly_no_header.raw", "no_such_file.raw"])
def test_margin_model_refuses_bad_input(name):
    good = CASES / "butterfly_known.raw"
    done = vvp("model/rudlow_margin.vvp", f"+vtc0={CASES / name}", "+supply0=0.3", f"+vtc1={good}", "+supply1=0.4",
               f"+vtc2={good}", "+supply2=0.5", "+rail_mv=500")
    assert done.returncode != 0
    assert "margin_mv" not in done.stdout


def test_margin_model_needs_every_supply():
    good = CASES / "butterfly_known.raw"
    done = vvp("model/rudlow_margin.vvp", f"+vtc0={good}", "+supply0=0.3", f"+vtc1={good}", "+supply1=0.4")
    assert done.returncode != 0


def test_open_loop_cuts_the_cross_coupling():
    cell = margin.subcircuit((ROOT / "spice" / "rudlow_bitcell.spice").read_text(), "rudlow_bitcell")
    opened = margin.open_loop(cell)
    assert ".subckt rudlow_bitcell_open bl blb wl vrail vss q_in qb_in q qb" in opened
    gates = [line.split()[2] for line in opened.split("\n") if line.startswith("xp")]
    assert sorted(gates) == ["q_in", "q_in", "qb_in", "qb_in", "wl", "wl"]


def test_open_loop_refuses_renamed_nodes():
    cell = margin.subcircuit((ROOT / "spice" / "rudlow_bitcell.spice").read_text(), "rudlow_bitcell")
    with pytest.raises(SystemExit):
        margin.open_loop(cell.replace(" qb ", " qbar "))


def test_settle_figures_must_be_printed():
    assert margin.measured("rail = 4.2e-01\n", "rail") == pytest.approx(0.42)
    with pytest.raises(SystemExit):
        margin.measured("rail = 4.2e-01\n", "bit0")


SUPPLY_GRID = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)


def survey_rows(sigma, supplies=SUPPLY_GRID, lobes=1000):
    """Lobes with mean 0.4 (v - 0.1) and a fixed sigma, clipped where a normal lobe falls below zero."""
    rows = []
    for volts in supplies:
        mean = 0.4 * (volts - 0.1)
        clipped = round(lobes * 0.5 * math.erfc(mean / sigma / math.sqrt(2.0)))
        rows.append((volts, mean, sigma, clipped, lobes))
    return rows


# the retention model's known tail, 0.1 + sqrt(2) 0.01 3.6198743 / 0.4, in mean over sigma
TAIL_RATIO = math.sqrt(2.0) * 3.6198743


def test_tail_ratio_matches_the_model():
    done = vvp("model/rudlow_margin.vvp", "+survey", "+supplies=1", "+supply0=0.4", f"+vtc0={CASES / 'butterfly_known.raw'}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert margin.measured(done.stdout, "tail_ratio") == pytest.approx(TAIL_RATIO, abs=1e-5)


@pytest.mark.parametrize("sigma, estimate, supplies", [(0.01, 0.227982, (0.20, 0.25, 0.30)),
                                                        (0.02, 0.355964, (0.305, 0.355, 0.405))])
def test_supplies_follow_the_tail(sigma, estimate, supplies):
    clip_free, found, chosen = margin.choose_supplies(survey_rows(sigma), TAIL_RATIO)
    assert found == pytest.approx(estimate, abs=5e-4)
    assert chosen == pytest.approx(supplies, abs=1e-9)
    assert clip_free == pytest.approx(0.20 if sigma == 0.01 else 0.25)


def test_supplies_do_not_depend_on_row_order():
    rows = survey_rows(0.01, margin.SURVEY_SUPPLIES)
    assert margin.choose_supplies(rows[::-1], TAIL_RATIO) == margin.choose_supplies(rows, TAIL_RATIO)


def clipping(counts):
    rows = survey_rows(0.01, supplies=(0.15, 0.20, 0.25, 0.30, 0.35))
    return [(volts, mean, sigma, count, lobes) for (volts, mean, sigma, _, lobes), count in zip(rows, counts)]


@pytest.mark.parametrize("counts, clip_free", [((30, 10, 0, 0, 0), 0.20),
                                               ((30, 11, 9, 0, 0), 0.25),
                                               ((30, 9, 11, 0, 0), 0.30),
                                               ((9, 30, 11, 0, 0), 0.30)])
def test_clip_free_supply_has_no_clipping_above_it(counts, clip_free):
    found, _, chosen = margin.choose_supplies(clipping(counts), TAIL_RATIO)
    assert found == pytest.approx(clip_free)
    assert min(chosen) >= clip_free - 1e-9


@pytest.mark.parametrize("rows", [[], clipping((30, 30, 30, 30, 11)),
                                  [(0.2, 0.04, 0.0, 0, 1000), (0.3, 0.08, 0.01, 0, 1000)],
                                  [(0.2, 0.04, 0.01, 0, 0), (0.3, 0.08, 0.01, 0, 1000)],
                                  [(0.2, 0.04, 0.01, 0, 1000), (0.2, 0.04, 0.01, 0, 1000)],
                                  [(0.2, float("nan"), 0.01, 0, 1000), (0.3, 0.08, 0.01, 0, 1000)],
                                  survey_rows(0.01, supplies=(0.15, 0.20))])
def test_choice_refuses_a_bad_survey(rows):
    # no supplies, clipping at the top, zero sigma, no lobes, a repeated supply, nan, a tail above the survey
    with pytest.raises(SystemExit):
        margin.choose_supplies(rows, TAIL_RATIO)


def test_survey_lines_are_read_whole():
    text = "survey 150 20.000 10.000 12 1000\nsurvey 200 40.000 10.000 0 1000\n"
    assert margin.read_survey(text, (0.15, 0.20))[1] == pytest.approx((0.2, 0.04, 0.01, 0, 1000))
    for bad in (text.replace("12 1000", "12"), text.replace("40.000", "4O.000"), text.replace("survey 200", "survey 250"),
                text.splitlines()[0]):
        with pytest.raises(SystemExit):
            margin.read_survey(bad, (0.15, 0.20))


SETTLE_LOG = "rail = 6.5e-01 from=1e-3 to=1.06e-3\nend_time = 1.5259e-03\nsettled_v = 1.8\nfloor_v = 0\nceiling_v = 0\n" \
             "bit0 = 1.8\nbit1 = 0\nbit2 = 1.8\nbit3 = 0\nbit4 = 1.8\n"


def test_settled_rail_known_answer():
    code, cycles, rail_mv = margin.settled_rail(SETTLE_LOG, 1.8)
    assert (code, round(cycles), rail_mv) == (21, 50, pytest.approx(650.0))


@pytest.mark.parametrize("change", [("settled_v = 1.8", "settled_v = 0"), ("floor_v = 0", "floor_v = 1.8"),
                                    ("ceiling_v = 0", "ceiling_v = 1.8"), ("rail = 6.5e-01", "rail = nan?"),
                                    ("bit3 = 0\n", "")])
def test_unsettled_rail_is_refused(change):
    with pytest.raises(SystemExit):
        margin.settled_rail(SETTLE_LOG.replace(*change), 1.8)


@pytest.mark.parametrize("position", [0, 2])
def test_margin_model_refuses_clipped_fit_supply(position):
    files = [CASES / "butterfly_known.raw"] * 3
    files[position] = CASES / "butterfly_clipped.raw"
    arguments = [f"+vtc{index}={path}" for index, path in enumerate(files)]
    done = vvp("model/rudlow_margin.vvp", *arguments, "+supply0=0.3", "+supply1=0.4", "+supply2=0.5")
    assert done.returncode != 0
    assert "clipped at zero" in done.stdout + done.stderr
    assert "tail_mv" not in done.stdout


def test_margin_model_adds_parts_and_needs_every_one():
    good, clipped = CASES / "butterfly_known.raw", CASES / "butterfly_clipped.raw"
    done = vvp("model/rudlow_margin.vvp", "+survey", "+supplies=1", "+parts=2", "+supply0=0.4",
               f"+vtc0_0={good}", f"+vtc0_1={clipped}")
    assert done.returncode == 0, done.stdout + done.stderr
    # two cells of the known file and four of the clipped one, one lobe lost
    assert done.stdout.split()[:2] == ["survey", "400"]
    assert done.stdout.split()[4:6] == ["1", "12"]
    done = vvp("model/rudlow_margin.vvp", "+survey", "+supplies=1", "+parts=2", "+supply0=0.4", f"+vtc0_0={good}")
    assert done.returncode != 0


def test_part_decks_draw_their_own_mismatch():
    netlist = (ROOT / "spice" / "rudlow_bitcell.spice").read_text()
    seeds = set()
    for sample in (1, 2):
        for part in range(margin.PARTS):
            deck = margin.butterfly_deck("header.spice", netlist, margin.part_seed(sample, part), [(0.4, 0.005)], "fit")
            lines = deck.splitlines()
            # ngspice keeps the first seed option, so it must come ahead of the header's
            assert lines.index(f".option seed={margin.part_seed(sample, part)}") < lines.index(".include header.spice")
            assert sum(line.startswith("xcell") for line in lines) == margin.PART_CELLS
            seeds.add(margin.part_seed(sample, part))
    assert len(seeds) == 2 * margin.PARTS
    assert margin.PARTS * margin.PART_CELLS == 500
