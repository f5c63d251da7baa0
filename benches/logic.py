#!/usr/bin/env python3
"""Control logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
ERROR = re.compile(r"VVP ERROR|^ERROR|\$fatal|: error:", re.IGNORECASE)


class RunFailed(Exception):
    pass


def run(command, folder):
    """Run one command, echo its output as it comes and return the lines."""
    print("logic:", " ".join(str(part) for part in command), flush=True)
    process = subprocess.Popen([str(part) for part in command], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        print(line, flush=True)
    if process.wait() != 0:
        raise RunFailed(f"{command[0]} exited with {process.returncode}")
    errors = [line for line in lines if ERROR.search(line)]
    if errors:
        raise RunFailed(f"{command[0]} reported: {errors[0]}")
    return lines


def figures(lines, names):
    """The figures named, each printed exactly once."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RunFailed(f"'{match.group(1)}' printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFailed(f"no line for {', '.join(missing)}")
    return found


def simulate(folder, top, sources):
    """Compile one top with Icarus and run it."""
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", top, *sources], folder)
    return run(["vvp", "-n", image], folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("mqc_*.sv"))
    if not any(path.name == "mqc_logic.sv" for path in rtl):
        raise RunFailed("rtl/mqc_logic.sv is missing")

    # closed-loop cases against the plant
    lines = simulate(folder, "logic_tb", [*rtl, BENCH / "mqc_plant.sv", BENCH / "logic_tb.sv"])
    result = figures(lines, ("failures", "cases"))
    started = sum(1 for line in lines if re.match(r"^case \d+: ", line))
    if started != result["cases"]:
        raise RunFailed(f"{started} cases started, the bench counted {result['cases']}")

    # reset test
    lines = simulate(folder, "reset_tb", [*rtl, BENCH / "reset_tb.sv"])
    result.update(figures(lines, ("unknown_outputs",)))

    print(f"logic: {result['cases']} cases, {result['failures']} failed checks, "
          f"{result['unknown_outputs']} unknown outputs after reset", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, OSError) as error:
        sys.exit(f"logic: {error}")
