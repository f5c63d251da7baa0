#!/usr/bin/env python3
"""Wall time of each bench run in a sign-off folder"""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_FOLDER")
    folder = Path(sys.argv[1])
    starts = sorted(folder.glob("spec/*/*/*.log.cmd"))
    if not starts:
        sys.exit(f"error: no bench runs under {folder}/spec")

    # time from the command file to the last write of its log
    total = 0.0
    for start in starts:
        log = start.with_suffix("")
        bench, corner = start.parent.parent.name, start.parent.name
        if not log.exists():
            print(f"{bench:10s} {corner:10s} {log.name:12s} no log")
            continue
        seconds = log.stat().st_mtime - start.stat().st_mtime
        total += seconds
        print(f"{bench:10s} {corner:10s} {log.name:12s} {seconds:7.0f} s")
    print(f"sum of bench times: {total:.0f} s")


if __name__ == "__main__":
    main()
