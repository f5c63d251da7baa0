#!/usr/bin/env python3
"""Margins with every wire load doubled"""

import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/magquadclock.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
BASE_WIRE = {}
DOUBLED_WIRE = {"cwire": 3e-16}
# The loop bench's doubled runs start in lock: a settling run from the preset
# hands its end state to the runs with and without the step.
SETTLE_CYCLES = 16
BENCH_SETTINGS = {"loop": {"LOOP_SETTLE_CYCLES": str(SETTLE_CYCLES)}}
SETTING_NOTES = {
    "loop": f"The bench then runs the IP for {SETTLE_CYCLES} reference cycles from its preset first, writes "
            "every node's voltage at the end of that run into ``settle/state.ic`` of its run folder, and starts "
            "the runs with and without the reference step from that state, so the phase error is read from a "
            "start in lock. The settling run's last phase error and its change over the last cycle are printed "
            "as ``settle_error_ps`` and ``settle_drift_ps``. The run at 0.15 fF starts from the preset, as CI's "
            "does, so the change of the loop rows holds that difference too.",
}
RUNS = "build/wires2x"
TABLE = "doc/wires2x.rst"


class ValuesError(ValueError):
    """A values file or configuration that cannot be read as written."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"= {self.low:g}{unit}"
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"≤ {self.high:g}{unit}"
        return f"≥ {self.low:g}{unit}"


@dataclass
class Config:
    corners: list
    rows: list
    benches: list


# Configuration

def _read_toml(path, seen):
    path = Path(path)
    if path in seen:
        raise ValuesError(f"{path} includes itself")
    seen.add(path)
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = _read_toml(ROOT / include, seen)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def load_config(path=ROOT / CONFIG):
    """Corners, rows and benches of a configuration and the files it includes."""
    data = _read_toml(path, set())
    corners = [corner["name"] for corner in data["corner"]]
    if not corners:
        raise ValuesError(f"{path}: no [[corner]]")
    rows = []
    for spec in data["spec"]:
        if "min" not in spec and "max" not in spec:
            raise ValuesError(f"{path}: row {spec['name']} has neither min nor max")
        if "." not in spec["figure"]:
            raise ValuesError(f"{path}: row {spec['name']} has figure {spec['figure']!r}, not BENCH.NAME")
        unknown = [corner for corner in spec.get("corners", []) if corner not in corners]
        if unknown:
            raise ValuesError(f"{path}: row {spec['name']} names unknown corners {unknown}")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        tuple(spec.get("corners", corners)), bool(spec.get("stretch", False))))
    return Config(corners, rows, data["bench"])


# Values files

def parse_where(text):
    """Corner and conditions of a values.csv 'where' field, 'tt_25c cwire=3e-16'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ValuesError(f"no corner in where field {text!r}")
    conditions = {}
    for word in words[1:]:
        name, equals, number = word.partition("=")
        if not equals or not name:
            raise ValuesError(f"condition {word!r} in {text!r} is not NAME=VALUE")
        try:
            conditions[name] = float(number)
        except ValueError:
            raise ValuesError(f"condition {word!r} in {text!r} is not a number") from None
    return words[0], conditions


def parse_values(text, source="values.csv"):
    """Records (row, corner, conditions, value, unit) of a values.csv that signoff wrote."""
    if not text.endswith("\n"):
        raise ValuesError(f"{source}: the last line is cut short")
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{source}: the header is {lines[0] if lines else 'missing'}, not {HEADER}")
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{source}:{number}: {len(fields)} fields in {fields}")
        name, where, value, unit, netlist = fields
        if not re.fullmatch(r"\w+", name) or not netlist:
            raise ValuesError(f"{source}:{number}: row {name!r} or netlist {netlist!r} unreadable")
        try:
            figure = float(value)
        except ValueError:
            raise ValuesError(f"{source}:{number}: value {value!r} is not a number") from None
        corner, conditions = parse_where(where)
        records.append((name, corner, conditions, figure, unit))
    return records


def read_values(folder):
    """Records of one run folder, which must hold spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ValuesError(f"{path}: missing")
    return parse_values(path.read_text(), str(path))


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_printed(text, source="run.log", strict=()):
    """Values of the 'name = number' lines of a log, a list for each name.

    A line under a name in strict whose value is not a number fails; other
    such lines (ngspice's own notes) are left out.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            if name in strict:
                raise ValuesError(f"{source}:{number}: {name} = {value!r} is not a number") from None
    return figures


def gather(records, config, conditions, figures=None, source=""):
    """Add records taken at exactly these conditions to figures[(row, corner)]."""
    figures = {} if figures is None else figures
    rows = {row.name: row for row in config.rows}
    fresh = {}
    for name, corner, where, value, unit in records:
        if name not in rows:
            raise ValuesError(f"{source}: row {name} is not in the configuration")
        if corner not in config.corners:
            raise ValuesError(f"{source}: row {name} at unknown corner {corner}")
        if unit != rows[name].unit:
            raise ValuesError(f"{source}: row {name} in {unit!r}, the configuration says {rows[name].unit!r}")
        if where != conditions:
            raise ValuesError(f"{source}: row {name} at {corner} was run with {where}, expected {conditions}")
        if (name, corner) in figures:
            raise ValuesError(f"{source}: row {name} at {corner} is in two runs")
        fresh.setdefault((name, corner), []).append(value)
    figures.update(fresh)
    return figures


# Margins

def margin(row, value):
    """Distance of a figure inside the row's limits, negative when missed."""
    if math.isnan(value):
        return math.nan
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def worst(row, values):
    """The value with the least margin, and that margin; a NaN value is worst of all."""
    if not values:
        raise ValuesError(f"row {row.name}: no value to pick from")
    ranked = sorted(values, key=lambda value: (not math.isnan(value), margin(row, value)))
    return ranked[0], margin(row, ranked[0])


def verdict(row, values):
    """met, missed or missing, with the worst value and margin (None when missing)."""
    if not values:
        return "missing", None, None
    value, distance = worst(row, values)
    return ("met" if distance >= 0 else "missed"), value, distance


def number(value):
    if value is None:
        return "missing"
    if math.isnan(value):
        return "NaN"
    return f"{value:.4g}"


# Runs

def commit_text():
    """HEAD and whether the checkout had local changes."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "not recorded (no git checkout)"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = " with uncommitted changes" if status.stdout.strip() else ""
    return head.stdout.strip() + dirty


def recorded_commit(folder):
    """The commit in FOLDER.commit beside a run folder, or None."""
    path = Path(str(folder).rstrip("/") + ".commit")
    text = path.read_text().strip() if path.is_file() else ""
    return text or None


def read_commit(folder):
    return recorded_commit(folder) or "not recorded"


# Folders as the tables name them

def project_folder(folder):
    """Folder relative to the checkout of the project that holds it, and whether that is another checkout.

    A relative folder is taken from the project's root. A folder in no
    checkout of the project is refused, because a table could only name it by
    a folder of this machine.
    """
    folder = Path(folder)
    folder = Path(os.path.normpath(folder if folder.is_absolute() else ROOT / folder))
    for candidate in (folder, folder.resolve()):
        if candidate.is_relative_to(ROOT):
            return candidate.relative_to(ROOT).as_posix(), False
    for parent in folder.parents:
        if (parent / CONFIG).is_file():
            return folder.relative_to(parent).as_posix(), True
    raise ValuesError(f"{folder} is in no checkout of the project, so a table cannot name it")


def folder_name(folder, literal=True):
    """A run folder for a table, '``build/x``' or '``build/x`` in another checkout'."""
    path, elsewhere = project_folder(folder)
    name = f"``{path}``" if literal else path
    return name + " in another checkout" * elsewhere


ABSOLUTE = re.compile(r"/[\w.+-]+(?:/[\w.+-]+)*/?")


def project_text(text):
    """A log line with the root of a checkout of the project taken off every folder in it.

    Runs made in another checkout and copied here keep that checkout's folders
    in their logs, so any checkout's root is taken off, not only this one's.
    """
    def relative(match):
        path = Path(match[0])
        for parent in [path, *path.parents]:
            if parent == ROOT or (parent / CONFIG).is_file():
                rest = path.relative_to(parent).as_posix()
                return "." if rest == "." else rest + "/" * match[0].endswith("/")
        return match[0]

    return ABSOLUTE.sub(relative, text)


def sim_command(bench, corner, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]
    return command


def run_counted(command, log, cwd=ROOT, env=None):
    """Run a command into an open log; its exit status and the CPU seconds of it and its children."""
    process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               env=env)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_all(jobs, workers):
    """Run (label, command, out) jobs, a log and a commit file beside each folder."""
    commit = commit_text()

    def one(job):
        label, command, out = job
        settings = BENCH_SETTINGS.get(command[command.index(CONFIG) + 1], {})
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(f"{out}.commit").write_text(commit + "\n")
        print(f"start {label}", flush=True)
        with open(f"{out}.log", "w") as log:
            log.write("".join(f"{name}={value} " for name, value in settings.items()) + " ".join(command) + "\n")
            log.flush()
            code, cpu = run_counted(command, log, env=dict(os.environ, **settings))
            log.write(f"cpu {cpu:.0f} s\nexit {code}\n")
        print(f"done  {label}: exit {code}, {cpu:.0f} CPU seconds", flush=True)
        return code

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def run_state(folder):
    """Exit status of a run from its log, or why there is none."""
    log = Path(f"{folder}.log")
    if not log.is_file():
        return "not run"
    exits = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("exit ")]
    return exits[-1] if exits else "no exit status"


def cpu_seconds(folder):
    """CPU seconds that a run's log records, or an empty string."""
    log = Path(f"{folder}.log")
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    found = [line.split()[1] for line in lines if re.fullmatch(r"cpu \d+ s", line)]
    return found[-1] if found else ""


def failure_lines(folder, bench):
    """What a run's log says about a bench run that left a figure missing."""
    log = Path(f"{folder}.log")
    if not log.is_file():
        return ["not run"]
    lines = log.read_text(errors="replace").splitlines()
    said = [line.strip() for line in lines if "SIGNOFF ERROR" in line or line.startswith(f"{bench} ")]
    if not any(line.startswith("exit ") for line in lines):
        said.append("the run left no exit status (stopped or still running)")
    return [project_text(line)[:400] for line in said] or [f"no failure printed in {log.name}"]


def read_runs(folders, config, conditions):
    """Figures of several run folders; a folder without values.csv gives none."""
    figures = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if path.is_file():
            gather(read_values(folder), config, conditions, figures, str(path))
    return figures


# Table

def rst_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def written_causes(text):
    """Cause paragraphs of a table, keyed by the line that names the row, its corner and state.

    A row without a figure names its state in a line that ends with the log's quote, and its cause
    follows the quoted lines.
    """
    causes = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.startswith("``") or not line.endswith((" fF.", " fF. The run's log says::")):
            continue
        later = index + 1
        # step over the quoted log lines
        while later < len(lines) and (not lines[later].strip() or lines[later].startswith("   ")):
            later += 1
        paragraph = []
        for following in lines[later:]:
            if not following.strip():
                break
            paragraph.append(following)
        if paragraph and paragraph[0].startswith("Cause:") and paragraph[0] != "Cause: not yet stated.":
            causes[line.removesuffix(" The run's log says::")] = paragraph
    return causes


def wire_table(config, rows, base, doubled, bases, runs, logs, scope="", kept=None, unloaded=None):
    """doc/wires2x.rst from the figures at 0.15 fF and at 0.3 fF.

    bases lists (folder, benches) of the runs at 0.15 fF, benches None for all. kept maps a line that
    names a row missed at 0.3 fF to the cause paragraph that an earlier table gave it, and unloaded maps a
    bench left out of the doubled runs to the reason that no corner bears on it.
    """
    covered = {bench for _, benches in bases for bench in benches or [row.bench for row in config.rows]}
    unbased = list(dict.fromkeys(row.bench for row in rows if row.bench not in covered))
    lines = []
    shortfalls = []
    missing = 0
    for row in rows:
        for corner in config.corners:
            if corner not in row.corners:
                continue
            state_base, value_base, margin_base = verdict(row, base.get((row.name, corner), []))
            state, value, distance = verdict(row, doubled.get((row.name, corner), []))
            change = "" if margin_base is None or distance is None else number(distance - margin_base)
            status = state + " (stretch)" * row.stretch
            missing += "missing" in (state_base, state)
            lines.append([f"``{row.name}``", corner, row.limit, number(value_base), number(value),
                          number(margin_base), number(distance), change or "missing", status])
            if state_base != "met" and not row.stretch and row.bench not in unbased:
                shortfalls.append((row, corner, f"{state_base} at 0.15 fF", []))
            if state != "met" and not row.stretch:
                causes = failure_lines(logs[(row.bench, corner)], row.bench) if state == "missing" else []
                shortfalls.append((row, corner, f"{state} at 0.3 fF", causes))

    folders = [folder for folder, _ in bases]
    text = [
        ".. Generated by scripts/wires2x.py (make wires2x). Do not edit by hand, except the cause lines.",
        f".. At 0.15 fF: {', '.join(folder_name(folder, False) for folder in folders) or 'no run'}"
        f" (commit {commits(folders)}).",
        f".. At 0.3 fF: {RUNS}/BENCH_CORNER (commit {commits([folder for _, folder in runs])}).",
        "",
        "Margins with every wire load doubled",
        "====================================",
        "",
        "No analog block is drawn on ASAP7, so the layout step of the IP is to double",
        "the wire load that every local net carries (``cwire``, 0.15 fF at every",
        "corner) and to see how each margin moves. Every figure comes from the",
        "schematic. The doubled runs are made outside CI by ``make wires2x``, each",
        "bench alone at each corner with ``signoff sim signoff/magquadclock.toml",
        "BENCH --corner CORNER --at cwire=3e-16``.",
        "",
    ]
    if scope:
        text += [f"This table covers the benches {scope} only.", ""]
    text += rst_table(["Wire load", "Benches", "Run", "Commit"],
                      [["0.15 fF", ", ".join(benches) if benches else "every bench", folder_name(folder),
                        read_commit(folder)] for folder, benches in bases])
    text += textwrap.wrap(
        "To set the 0.3 fF runs against another sign-off run at 0.15 fF, write the commit it ran on into "
        "FOLDER.commit beside its folder and run ``build/venv/bin/python scripts/wires2x.py --no-run --base "
        "FOLDER``. Each base may be narrowed to some benches as ``BENCH,BENCH=FOLDER``. The written causes of "
        "rows missed at 0.3 fF are kept.", 78) + [""]
    if unbased:
        text += textwrap.wrap(
            f"No run at 0.15 fF is named for the benches {', '.join(unbased)}. Their 0.15 fF figures must come "
            "from a sign-off run of the same cells as their 0.3 fF runs, so those columns stay missing until "
            "such a run is named with ``--base`` and the table is written again with ``--no-run``.", 78) + [""]
    for bench, reason in (unloaded or {}).items():
        text += textwrap.wrap(f"The ``{bench}`` bench has no corners in the configuration ({reason}), so no "
                              "wire load bears on it either, and it is left out with its rows.", 78) + [""]
    text += rst_table(["Bench and corner at 0.3 fF", "Run", "Commit", "Result", "CPU s"],
                      [[label, folder_name(folder), read_commit(folder), run_state(folder),
                        cpu_seconds(folder) or "not recorded"] for label, folder in runs])
    for bench, settings in BENCH_SETTINGS.items():
        if any(row.bench == bench for row in rows):
            named = ", ".join(f"``{name}={value}``" for name, value in settings.items())
            text += textwrap.wrap(f"The ``{bench}`` bench runs at 0.3 fF with {named}. {SETTING_NOTES[bench]}", 78)
            text += [""]
    text += [
        "The margin is the distance of the worst figure inside its limit, in the",
        "row's unit, and is negative when the row is missed. A row that names its",
        "corners is shown at those corners only. A stretch row gates nothing.",
        "",
    ]
    text += rst_table(["Row", "Corner", "Limit", "0.15 fF", "0.3 fF", "Margin at 0.15 fF", "Margin at 0.3 fF",
                       "Change", "At 0.3 fF"], lines)
    text += ["Rows not met", "------------", ""]
    if not shortfalls:
        text += ["Every binding row is met at both wire loads.", ""]
    for row, corner, state, causes in shortfalls:
        heading = f"``{row.name}`` at {corner} is {state}."
        cause = (kept or {}).get(heading) if state.endswith("at 0.3 fF") else None
        if causes:
            text += [f"{heading} The run's log says::", ""]
            text += [f"   {line}" for line in causes] + [""] + (cause + [""] if cause else [])
        else:
            text += [heading, ""] + (cause or ["Cause: not yet stated."]) + [""]
    return "\n".join(text), missing


def commits(folders):
    return ", ".join(sorted({read_commit(folder) for folder in folders})) or "none"


def base_runs(entries, names):
    """(folder, benches) of each --base entry, FOLDER for every bench or BENCH,BENCH=FOLDER."""
    bases = []
    for entry in entries:
        chosen, equals, folder = entry.rpartition("=")
        benches = chosen.split(",") if equals else None
        unknown = [bench for bench in benches or [] if bench not in names]
        if unknown or (equals and not chosen):
            raise ValuesError(f"base {entry!r} names no bench or unknown benches {unknown}; there are {names}")
        bases.append((ROOT / folder, benches))
    return bases


def read_bases(bases, config):
    """Figures at 0.15 fF, each base run giving those of its own benches."""
    base = {}
    bench_of_row = {row.name: row.bench for row in config.rows}
    for folder, benches in bases:
        # keep a row the configuration lacks, so that gather names it
        records = [record for record in read_values(folder)
                   if benches is None or bench_of_row.get(record[0], benches[0]) in benches]
        gather(records, config, BASE_WIRE, base, str(Path(folder) / "spec" / "values.csv"))
    return base


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", nargs="+", default=["build/signoff/magquadclock"],
                        help="run folders with figures at 0.15 fF, each FOLDER or BENCH,BENCH=FOLDER")
    parser.add_argument("--benches", nargs="+", help="these benches only (default every bench of the configuration)")
    parser.add_argument("--corners", nargs="+", help="run these corners only (the table still shows every corner)")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--no-run", action="store_true", help="write the table from runs already made")
    parser.add_argument("--out", default=TABLE)
    args = parser.parse_args()

    # Read benches and rows
    config = load_config()
    names = [bench["name"] for bench in config.benches]
    chosen = args.benches or names
    unknown = [name for name in chosen if name not in names]
    unknown += [corner for corner in args.corners or [] if corner not in config.corners]
    if unknown:
        sys.exit(f"error: no bench or corner {unknown} in {CONFIG}; there are {names} and {config.corners}")
    # Leave out the benches that no corner bears on, since they carry no wire load either
    unloaded = {bench["name"]: bench["no_corners"] for bench in config.benches
                if bench["name"] in chosen and "no_corners" in bench}
    chosen = [name for name in chosen if name not in unloaded]
    rows = [row for row in config.rows if row.bench in chosen]

    # Name the base runs before running anything
    try:
        bases = base_runs(args.base, names)
    except ValuesError as error:
        sys.exit(f"error: {error}")
    for folder, _ in bases:
        try:
            where = folder_name(folder, False)
        except ValuesError as error:
            sys.exit(f"error: base run {error}")
        if not recorded_commit(folder):
            sys.exit(f"error: base run {where} has no {folder.name}.commit beside it, so the table cannot name"
                     " its commit; write there the commit that the run was made from")

    # Run longest first, at the corners of each bench's rows
    minutes = {bench["name"]: bench.get("minutes", 0) for bench in config.benches}
    logs, jobs = {}, []
    for name in sorted(chosen, key=lambda name: -minutes[name]):
        corners = [corner for corner in config.corners if any(corner in row.corners for row in rows if row.bench == name)]
        for corner in corners or config.corners:
            out = ROOT / RUNS / f"{name}_{corner}"
            logs[(name, corner)] = out
            jobs.append((f"{name} {corner}", sim_command(name, corner, DOUBLED_WIRE, out.relative_to(ROOT)), out))
    for name in {row.bench for row in rows} - set(names):
        for corner in config.corners:
            logs[(name, corner)] = ROOT / RUNS / f"{name}_{corner}"
    if not args.no_run:
        chosen_jobs = [job for job in jobs if not args.corners or job[0].split()[1] in args.corners]
        print(f"{len(chosen_jobs)} runs, {args.jobs} at once", flush=True)
        run_all(chosen_jobs, args.jobs)

    # Read both runs
    base = read_bases(bases, config)
    doubled = read_runs([out for _, _, out in jobs], config, DOUBLED_WIRE)

    # Write the table
    runs = [(label, out) for label, _, out in jobs]
    scope = ", ".join(chosen) if args.benches else ""
    # A table written again from the same doubled runs keeps their written causes
    table = ROOT / args.out
    kept = written_causes(table.read_text()) if args.no_run and table.is_file() else {}
    text, missing = wire_table(config, rows, base, doubled, bases, runs, logs, scope, kept, unloaded)
    (ROOT / args.out).write_text(text)
    print(f"wrote {args.out}: {len(rows)} rows, {missing} with a figure missing")
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
