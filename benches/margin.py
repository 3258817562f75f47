#!/usr/bin/env python3
# margin bench: sweeps the hold butterflies of 500 mismatched bitcells, places three fit
# supplies from a coarse survey of the first 100, runs the retention model in Icarus, and
# settles the IP on the 32 kb load.
# signoff starts it in the project's root with SIGNOFF_DIR, _HEADER, _NETLIST and _SEED set.

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# The kit gives every mismatched device its own model card, about 1 MB each, and ngspice
# expands them more slowly the more a deck holds, so the cells are swept in decks of 50.
PART_CELLS = 50
PARTS = 10
SURVEY_PARTS = 2
SURVEY_SUPPLIES = tuple(round(0.15 + 0.1 * step, 3) for step in range(8))
SURVEY_POINTS = 40
FIT_SPACING = 0.05
SWEEP_STEP = 0.005
CLIPPED_SHARE = 0.01

CYCLE = 30.517578e-6
THRESHOLD = 4
START_CODE = 0
# The longest search with start code 0: sleep is seen at cycle 4.5 and the walk reaches code 0
# at 38.5; a group failing at that first decision sends the code back to 31, from where the
# search takes three cycles a code down to code 0 and the verify seven more, at cycle 145.5.
SETTLE_CYCLES = 150

ROOT = Path.cwd()
WORK = Path(os.environ.get("SIGNOFF_DIR", "build/margin"))
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                       r"could not find a valid modelname|unable to open|no such command", re.I | re.M)


def fail(message):
    print(f"margin: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        fail(f"the netlist has no .subckt {name}")
    return match.group(0)


def open_loop(cell):
    """The bitcell with its cross-coupling cut: each inverter's gate becomes an input."""
    lines, cut = [], 0
    for line in cell.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and "fet" in line:
            if words[2] in ("q", "qb"):
                words[2] += "_in"
                cut += 1
            line = " ".join(words)
        elif words and words[0].lower() == ".subckt":
            line = line.replace("rudlow_bitcell", "rudlow_bitcell_open", 1) + " q_in qb_in q qb"
        elif words and words[0].lower().startswith(".ends"):
            line = ".ends rudlow_bitcell_open"
        lines.append(line)
    if cut != 4:
        fail(f"expected four cross-coupled gates on q and qb in rudlow_bitcell, found {cut}")
    return "\n".join(lines)


def run_ngspice(deck, name):
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (WORK / f"{name}.log").write_text(log)
    if done.returncode != 0 or LOG_ERROR.search(log):
        fail(f"ngspice failed on {name}; see {WORK / (name + '.log')}")
    return log


def part_seed(sample_seed, part):
    return 1000 * sample_seed + part


# A part's survey and fit decks differ only in their control blocks, so the kit draws the same
# mismatch for its cells in both. ngspice keeps the first seed option that it reads, so the
# part's own seed goes ahead of the header's.
def butterfly_deck(header, netlist, seed, sweeps, name):
    cells = "\n".join(f"xcell{n} supply supply 0 supply 0 sweep sweep q{n} qb{n} rudlow_bitcell_open"
                       for n in range(PART_CELLS))
    saves = "\n".join(f".save v(q{n}) v(qb{n})" for n in range(PART_CELLS))
    runs = "\n".join(f"alter vsupply {volts:.4f}\ndc vsweep 0 {volts:.4f} {step:.6f}\nwrite {name}_{index}.raw\ndestroy all"
                     for index, (volts, step) in enumerate(sweeps))
    return f"""* hold butterflies of {PART_CELLS} bitcells
.option seed={seed}
.include {header}
{open_loop(subcircuit(netlist, "rudlow_bitcell"))}
vsupply supply 0 0.5
vsweep sweep 0 0
{cells}
{saves}
.control
set num_threads=1
set filetype=ascii
{runs}
.endc
.end
"""


def sweep_parts(header, netlist, sample_seed, sweeps, name, parts):
    """Runs each part's deck; the raw file of supply j and part k is {name}{k}_{j}.raw."""
    for part in range(parts):
        run_ngspice(butterfly_deck(header, netlist, part_seed(sample_seed, part), sweeps, f"{name}{part}"),
                    f"{name}{part}")


def model_arguments(name, supplies, parts):
    arguments = [f"+supplies={len(supplies)}", f"+parts={parts}"]
    for index, volts in enumerate(supplies):
        arguments.append(f"+supply{index}={volts:.4f}")
        arguments += [f"+vtc{index}_{part}={WORK / f'{name}{part}_{index}.raw'}" for part in range(parts)]
    return arguments


def raw_values(path):
    text = path.read_text()
    if "Values:" not in text:
        fail(f"{path} has no values")
    return text[text.index("Values:"):]


def bits(prefix, value, width):
    return "\n".join(f"a{prefix}{bit} {prefix}{bit} {'high' if value >> bit & 1 else 'low'}" for bit in range(width))


def settle_deck(header, netlist, vdd):
    parents = "\n".join(f".include {ROOT / 'spice' / name}" for name in ("rudlow_canary_core.spice", "rudlow_top.spice"))
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"""* rudlow settles on the 32 kb load
.include {header}
.include {netlist}
.include {kit_cells}
{parents}
.include {ROOT / 'benches' / 'array_load.spice'}
.param cycle={CYCLE}

* a canary's storage node holds about a femtocoulomb, so chgtol at that charge keeps long
* steps from carrying idle canaries into their other state
.options klu chgtol=1e-15

* supplies ramped from zero; with the controller image in the deck the operating point
* needs gmin stepping, and the canaries are written at entry in any case
vdd vdd 0 pwl(0 0 1.5u 0 2.5u {{vdd}})
vref vref_source 0 pwl(0 0 1.5u 0 2.5u {{vref}})
rref vref_source vref 1k
vss vss 0 0

xtop vdd vss vref vrail code0 code1 code2 code3 code4 bypass canary_write
+ fail0 fail1 fail2 fail3 fail4 fail5 fail6 fail7 rudlow_top
xload vrail vss rudlow_array_load

vclock clock_source 0 pulse(0 {{vdd}} {{cycle/2}} 5n 5n {{cycle/2-5n}} {{cycle}})
rclock clock_source clock 1k
cclock clock 0 5f
vsleep sleep_source 0 pwl(0 0 {{2*cycle}} 0 {{2*cycle+5n}} {{vdd}})
rsleep sleep_source sleep 1k
vreset reset_source 0 pwl(0 0 {{cycle/4}} 0 {{cycle/4+5n}} {{vdd}})
rreset reset_source reset_n 1k

ain [clock reset_n sleep fail0 fail1 fail2 fail3 fail4 fail5 fail6 fail7]
+ [clock_d reset_d sleep_d fail_d0 fail_d1 fail_d2 fail_d3 fail_d4 fail_d5 fail_d6 fail_d7] to_logic
{bits("threshold_d", THRESHOLD, 3)}
{bits("start_d", START_CODE, 5)}
.model high d_pullup
.model low d_pulldown
actrl [clock_d reset_d sleep_d threshold_d2 threshold_d1 threshold_d0 start_d4 start_d3 start_d2 start_d1 start_d0
+ fail_d7 fail_d6 fail_d5 fail_d4 fail_d3 fail_d2 fail_d1 fail_d0]
+ [code_d4 code_d3 code_d2 code_d1 code_d0 bypass_d write_d settled_d floor_d ceiling_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{ROOT / 'build' / 'rtl' / 'rudlow_ctrl.vvp'}"]
aout [code_d4 code_d3 code_d2 code_d1 code_d0 bypass_d write_d settled_d floor_d ceiling_d]
+ [code_drive4 code_drive3 code_drive2 code_drive1 code_drive0 bypass_drive write_drive settled floor ceiling] to_analog
rcode0 code_drive0 code0 1k
rcode1 code_drive1 code1 1k
rcode2 code_drive2 code2 1k
rcode3 code_drive3 code3 1k
rcode4 code_drive4 code4 1k
rbypass bypass_drive bypass 1k
rwrite write_drive canary_write 1k
rsettled settled 0 1meg
rfloor floor 0 1meg
rceiling ceiling 0 1meg

.model to_logic adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n)

.control
set num_threads=1
save v(vrail) v(settled) v(floor) v(ceiling) v(code0) v(code1) v(code2) v(code3) v(code4)
* the run ends where settled rises, or after the longest search
stop when v(settled) > {0.75 * vdd:.4f}
* steps of at most 1 us, the controller image's tick, so that a rejected step never takes d_cosim's time back
tran 0.1u {SETTLE_CYCLES * CYCLE:.6e} 0 1u uic
rusage all
let last = length(time) - 1
let end_time = time[last]
let window_start = end_time - {2 * CYCLE:.6e}
meas tran rail avg v(vrail) from=$&window_start to=$&end_time
let settled_v = v(settled)[last]
let floor_v = v(floor)[last]
let ceiling_v = v(ceiling)[last]
let bit0 = v(code0)[last]
let bit1 = v(code1)[last]
let bit2 = v(code2)[last]
let bit3 = v(code3)[last]
let bit4 = v(code4)[last]
print end_time
print settled_v
print floor_v
print ceiling_v
print bit0
print bit1
print bit2
print bit3
print bit4
.endc
.end
"""


def measured(log, name, source="the settle run"):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        fail(f"{source} printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        fail(f"{source} printed {name} = {match.group(1)}")


def settled_rail(log, vdd):
    """Code, cycles and rail in mV where the settle run ended; fails unless settled is high and
    floor and ceiling are low there."""
    settled, floor, ceiling = (measured(log, name) > vdd / 2 for name in ("settled_v", "floor_v", "ceiling_v"))
    code = sum(1 << bit for bit in range(5) if measured(log, f"bit{bit}") > vdd / 2)
    cycles = measured(log, "end_time") / CYCLE
    rail_mv = measured(log, "rail") * 1000.0
    if not settled:
        fail(f"the controller had not raised settled after {cycles:.0f} cycles (code {code}), "
             f"so its rail of {rail_mv:.1f} mV is not a settled rail")
    if floor or ceiling:
        fail(f"the controller parked with {'floor' if floor else 'ceiling'} at code {code}, "
             f"so its rail of {rail_mv:.1f} mV is not a settled rail")
    return code, cycles, rail_mv


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def survey_sweeps():
    return [(volts, volts / SURVEY_POINTS) for volts in SURVEY_SUPPLIES]


def read_survey(text, supplies):
    """Rows of (volts, mean, sigma, clipped, lobes) from the model's survey lines, one for each supply."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "survey":
            continue
        try:
            if len(words) != 6:
                raise ValueError
            rows.append((int(words[1]) / 1000.0, float(words[2]) / 1000.0, float(words[3]) / 1000.0,
                         int(words[4]), int(words[5])))
        except ValueError:
            fail(f"unreadable survey line: {line.strip()}")
    if [round(row[0], 3) for row in rows] != [round(volts, 3) for volts in supplies]:
        fail(f"the survey gave {len(rows)} supplies for {len(supplies)} swept")
    return rows


def choose_supplies(rows, target):
    """The lowest survey supply from which no supply has more than 1% of lobes clipped at zero,
    the supply at which the survey's mean over sigma reaches the model's tail ratio (target),
    and three fit supplies about that estimate, none below the clip-free supply."""
    if len(rows) < 2:
        fail("the survey needs at least two supplies")
    rows = sorted(rows)
    for volts, mean, sigma, clipped, lobes in rows:
        if lobes <= 0 or not 0 <= clipped <= lobes or not math.isfinite(mean) or not sigma > 0.0:
            fail(f"the survey at {volts:.3f} V has {clipped} of {lobes} lobes clipped, mean {mean}, sigma {sigma}")
    if any(later[0] - earlier[0] < 1e-6 for earlier, later in zip(rows, rows[1:])):
        fail("the survey repeats a supply")

    # clip-free supplies
    first = len(rows)
    while first > 0 and rows[first - 1][3] <= CLIPPED_SHARE * rows[first - 1][4]:
        first -= 1
    if first == len(rows):
        fail(f"more than {CLIPPED_SHARE:.0%} of lobes are clipped at zero even at {rows[-1][0]:.3f} V")
    clip_free = rows[first][0]

    # tail estimate
    ratios = [row[1] / row[2] for row in rows]
    estimate = None
    for index in range(first, len(rows)):
        if ratios[index] >= target:
            if index == first:
                estimate = clip_free
            else:
                below, above = rows[index - 1][0], rows[index][0]
                share = (target - ratios[index - 1]) / (ratios[index] - ratios[index - 1])
                estimate = below + share * (above - below)
            break
    if estimate is None:
        fail(f"the tail lies above the survey's highest supply, {rows[-1][0]:.3f} V "
             f"(mean {ratios[-1]:.2f} sigma there, {target:.2f} needed)")

    low = max(round(estimate / SWEEP_STEP) * SWEEP_STEP - FIT_SPACING, clip_free)
    supplies = tuple(round(low + step * FIT_SPACING, 4) for step in range(3))
    return clip_free, estimate, supplies


def run_model(arguments):
    model = subprocess.run(["vvp", "-n", str(ROOT / "build" / "model" / "rudlow_margin.vvp"), *arguments],
                           capture_output=True, text=True)
    output = model.stdout + model.stderr
    if model.returncode != 0 or "FATAL" in output:
        fail(f"the retention model failed: {output.strip()[-400:]}")
    return model.stdout


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    try:
        seed = int(os.environ["SIGNOFF_SEED"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_SEED and SIGNOFF_VDD must be set to numbers")
    if not header or not netlist_path:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    netlist = Path(netlist_path).read_text()

    # survey
    sweeps = survey_sweeps()
    sweep_parts(header, netlist, seed, sweeps, "survey", SURVEY_PARTS)
    if re.search(r"(?i)MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text()) and \
            raw_values(WORK / "survey0_0.raw") == raw_values(WORK / "survey1_0.raw"):
        fail("two parts drew the same mismatch, so their seeds did not take")
    survey = run_model(["+survey", *model_arguments("survey", SURVEY_SUPPLIES, SURVEY_PARTS)])
    (WORK / "survey.txt").write_text(survey)
    target = measured(survey, "tail_ratio", "the retention model")
    clip_free, estimate, supplies = choose_supplies(read_survey(survey, SURVEY_SUPPLIES), target)
    print(f"clip_free_mv = {clip_free * 1000.0:.0f}")
    print(f"tail_estimate_mv = {estimate * 1000.0:.1f}")
    survey_cpu = cpu_seconds()

    # fit and tail
    sweep_parts(header, netlist, seed, [(volts, SWEEP_STEP) for volts in supplies], "fit", PARTS)
    fit = run_model(model_arguments("fit", supplies, PARTS))
    print(fit, end="")
    tail_mv = measured(fit, "tail_mv", "the retention model")
    fit_cpu = cpu_seconds()

    # settle
    code, cycles, rail_mv = settled_rail(run_ngspice(settle_deck(header, netlist_path, vdd), "settle"), vdd)
    print("settled = 1")
    print(f"code = {code}")
    print(f"settle_cycles = {cycles:.1f}")
    print(f"rail_mv = {rail_mv:.2f}")
    print(f"margin_mv = {rail_mv - tail_mv:.2f}")

    # own and children's use, ngspice and Icarus being children
    total_cpu = cpu_seconds()
    print(f"survey_cpu_s = {survey_cpu:.0f}")
    print(f"fit_cpu_s = {fit_cpu - survey_cpu:.0f}")
    print(f"settle_cpu_s = {total_cpu - fit_cpu:.0f}")
    print(f"cpu_s = {total_cpu:.0f}")
    peak = max(resource.getrusage(who).ru_maxrss for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"peak_mb = {peak / 1024.0:.0f}")


if __name__ == "__main__":
    main()
