#!/usr/bin/env python3
# margin bench: settles the IP on the 32 kb load, sweeps the hold butterflies of 500
# mismatched bitcells at three supplies, and runs the retention model in Icarus.
# signoff starts it in the project's root with SIGNOFF_DIR, _HEADER and _NETLIST set.

import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = (0.30, 0.40, 0.50)
CELLS = 500
SWEEP_STEP = 0.005
CYCLE = 30.517578e-6
SETTLE_CYCLES = 56  # sleep at cycle 2; the longest search at the sweep's set levels settles about 43 cycles later
THRESHOLD = 4
START_CODE = 0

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


def butterfly_deck(header, netlist):
    cells = "\n".join(f"xcell{n} supply supply 0 supply 0 sweep sweep q{n} qb{n} rudlow_bitcell_open" for n in range(CELLS))
    saves = "\n".join(f".save v(q{n}) v(qb{n})" for n in range(CELLS))
    runs = "\n".join(f"alter vsupply {volts}\ndc vsweep 0 {volts} {SWEEP_STEP}\nwrite butterfly{index}.raw\ndestroy all"
                     for index, volts in enumerate(SUPPLIES))
    return f"""* hold butterflies of {CELLS} bitcells
.include {header}
{open_loop(subcircuit(netlist, "rudlow_bitcell"))}
vsupply supply 0 {SUPPLIES[0]}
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


def bits(prefix, value, width):
    return "\n".join(f"a{prefix}{bit} {prefix}{bit} {'high' if value >> bit & 1 else 'low'}" for bit in range(width))


def settle_deck(header, netlist):
    parents = "\n".join(f".include {ROOT / 'spice' / name}" for name in ("rudlow_canary_core.spice", "rudlow_top.spice"))
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"""* rudlow settles on the 32 kb load
.include {header}
.include {netlist}
.include {kit_cells}
{parents}
.include {ROOT / 'benches' / 'array_load.spice'}
.param cycle={CYCLE}

* a canary's storage node holds under a femtocoulomb, so chgtol keeps long steps from
* carrying idle canaries into their other state
.options klu chgtol=1e-17

vdd vdd 0 {{vdd}}
vref vref_source 0 {{vref}}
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
* steps of at most 1 us, the controller image's tick, so that a rejected step never takes d_cosim's time back
tran 0.1u {SETTLE_CYCLES * CYCLE:.6e} 0 1u
meas tran rail avg v(vrail) from={(SETTLE_CYCLES - 2) * CYCLE:.6e} to={SETTLE_CYCLES * CYCLE:.6e}
meas tran settled_v find v(settled) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran floor_v find v(floor) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran ceiling_v find v(ceiling) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran bit0 find v(code0) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran bit1 find v(code1) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran bit2 find v(code2) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran bit3 find v(code3) at={SETTLE_CYCLES * CYCLE:.6e}
meas tran bit4 find v(code4) at={SETTLE_CYCLES * CYCLE:.6e}
.endc
.end
"""


def measured(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        fail(f"the settle run printed no {name}")
    return float(match.group(1))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist_path:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    netlist = Path(netlist_path).read_text()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    settle = run_ngspice(settle_deck(header, netlist_path), "settle")
    levels = [measured(settle, name) for name in ("settled_v", "floor_v", "ceiling_v")]
    code = sum(1 << bit for bit in range(5) if measured(settle, f"bit{bit}") > vdd / 2)
    settled = int(levels[0] > vdd / 2 and levels[1] < vdd / 2 and levels[2] < vdd / 2)
    rail_mv = measured(settle, "rail") * 1000.0
    print(f"settled = {settled}")
    print(f"code = {code}")
    print(f"rail_mv = {rail_mv:.2f}")

    run_ngspice(butterfly_deck(header, netlist), "butterfly")
    arguments = [f"+rail_mv={rail_mv:.3f}"]
    for index, volts in enumerate(SUPPLIES):
        arguments += [f"+vtc{index}={WORK / f'butterfly{index}.raw'}", f"+supply{index}={volts}"]
    model = subprocess.run(["vvp", "-n", str(ROOT / "build" / "model" / "rudlow_margin.vvp"), *arguments],
                           capture_output=True, text=True)
    print(model.stdout, end="")
    if model.returncode != 0 or "FATAL" in model.stdout + model.stderr:
        fail(f"the retention model failed: {(model.stdout + model.stderr).strip()[-400:]}")


if __name__ == "__main__":
    main()
