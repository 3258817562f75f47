#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# rusage lines of the log, and the figures printed from them
FIELDS = {
    "iterations": ("Total iterations", int),
    "cpu_s": ("Total analysis time (seconds)", float),
    "peak_mb": ("Maximum ngspice program size", float),
}

NUMBER = r"([-+0-9.eE]+)"


def read_usage(text):
    usage = {}
    for name, (label, kind) in FIELDS.items():
        pattern = r"\s*" + re.escape(label) + r"\s*="
        lines = [line for line in text.splitlines() if re.match(pattern, line)]
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} lines of '{label}' in the log, not 1")
        found = re.fullmatch(pattern + r"\s*" + NUMBER + r"\s*(MB\.?)?\s*", lines[0])
        if not found:
            raise ValueError(f"unreadable line: {lines[0].strip()}")
        try:
            value = kind(found.group(1))
        except ValueError:
            raise ValueError(f"unreadable number: {lines[0].strip()}") from None
        if value <= 0:
            raise ValueError(f"no work counted: {lines[0].strip()}")
        usage[name] = value
    return usage


def main():
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        sys.exit("run_usage: no log named and SIGNOFF_DIR not set")
    try:
        usage = read_usage(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        sys.exit(f"run_usage: {log}: {error}")
    print(f"iterations = {usage['iterations']}")
    print(f"cpu_s = {usage['cpu_s']:.1f}")
    print(f"peak_mb = {usage['peak_mb']:.0f}")


if __name__ == "__main__":
    main()
