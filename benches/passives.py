#!/usr/bin/env python3
"""Bench with passives apart from the corner"""

import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vielo.toml"

# kit model files that set the resistor and capacitor corner
PATTERNS = {
    r"parameters_res_(nom|low|high)\.spice": "parameters_res_{level}.spice",
    r"parameters_cap_(nom|low|high)\.spice": "parameters_cap_{level}.spice",
    r"res_(typical|low|high)__cap_(typical|low|high)": "res_{level}__cap_{level}",
}


def bench_command(name):
    """The command of bench `name` in the project's configuration."""
    benches = tomllib.loads(CONFIG.read_text()).get("bench", [])
    found = [b for b in benches if b.get("name") == name]
    if len(found) != 1 or "command" not in found[0]:
        raise SystemExit(f"passives: no command bench named {name!r} in {CONFIG.name}")
    return found[0]["command"]


def header_with_passives(header_text, level):
    """The corner's model header with resistors and capacitors moved to `level`."""
    text = header_text
    for pattern, replacement in PATTERNS.items():
        text, count = re.subn(pattern, replacement.format(level=level), text)
        if count == 0:
            raise SystemExit(f"passives: the header names no {pattern!r}")
    return text


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("low", "high"):
        raise SystemExit("usage: passives.py low|high BENCH")
    level, bench = sys.argv[1], sys.argv[2]
    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not Path(header).is_file() or not folder:
        raise SystemExit("passives: run through signoff (SIGNOFF_HEADER, SIGNOFF_DIR)")

    # write the moved header beside the corner's own
    moved = Path(folder) / f"header_passives_{level}.spice"
    moved.write_text(header_with_passives(Path(header).read_text(), level))
    command = bench_command(bench)
    print(f"# passives: resistors and capacitors {level} on {os.environ.get('SIGNOFF_PROCESS', '?')} "
          f"transistors; bench {bench}: {command}", flush=True)

    # run the bench with it
    env = dict(os.environ, SIGNOFF_HEADER=str(moved))
    proc = subprocess.run(shlex.split(command), cwd=ROOT, env=env)
    sys.exit(proc.returncode)


if __name__ == "__main__":
    main()
