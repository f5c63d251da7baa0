#!/usr/bin/env python3
"""Time of each bench run in a sign-off folder"""

import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)


def cpu_seconds(log):
    """CPU time that a bench running workers side by side prints, or None."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} cpu_seconds lines")
    return float(found[0])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_FOLDER")
    folder = Path(sys.argv[1])
    starts = sorted(folder.glob("spec/*/*/*.log.cmd"))
    if not starts:
        sys.exit(f"error: no bench runs under {folder}/spec")

    # wall time from the command file to the last write of its log
    # A bench that runs workers side by side also prints its CPU time. The
    # second sum counts that where it is larger, because a 2-core machine
    # pays for the CPU, not the wall time.
    total = 0.0
    total_cpu = 0.0
    missing = 0
    for start in starts:
        log = start.with_suffix("")
        bench, corner = start.parent.parent.name, start.parent.name
        if not log.exists():
            print(f"{bench:10s} {corner:10s} {log.name:12s} no log")
            missing += 1
            continue
        wall = log.stat().st_mtime - start.stat().st_mtime
        cpu = cpu_seconds(log)
        total += wall
        total_cpu += wall if cpu is None else max(wall, cpu)
        note = "" if cpu is None else f"  (cpu {cpu:.0f} s)"
        print(f"{bench:10s} {corner:10s} {log.name:12s} {wall:7.0f} s{note}")
    print(f"sum of bench times: {total:.0f} s")
    print(f"sum with the CPU time of benches that run workers side by side: {total_cpu:.0f} s")
    if missing:
        sys.exit(f"error: {missing} bench runs left no log")


if __name__ == "__main__":
    main()
