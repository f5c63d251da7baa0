#!/usr/bin/env python3
"""Block benches at the crossings of the corners"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wires2x import (CONFIG, ROOT, ValuesError, commit_text, cpu_seconds, failure_lines, folder_name,  # noqa: E402
                     gather, load_config, number, parse_printed, project_text, read_commit, read_values, rst_table,
                     run_counted, run_state, sim_command, verdict)

RUNS = "build/crossings"
TABLE = "doc/crossings.rst"
PASSIVES = ("rscale", "cscale")
RERUN = "rerun"

# Conditions on top of a corner
CONDITIONS = [
    ("ss_cold", "ss_125c", {"temp": -40}, "slow devices and low supply at -40 °C"),
    ("ff_hot_low_supply", "ff_m40c", {"temp": 125, "vdd": 0.665}, "fast devices at 125 °C and 0.665 V"),
    ("ss_low_passives", "ss_125c", {"rscale": 0.8, "cscale": 0.8}, "slow corner with low resistors and capacitors"),
    ("ff_high_passives", "ff_m40c", {"rscale": 1.2, "cscale": 1.2}, "fast corner with high resistors and capacitors"),
    ("tt_low_passives", "tt_25c", {"rscale": 0.8, "cscale": 0.8}, "typical corner with low resistors and capacitors"),
    ("tt_high_passives", "tt_25c", {"rscale": 1.2, "cscale": 1.2}, "typical corner with high resistors and capacitors"),
]

# Shortest bench that instantiates each block
# The loop filter and the preset sit on vctrl in the pump bench, whose spur row
# reads their ripple, so that bench stands for them at every crossing.
BLOCK_BENCH = {
    "pfd": "pfd",
    "charge_pump": "pump",
    "loop_filter": "pump",
    "vctrl_preset": "pump",
    "vco_bias": "vco",
    "vco": "vco",
    "vco_buffer": "divider",
    "shil_divider": "divider",
    "phase_buffer": "divider",
    "feedback_divider": "fbdiv",
    "freq_counter": "counter",
    "quad_detector": "detector",
}

# Second benches at the passive crossings
# Bandwidth and peaking move most with the passive spread, and only the model
# bench prints them. The detector's averagers set the trimmed skew, which only
# the quadrature bench prints.
PASSIVE_BENCHES = {
    "charge_pump": ["model"],
    "loop_filter": ["model"],
    "vctrl_preset": ["model"],
    "vco_bias": ["model"],
    "quad_detector": ["quadrature"],
}

SCALED = re.compile(r"\{[^}]*\b(?:rscale|cscale)\b[^}]*\}")


def is_passive(condition):
    return set(condition[2]) <= set(PASSIVES)


# Passives in cells and benches

def library():
    with open(ROOT / CONFIG, "rb") as stream:
        return tomllib.load(stream)["library"]


def library_cells():
    return library()["cells"]


def cells_with_passives(cells=None):
    """Library cells whose schematic holds a resistor or capacitor of the spread."""
    pattern = library()["schematic"]
    found = []
    for cell in cells or library_cells():
        path = ROOT / pattern.format(cell=cell)
        if not path.is_file():
            raise ValuesError(f"{path}: schematic of {cell} missing")
        if SCALED.search(path.read_text()):
            found.append(cell)
    return found


def instantiated(text, cells):
    """Library cells that a deck's x lines name."""
    used = []
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in cells and words[-1] not in used:
            used.append(words[-1])
    return used


def bench_of(config, name):
    return next(bench for bench in config.benches if bench["name"] == name)


def bench_passives(config, name):
    """Cells of a bench that hold passives, and whether its deck has its own."""
    bench = bench_of(config, name)
    cells = library_cells()
    if "deck" in bench:
        text = (ROOT / bench["deck"]).read_text()
        used = instantiated(text, cells)
        return cells_with_passives(used), bool(SCALED.search(text))
    used = bench.get("cell", [])
    return cells_with_passives([used] if isinstance(used, str) else used), False


def passive_method(config, name):
    """How a bench runs at the passive crossings: signoff, own rerun or not at all."""
    holders, own = bench_passives(config, name)
    if not holders and not own:
        return None
    return "own" if "deck" in bench_of(config, name) else "signoff"


def check_blocks(config):
    """Every library cell has a bench, and every such bench is configured."""
    cells = library_cells()
    unmapped = [cell for cell in cells if cell not in BLOCK_BENCH]
    if unmapped:
        raise ValuesError(f"no crossing bench for blocks {unmapped}")
    names = [bench["name"] for bench in config.benches]
    wanted = set(BLOCK_BENCH.values()) | {bench for extra in PASSIVE_BENCHES.values() for bench in extra}
    unknown = sorted(bench for bench in wanted if bench not in names)
    if unknown:
        raise ValuesError(f"crossing benches {unknown} are not in the configuration")
    return list(dict.fromkeys(BLOCK_BENCH[cell] for cell in cells))


def plan(config):
    """(bench, crossing name, method) of every run that the crossings need."""
    cells = library_cells()
    primary = list(dict.fromkeys(BLOCK_BENCH[cell] for cell in cells))
    extra = list(dict.fromkeys(bench for cell in cells for bench in PASSIVE_BENCHES.get(cell, [])))
    runs = []
    for name, corner, at, words in CONDITIONS:
        if not is_passive((name, corner, at, words)):
            runs += [(bench, name, "signoff") for bench in primary]
            continue
        for bench in primary + [bench for bench in extra if bench not in primary]:
            method = passive_method(config, bench)
            if method:
                runs.append((bench, name, method))
    return runs


def block_lines(config):
    """One table line a block: its bench and how the passive spread reaches it."""
    lines = []
    holders = cells_with_passives()
    for cell in library_cells():
        bench = BLOCK_BENCH[cell]
        passive = []
        method = passive_method(config, bench)
        if method:
            passive.append(f"``{bench}`` ({'own rerun' if method == 'own' else 'signoff'})")
        for extra in PASSIVE_BENCHES.get(cell, []):
            passive.append(f"``{extra}`` (signoff)")
        if passive:
            reason = "" if cell in holders else ", because the bench's other cells hold passives"
            text = ", ".join(passive) + reason
        else:
            text = "none, because the cell and its bench hold no resistor or capacitor"
        lines.append([f"``{cell}``", f"``{bench}``", text])
    return lines


# Own rerun of a deck at another passive spread

def set_params(text, values):
    """run.sp with the .param line of each name set to its new value, nothing else changed."""
    lines = text.splitlines(keepends=True)
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)(\S+)(\s*)$", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if not hits:
            raise ValuesError(f"run.sp has no '.param {name}=' line")
        for index in hits:
            lines[index] = pattern.sub(lambda match: f"{match[1]}{value:g}{match[3]}", lines[index])
    return "".join(lines)


def deck_command(text, folder):
    """Check that run.log.cmd runs ngspice in batch on run.sp in its own folder."""
    command = text.strip()
    expected = re.fullmatch(r"cd (\S+) && (?:stdbuf -oL )?ngspice -b (\S+)", command)
    if not expected or Path(expected[2]) != Path(expected[1]) / "run.sp" or Path(expected[1]) != Path(folder):
        raise ValuesError(f"run.log.cmd is {command!r}, not ngspice -b on run.sp in {folder}")


def plain_folder(out, bench, corner):
    return Path(out) / "spec" / bench / corner


def rerun(config, bench, corner, at, out, log):
    """Rerun the deck of a plain signoff run at another spread; the exit status and the CPU seconds."""
    from mqc import spice

    source = plain_folder(out, bench, corner)
    target = Path(out) / RERUN
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    say = lambda text: (log.write(text + "\n"), log.flush())  # noqa: E731

    # Copy the inputs and set the spread
    try:
        for name in ("run.sp", "cells.spice", "run.log.cmd"):
            if not (source / name).is_file():
                raise ValuesError(f"{source / name}: missing, so the plain run left nothing to rerun")
        deck_command((source / "run.log.cmd").read_text(), source)
        shutil.copy(source / "cells.spice", target / "cells.spice")
        deck = set_params((source / "run.sp").read_text(), at)
        init = Path(out) / "spice"
        if not (init / ".spiceinit").is_file():
            raise ValuesError(f"{init / '.spiceinit'}: missing")
    except ValuesError as error:
        say(f"{bench} rerun: {error}")
        (target / "exits.txt").write_text("setup 2\n")
        return 2, 0.0
    say(f"rerun {folder_name(target, False)} with {', '.join(f'{key}={value:g}' for key, value in at.items())}")

    # Run the deck, then the bench's post script
    # ngspice can abort and still exit 0, so its log is searched as spice.run does.
    exits = []
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    (target / "run.sp").write_text(deck)
    with open(target / "run.log", "w") as stream:
        code, cpu = run_counted(["ngspice", "-b", "run.sp"], stream, cwd=target, env=environment)
    said = [line.strip() for line in spice.FAILED.findall((target / "run.log").read_text(errors="replace"))]
    if code or said:
        say(f"{bench} rerun: ngspice failed in {folder_name(target, False)}: exit {code}, {said[:3]}")
    exits.append(f"ngspice {int(bool(code or said))}")
    post = bench_of(config, bench).get("post")
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(target), SIGNOFF_CORNER=corner)
        with open(target / "post.log", "w") as stream:
            code, used = run_counted(["bash", "-e", "-o", "pipefail", "-c", post], stream, env=environment)
        cpu += used
        exits.append(f"post {code}")
    (target / "exits.txt").write_text("\n".join(exits) + "\n")

    # Judge the figures as the table will
    figures, problems, moved = rerun_result(config, bench, out)
    printed = ", ".join(f"{name}={number(value)}" for name, values in figures.items() for value in values)
    say(f"{bench} rerun: {printed or 'no figure'}")
    for problem in problems:
        say(f"{bench} rerun: {problem}")
    if moved:
        say(f"rerun moved {len(moved)} figures from the plain run, for example {moved[0]}")
    if problems:
        return 2, cpu
    rows = [row for row in config.rows if row.bench == bench and corner in row.corners and not row.stretch]
    missed = any(verdict(row, figures.get(row.figure.split(".", 1)[1], []))[0] != "met" for row in rows)
    return int(missed), cpu


def printed_figures(folder, strict=()):
    """Every name = number line of a run folder's deck and post logs."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for key, values in parse_printed(path.read_text(errors="replace"), str(path), strict).items():
                figures.setdefault(key, []).extend(values)
    return figures


def rerun_result(config, bench, out):
    """Row figures of a rerun, what is wrong with it, and figures that moved from the plain run."""
    target = Path(out) / RERUN
    problems = []
    exits = target / "exits.txt"
    if not exits.is_file():
        return {}, [f"{folder_name(target, False)}: no rerun recorded"], []
    for line in exits.read_text().splitlines():
        step, _, code = line.partition(" ")
        if code != "0":
            problems.append(f"{step} exited {code}")
        if step == "ngspice" and code != "0" and (target / "run.log").is_file():
            from mqc import spice

            said = spice.FAILED.findall((target / "run.log").read_text(errors="replace"))
            problems += [f"run.log says '{line.strip()}'" for line in said[:2]]
    names = [row.figure.split(".", 1)[1] for row in config.rows if row.bench == bench]
    try:
        after = printed_figures(target, names)
    except ValuesError as error:
        return {}, problems + [str(error)], []
    figures = {name: after[name] for name in names if name in after}
    problems += [f"no figure {name}" for name in names if name not in after]

    # Compare with the plain run, which must differ somewhere
    before = {}
    plain = [path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir()]
    if len(plain) == 1:
        try:
            before = printed_figures(plain[0])
        except ValuesError as error:
            problems.append(f"plain run: {error}")
    # List row figures first, then the largest moves
    changes = []
    for name in set(before) & set(after):
        old, new = before[name], after[name]
        if len(old) == len(new) and any(not math.isclose(a, b, rel_tol=1e-6, abs_tol=0) for a, b in zip(old, new)):
            change = abs(new[-1] - old[-1]) / max(abs(old[-1]), abs(new[-1]), 1e-300)
            changes.append((name not in names, -change, name, f"{name} {number(old[-1])} to {number(new[-1])}"))
    moved = [text for *_, text in sorted(changes)]
    if not before:
        problems.append("no plain run to compare with")
    elif not moved:
        problems.append("the rerun moved no printed figure from the plain run")
    return figures, problems, moved


# Jobs

def run_job(config, job):
    """One bench at one crossing, its log and commit beside the run folder."""
    bench, (name, corner, at, _), method, out = job
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.commit").write_text(commit_text() + "\n")
    command = sim_command(bench, corner, {} if method == "own" else at, out.relative_to(ROOT))
    print(f"start {bench} {name}", flush=True)
    with open(f"{out}.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        code, cpu = run_counted(command, log)
        if method == "own":
            log.write(f"plain run exit {code}\n")
            log.flush()
            if code != 2:
                code, used = rerun(config, bench, corner, at, out, log)
                cpu += used
        log.write(f"cpu {cpu:.0f} s\nexit {code}\n")
    print(f"done  {bench} {name}: exit {code}, {cpu:.0f} CPU seconds", flush=True)
    return code


def run_jobs(config, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_job(config, job), jobs))


# Table

def crossing_table(config, runs, conditions, folder_of):
    """doc/crossings.rst from whatever runs are under build/crossings."""
    text = [
        ".. Generated by scripts/crossings.py (make crossings). Do not edit by hand, except the cause lines.",
        "",
        "Corner crossings",
        "================",
        "",
        "Before the corners count as closed, each block's shortest bench runs once",
        "at the crossings of the corners that the specification's ranges allow. Each",
        "crossing starts from a corner of the configuration and changes temperature,",
        "supply or passive spread with ``signoff sim signoff/magquadclock.toml BENCH",
        "--corner CORNER --at NAME=VALUE``. The figures come from the schematic with",
        "0.15 fF wire loads. These runs are made outside CI by ``make crossings``.",
        "",
        "signoff takes ``--at rscale=...`` and ``--at cscale=...`` for a deck bench only",
        "when the deck's own text uses both parameters, and the passives of these",
        "benches sit in the cells. Such a bench runs at the plain corner through",
        "signoff, and the script then copies the run folder, sets only the",
        "``.param rscale`` and ``.param cscale`` lines of its ``run.sp``, reruns",
        "ngspice and the bench's post script there, and reads the printed figures.",
        "These rows are marked as an own rerun, because signoff does not judge them.",
        "A rerun that moves no printed figure from the plain run counts as failed.",
        "",
    ]
    text += rst_table(["Block", "Bench", "At the passive crossings"], block_lines(config))
    text += rst_table(["Crossing", "Corner", "Changed", "Meaning"],
                      [[f"``{name}``", corner, ", ".join(f"{key} = {value:g}" for key, value in at.items()), words]
                       for name, corner, at, words in conditions])

    # Runs and their checkouts
    lines = []
    for bench, name, method in runs:
        state = run_state(folder_of(bench, name))
        if state != "not run":
            where = folder_name(folder_of(bench, name) / RERUN) if method == "own" else ""
            lines.append([f"``{bench}``", f"``{name}``", read_commit(folder_of(bench, name)), state,
                          where or "signoff", cpu_seconds(folder_of(bench, name)) or "not recorded"])
    text += ["Runs", "----", "",
             "Each run is ``build/crossings/BENCH_CROSSING``. Exit 1 means a row was missed",
             "and exit 2 that signoff refused or could not start the run, or that an own",
             "rerun failed or left a figure out. The CPU time is that of the run and every",
             "process under it, the own rerun included.", ""]
    text += rst_table(["Bench", "Crossing", "Commit", "Result", "Judged by", "CPU s"], lines) if lines \
        else ["No run has been made.", ""]

    # Rows at each crossing
    counts = {"met": 0, "missed": 0, "missing": 0}
    notes, idle = [], []
    for condition in conditions:
        name, corner, at, words = condition
        title = f"{words[0].upper()}{words[1:]} (``{name}``)"
        text += [title, "-" * len(title), ""]
        lines, reruns = [], []
        for bench, crossing, method in runs:
            if crossing != name:
                continue
            folder = folder_of(bench, name)
            state_of_run = run_state(folder)
            if state_of_run == "not run":
                idle.append((bench, name))
            problems = []
            if method == "own":
                figures, problems, moved = rerun_result(config, bench, folder) if state_of_run != "not run" \
                    else ({}, [], [])
                # Void every figure of a rerun that failed, and quote them in the cause
                if problems:
                    printed = [f"{name} = {number(value)}" for name, values in figures.items() for value in values]
                    problems = problems + [f"printed {', '.join(printed)} in a run that does not count"] * bool(printed)
                    figures = {}
                figures = {(row.name, corner): figures.get(row.figure.split(".", 1)[1], [])
                           for row in config.rows if row.bench == bench}
                if state_of_run != "not run":
                    evidence = f"{len(moved)} printed figures moved, for example {moved[0]}" if moved \
                        else "no printed figure moved"
                    reruns.append([f"``{bench}``", folder_name(folder / RERUN), project_text(evidence),
                                   project_text("; ".join(problems)) or "none"])
            else:
                path = folder / "spec" / "values.csv"
                figures = gather(read_values(folder), config, at, source=str(path)) if path.is_file() else {}
            for row in [row for row in config.rows if row.bench == bench]:
                state, value, distance = verdict(row, figures.get((row.name, corner), []))
                if state == "missing" and state_of_run in ("not run", "no exit status"):
                    state = f"missing ({state_of_run})"
                if corner not in row.corners:
                    state = f"{state}, not a row at {corner}"
                elif not row.stretch:
                    counts[state.split()[0]] += 1
                marked = state + " (stretch)" * row.stretch
                if method == "own":
                    marked += " (own rerun, not judged by signoff)"
                lines.append([f"``{bench}``", f"``{row.name}``", row.limit, number(value), number(distance), marked])
                if state in ("missed", "missing") and not row.stretch:
                    if state == "missed":
                        causes = ["Cause: not yet stated."]
                    elif method == "own" and state_of_run != "not run":
                        causes = [project_text(problem) for problem in problems] \
                            or ["the rerun printed no figure for this row"]
                    else:
                        causes = failure_lines(folder, bench)
                    notes.append((name, bench, row, state, causes))
        text += rst_table(["Bench", "Row", "Limit", "Figure", "Margin", "Status"], lines) if lines \
            else ["No bench runs at this crossing.", ""]
        if reruns:
            text += rst_table(["Bench", "Own rerun", "Against the plain corner", "Problems"], reruns)

    # Rows not met
    text += ["Rows not met", "------------", ""]
    if not notes and not idle:
        text += ["Every binding row of these benches is met at every crossing.", ""]
    grouped = {}
    for name, bench, row, state, causes in notes:
        grouped.setdefault((name, bench, state), ([], causes))[0].append(f"``{row.name}``")
    for (name, bench, state), (names, causes) in grouped.items():
        if state == "missing":
            text += [f"Bench ``{bench}`` gave no figure for {', '.join(names)} at ``{name}``. The run's log says::", ""]
            text += [f"   {cause}" for cause in causes] + [""]
        else:
            text += [f"Bench ``{bench}`` missed {', '.join(names)} at ``{name}``.", ""] + causes + [""]
    not_run = {}
    for bench, name in idle:
        not_run.setdefault(bench, []).append(name)
    for bench, names in not_run.items():
        planned = sum(1 for one, _, _ in runs if one == bench)
        where = "any crossing" if len(names) == planned else ", ".join(f"``{name}``" for name in names)
        text += [f"Bench ``{bench}`` has not been run at {where}, so its rows are missing there.", ""]
    return "\n".join(text), counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", help="these benches only (default every crossing bench)")
    parser.add_argument("--conditions", nargs="+", help="these crossings only")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--no-run", action="store_true", help="write the table from runs already made")
    parser.add_argument("--out", default=TABLE)
    args = parser.parse_args()

    # Choose benches and crossings
    config = load_config()
    check_blocks(config)
    runs = plan(config)
    benches = list(dict.fromkeys(bench for bench, _, _ in runs))
    known = [name for name, *_ in CONDITIONS]
    wrong = [bench for bench in args.benches or [] if bench not in benches]
    wrong += [name for name in args.conditions or [] if name not in known]
    if wrong:
        sys.exit(f"error: {wrong} unknown; benches {benches}, crossings {known}")
    conditions = {name: (name, corner, at, words) for name, corner, at, words in CONDITIONS}

    def folder_of(bench, name):
        return ROOT / RUNS / f"{bench}_{name}"

    # Run each bench once at each of its crossings
    chosen = [(bench, conditions[name], method, folder_of(bench, name)) for bench, name, method in runs
              if (not args.benches or bench in args.benches) and (not args.conditions or name in args.conditions)]
    if not args.no_run:
        print(f"{len(chosen)} runs, {args.jobs} at once, checkout {commit_text()}", flush=True)
        run_jobs(config, chosen, args.jobs)

    # Tabulate every bench and crossing run so far
    text, counts = crossing_table(config, runs, CONDITIONS, folder_of)
    (ROOT / args.out).write_text(text)
    print(f"wrote {args.out}: {counts['met']} rows met, {counts['missed']} missed, {counts['missing']} missing")
    if counts["missing"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
