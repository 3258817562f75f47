import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_on_stub(tmp_path, bench, stub, levels, kicks):
    """Runs a bench deck of benches/ on a stand-in core, each set failing under its level, and
    returns the figures that it prints."""
    deck = (ROOT / "benches" / bench).read_text()
    deck = re.sub(r"^\.include .*$", "", deck, flags=re.M)
    values = " ".join("vf%d=%g kick%d=%g" % (k, levels[k], k, kicks[k]) for k in range(8))
    deck = deck.replace(".param vdd=", ".include %s\n.param %s\n.param vdd=" % (stub, values), 1)
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M):
        figures[name] = float(value)
    return figures
