"""Values parsing and margin tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import loop  # noqa: E402
import wires2x  # noqa: E402
from wires2x import ValuesError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wires2x"


@pytest.fixture(scope="module")
def config():
    return wires2x.load_config()


def row(config, name):
    return next(one for one in config.rows if one.name == name)


def figures(config, folder, conditions):
    return wires2x.gather(wires2x.read_values(CASES / folder), config, conditions)


def checkout(folder):
    (folder / "signoff").mkdir(parents=True)
    (folder / wires2x.CONFIG).write_text("")
    return folder


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A checkout of the project in tmp_path, taken as the project's root."""
    root = checkout(tmp_path / "main")
    monkeypatch.setattr(wires2x, "ROOT", root)
    return root


# Known margins

def test_max_only_row(config):
    dead_zone = row(config, "pfd_dead_zone")
    print("dead zone 0.25 ps against at most 1 ps")
    assert wires2x.margin(dead_zone, 0.25) == pytest.approx(0.75)
    assert wires2x.margin(dead_zone, 1.5) == pytest.approx(-0.5)


def test_min_only_row(config):
    high = row(config, "vco_high")
    print("highest frequency 7.5 GHz against at least 5 GHz")
    assert wires2x.margin(high, 7.5) == pytest.approx(2.5)
    assert wires2x.margin(high, 4.0) == pytest.approx(-1.0)


def test_row_with_both_limits(config):
    bandwidth = row(config, "bandwidth")
    print("bandwidth 15 to 25 MHz, nearer each end in turn")
    assert wires2x.margin(bandwidth, 19) == pytest.approx(4)
    assert wires2x.margin(bandwidth, 24) == pytest.approx(1)
    assert wires2x.margin(bandwidth, 26) == pytest.approx(-1)
    assert wires2x.margin(bandwidth, 13) == pytest.approx(-2)


def test_values_file_gives_known_margins(config):
    base = figures(config, "base", {})
    doubled = figures(config, "doubled", {"cwire": 3e-16})
    expected = {
        "pfd_dead_zone": (0.75, 0.5),
        "vco_high": (2.5, 1.25),
        "vco_low": (0.5, -0.25),
        "bandwidth": (4, 0.5),
        "counter_count": (0, -1),
    }
    for name, (before, after) in expected.items():
        one = row(config, name)
        print(f"{name}: margins {before} and {after}")
        assert wires2x.worst(one, base[(name, "tt_25c")])[1] == pytest.approx(before)
        assert wires2x.worst(one, doubled[(name, "tt_25c")])[1] == pytest.approx(after)


# Worst picks

@pytest.mark.parametrize("name, values, picked", [
    ("pfd_dead_zone", [0.2, 0.9], 0.9),
    ("vco_high", [5.5, 7.0], 5.5),
    ("bandwidth", [16.0, 24.5], 24.5),
    ("bandwidth", [15.5, 24.0], 15.5),
])
def test_worst_in_both_orders(config, name, values, picked):
    one = row(config, name)
    print(f"{name}: worst of {values} is {picked}")
    assert wires2x.worst(one, values)[0] == picked
    assert wires2x.worst(one, values[::-1])[0] == picked


def test_nan_is_worst(config):
    one = row(config, "pfd_dead_zone")
    value, distance = wires2x.worst(one, [0.1, math.nan])
    assert math.isnan(value) and math.isnan(distance)
    assert wires2x.verdict(one, [math.nan, 0.1])[0] == "missed"


def test_no_value_is_missing(config):
    assert wires2x.verdict(row(config, "spur"), []) == ("missing", None, None)
    with pytest.raises(ValuesError):
        wires2x.worst(row(config, "spur"), [])


# Broken inputs

@pytest.mark.parametrize("case", ["cut.csv", "garbled.csv", "wrong_header.csv"])
def test_broken_values_file_fails(case):
    print(f"reading {case}")
    with pytest.raises(ValuesError):
        wires2x.parse_values((CASES / case).read_text(), case)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="missing"):
        wires2x.read_values(tmp_path)


def test_empty_values_file_fails():
    with pytest.raises(ValuesError):
        wires2x.parse_values("", "empty")


def test_wrong_conditions_fail(config):
    print("a 0.15 fF file read as the doubled run")
    with pytest.raises(ValuesError, match="expected"):
        figures(config, "base", {"cwire": 3e-16})


def test_row_in_two_runs_fails(config):
    base = figures(config, "base", {})
    with pytest.raises(ValuesError, match="two runs"):
        wires2x.gather(wires2x.read_values(CASES / "base"), config, {}, base)


def test_unknown_row_and_unit_fail(config):
    with pytest.raises(ValuesError, match="not in the configuration"):
        wires2x.gather([("nokit_row", "tt_25c", {}, 1.0, "")], config, {})
    with pytest.raises(ValuesError, match="configuration says"):
        wires2x.gather([("spur", "tt_25c", {}, -60.0, "dB")], config, {})
    with pytest.raises(ValuesError, match="unknown corner"):
        wires2x.gather([("spur", "nokit_corner", {}, -60.0, "dBc")], config, {})


@pytest.mark.parametrize("text", ["", "cwire=3e-16", "tt_25c cwire", "tt_25c cwire=big"])
def test_bad_where_fails(text):
    with pytest.raises(ValuesError):
        wires2x.parse_where(text)


def test_where_with_conditions():
    assert wires2x.parse_where("ff_m40c temp=125 vdd=0.665") == ("ff_m40c", {"temp": 125.0, "vdd": 0.665})


# Table

def test_table_marks_missed_and_missing(config):
    names = ["pfd_dead_zone", "vco_low", "spur"]
    rows = [row(config, name) for name in names]
    logs = {(one.bench, corner): CASES / f"{one.bench}_{corner}" for one in rows for corner in config.corners}
    text, missing = wires2x.wire_table(config, rows, figures(config, "base", {}),
                                       figures(config, "doubled", {"cwire": 3e-16}), [(CASES / "base", None)], [], logs)
    print(text)
    assert "``vco_low`` at tt_25c is missed at 0.3 fF." in text
    assert "Cause: not yet stated." in text
    assert "``spur`` at tt_25c is missing at 0.3 fF. The run's log says::" in text
    assert "timestep too small" in text
    assert "``pfd_dead_zone`` at tt_25c is" not in text
    # every row at ss_125c and ff_m40c has no figure in either file
    assert missing == 3 * 2 + 1


# Runs named by folder and commit

def test_folders_are_named_from_the_project_root(project):
    print(f"runs under {project}")
    named = ("build/wires2x/loop_ss_125c", False)
    assert wires2x.project_folder(project / "build" / "wires2x" / "loop_ss_125c") == named
    assert wires2x.project_folder("build/wires2x/loop_ss_125c") == named
    assert wires2x.folder_name(project / "build" / "crossings" / ".." / "wires2x" / "loop_ss_125c") \
        == "``build/wires2x/loop_ss_125c``"


def test_folder_of_another_checkout_says_so(project, tmp_path):
    clone = checkout(tmp_path / "ci" / "main")
    print(f"base run in {clone}")
    base = clone / "build" / "signoff" / "magquadclock"
    assert wires2x.project_folder(base) == ("build/signoff/magquadclock", True)
    assert wires2x.folder_name(base) == "``build/signoff/magquadclock`` in another checkout"


def test_folder_outside_every_checkout_is_refused(project, tmp_path):
    print("a folder of this machine that no checkout holds")
    with pytest.raises(ValuesError, match="no checkout"):
        wires2x.project_folder(tmp_path / "elsewhere" / "loop_ss_125c")
    with pytest.raises(ValuesError, match="no checkout"):
        wires2x.folder_name("../elsewhere/loop_ss_125c")


def test_log_lines_lose_the_project_root(project):
    line = f"ngspice failed in {project}/build/wires2x/pump_tt_25c/spec; cd {project} && ngspice; {project}2/spec"
    print(wires2x.project_text(line))
    assert wires2x.project_text(line) == \
        f"ngspice failed in build/wires2x/pump_tt_25c/spec; cd . && ngspice; {project}2/spec"


def test_log_lines_lose_another_checkouts_root(project, tmp_path):
    clone = checkout(tmp_path / "snapshot")
    line = f"quadrature: {clone}/build/wires2x/quadrature_ff_m40c/spec/s04: spacings still move by 0.05 ps/cycle"
    print(wires2x.project_text(line))
    assert wires2x.project_text(line) == \
        "quadrature: build/wires2x/quadrature_ff_m40c/spec/s04: spacings still move by 0.05 ps/cycle"


def test_table_names_runs_by_project_folder_and_commit(config, project, tmp_path):
    base = checkout(tmp_path / "ci" / "main") / "build" / "signoff" / "magquadclock"
    (base / "spec").mkdir(parents=True)
    (base / "spec" / "values.csv").write_text((CASES / "base" / "spec" / "values.csv").read_text())
    Path(f"{base}.commit").write_text("ae1670e83bbd\n")
    run = project / "build" / "wires2x" / "pump_tt_25c"
    run.parent.mkdir(parents=True)
    Path(f"{run}.commit").write_text("3b63567c5e2b with uncommitted changes\n")
    Path(f"{run}.log").write_text(f"pump tt_25c cwire=3e-16: ngspice failed in {run}/spec/pump/tt_25c_cwire_3e-16\n"
                                  "cpu 75 s\nexit 1\n")
    logs = {("pump", corner): run.parent / f"pump_{corner}" for corner in config.corners}
    text, _ = wires2x.wire_table(config, [row(config, "spur")], figures(config, "base", {}), {}, [(base, None)],
                                 [("pump tt_25c", run)], logs)
    print(text)
    assert str(tmp_path) not in text
    assert ".. At 0.15 fF: build/signoff/magquadclock in another checkout (commit ae1670e83bbd)." in text
    assert "     - ``build/signoff/magquadclock`` in another checkout\n     - ae1670e83bbd\n" in text
    assert "     - ``build/wires2x/pump_tt_25c``\n     - 3b63567c5e2b with uncommitted changes\n     - exit 1\n" \
        "     - 75\n" in text
    assert "ngspice failed in build/wires2x/pump_tt_25c/spec/pump/tt_25c_cwire_3e-16" in text


@pytest.mark.parametrize("where, message", [("outside", "no checkout"), ("inside", "commit")])
def test_base_run_without_a_name_is_refused(config, project, tmp_path, monkeypatch, where, message):
    base = tmp_path / "elsewhere" if where == "outside" else project / "build" / "signoff" / "magquadclock"
    (base / "spec").mkdir(parents=True)
    (base / "spec" / "values.csv").write_text((CASES / "base" / "spec" / "values.csv").read_text())
    monkeypatch.setattr(wires2x, "load_config", lambda: config)
    monkeypatch.setattr(sys, "argv", ["wires2x.py", "--no-run", "--benches", "pfd", "--base", str(base)])
    print(f"base run {where} the project, no commit file")
    with pytest.raises(SystemExit, match=message):
        wires2x.main()
    assert not (project / wires2x.TABLE).exists()


def test_base_entries_name_their_benches(config):
    names = [bench["name"] for bench in config.benches]
    bases = wires2x.base_runs(["build/signoff/magquadclock", "vco,pump=build/wires2x/base"], names)
    print(bases)
    assert bases == [(wires2x.ROOT / "build/signoff/magquadclock", None),
                     (wires2x.ROOT / "build/wires2x/base", ["vco", "pump"])]
    for entry in ["nokit=build/wires2x/base", "=build/wires2x/base", "vco,=build/wires2x/base"]:
        with pytest.raises(ValuesError):
            wires2x.base_runs([entry], names)


def test_base_gives_only_its_own_benches(config):
    base = wires2x.read_bases([(CASES / "base", ["pfd"])], config)
    print(sorted(base))
    assert base and {name for name, _ in base} == {"pfd_dead_zone"}
    both = wires2x.read_bases([(CASES / "base", ["pfd"]), (CASES / "base", ["pump", "vco"])], config)
    assert {row(config, name).bench for name, _ in both} == {"pfd", "pump", "vco"}
    with pytest.raises(ValuesError, match="two runs"):
        wires2x.read_bases([(CASES / "base", None), (CASES / "base", ["pfd"])], config)


def test_bench_without_a_base_is_named_once(config):
    rows = [row(config, name) for name in ["pfd_dead_zone", "spur"]]
    logs = {(one.bench, corner): CASES / f"{one.bench}_{corner}" for one in rows for corner in config.corners}
    bases = [(CASES / "base", ["pfd"])]
    text, missing = wires2x.wire_table(config, rows, wires2x.read_bases(bases, config),
                                       figures(config, "doubled", {"cwire": 3e-16}), bases, [], logs)
    print(text)
    assert "No run at 0.15 fF is named for the benches pump. Their" in text
    assert "``spur`` at tt_25c is missing at 0.15 fF" not in text
    assert "     - pfd\n" in text
    assert missing >= 3


def test_written_causes_of_doubled_runs_are_kept(config):
    rows = [row(config, name) for name in ["vco_low", "spur"]]
    logs = {(one.bench, corner): CASES / f"{one.bench}_{corner}" for one in rows for corner in config.corners}
    before, _ = wires2x.wire_table(config, rows, figures(config, "base", {}),
                                   figures(config, "doubled", {"cwire": 3e-16}), [(CASES / "base", None)], [], logs)
    heading = "``vco_low`` at tt_25c is missed at 0.3 fF."
    edited = before.replace(f"{heading}\n\nCause: not yet stated.", f"{heading}\n\nCause: the ring's\nwire load.")
    kept = wires2x.written_causes(edited)
    print(kept)
    assert kept == {heading: ["Cause: the ring's", "wire load."]}
    after, _ = wires2x.wire_table(config, rows, {}, figures(config, "doubled", {"cwire": 3e-16}), [], [], logs,
                                  kept=kept)
    assert f"{heading}\n\nCause: the ring's\nwire load.\n" in after


def test_benches_without_corners_are_left_out(config, project, monkeypatch):
    base = project / "build" / "signoff" / "magquadclock"
    (base / "spec").mkdir(parents=True)
    (base / "spec" / "values.csv").write_text((CASES / "base" / "spec" / "values.csv").read_text())
    Path(f"{base}.commit").write_text("ae1670e83bbd\n")
    (project / "doc").mkdir()
    monkeypatch.setattr(wires2x, "load_config", lambda: config)
    monkeypatch.setattr(sys, "argv", ["wires2x.py", "--no-run", "--benches", "pfd", "logic", "--base", str(base)])
    print("pfd and logic from runs already made")
    with pytest.raises(SystemExit):
        wires2x.main()
    text = (project / wires2x.TABLE).read_text()
    assert "The ``logic`` bench has no corners in the configuration" in text
    assert "``logic_bench``" not in text and "``pfd_dead_zone``" in text


def test_written_causes_of_missing_rows_are_kept(config):
    rows = [row(config, "spur")]
    logs = {("pump", corner): CASES / f"pump_{corner}" for corner in config.corners}
    before, _ = wires2x.wire_table(config, rows, {}, {}, [], [], logs)
    heading = "``spur`` at tt_25c is missing at 0.3 fF."
    quoted = before.index(f"{heading} The run's log says::")
    end = before.index("\n\n", before.index("\n\n", quoted) + 2)
    edited = before[:end] + "\n\nCause: the pump bench's\nsolver." + before[end:]
    kept = wires2x.written_causes(edited)
    print(kept)
    assert kept == {heading: ["Cause: the pump bench's", "solver."]}
    after, _ = wires2x.wire_table(config, rows, {}, {}, [], [], logs, kept=kept)
    assert after == edited


def test_cpu_seconds_come_from_the_log(tmp_path):
    run = tmp_path / "pfd_tt_25c"
    Path(f"{run}.log").write_text("signoff sim ...\ncpu_seconds = 5\ncpu 412 s\nexit 0\n")
    assert wires2x.cpu_seconds(run) == "412"
    assert wires2x.cpu_seconds(tmp_path / "vco_tt_25c") == ""


def test_loop_runs_carry_their_settling(config, project, tmp_path):
    rows = [row(config, "lock_corners")]
    logs = {("loop", corner): project / f"loop_{corner}" for corner in config.corners}
    text, _ = wires2x.wire_table(config, rows, {}, {}, [], [], logs)
    print(text)
    assert f"``LOOP_SETTLE_CYCLES={wires2x.SETTLE_CYCLES}``" in text
    assert "No run at 0.15 fF is named for the benches loop." in text


def test_crossing_table_names_folders_from_the_root(config, project):
    runs = project / "build" / "crossings"
    pump = runs / "pump_ss_cold"
    runs.mkdir(parents=True)
    Path(f"{pump}.log").write_text(f"pump ss_125c temp=-40.0: ngspice: timestep too small; see {pump}/spec/run.log\n"
                                   "exit 1\n")
    Path(f"{pump}.commit").write_text("ae1670e83bbd\n")
    out = rerun_case(runs, "garbled_run.log")
    Path(f"{out}.log").write_text("exit 2\n")
    Path(f"{out}.commit").write_text("3b63567c5e2b\n")
    conditions = [one for one in crossings.CONDITIONS if one[0] in ("ss_cold", "tt_low_passives")]
    planned = [("pump", "ss_cold", "signoff"), ("pump", "tt_low_passives", "own")]
    text, _ = crossings.crossing_table(config, planned, conditions, lambda bench, name: runs / f"{bench}_{name}")
    print(text)
    assert str(project) not in text
    assert "see build/crossings/pump_ss_cold/spec/run.log" in text
    assert "``build/crossings/pump_tt_low_passives/rerun``" in text
    assert "build/crossings/pump_tt_low_passives/rerun/run.log:" in text
    assert "ae1670e83bbd" in text and "3b63567c5e2b" in text


def test_every_block_has_a_crossing_bench(config):
    benches = crossings.check_blocks(config)
    print(f"crossing benches {benches}")
    assert set(benches) == {"pfd", "pump", "vco", "divider", "fbdiv", "counter", "detector"}


def test_crossing_table_counts_runs(config, tmp_path):
    condition = [crossings.CONDITIONS[0]]
    pfd = tmp_path / "pfd_ss_cold"
    (pfd / "spec").mkdir(parents=True)
    (pfd / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npfd_dead_zone,ss_125c temp=-40.0,1.5,ps,schematic\n")
    Path(f"{pfd}.log").write_text("pfd ss_125c temp=-40.0: dead_zone_ps=1.5\nexit 1\n")
    pump = tmp_path / "pump_ss_cold"
    Path(f"{pump}.log").write_text("SIGNOFF ERROR: the deck of bench pump never uses {cscale}\nexit 2\n")
    runs = [(bench, "ss_cold", "signoff") for bench in ["pfd", "pump", "vco"]]
    text, counts = crossings.crossing_table(config, runs, condition, lambda bench, name: tmp_path / f"{bench}_{name}")
    print(text)
    assert counts == {"met": 0, "missed": 1, "missing": 4}
    assert "Bench ``pfd`` missed ``pfd_dead_zone`` at ``ss_cold``." in text
    assert "   SIGNOFF ERROR: the deck of bench pump never uses {cscale}" in text
    assert "Bench ``vco`` has not been run at any crossing" in text


# Passive crossings

CROSSING_CASES = ROOT / "tests" / "cases" / "crossings"


def test_set_params_changes_only_the_spread():
    before = (CROSSING_CASES / "run.sp").read_text()
    after = crossings.set_params(before, {"rscale": 0.8, "cscale": 0.8})
    changed = [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]
    print(f"changed lines {changed}")
    assert len(before.splitlines()) == len(after.splitlines())
    assert changed == [(".param rscale=1", ".param rscale=0.8"), (".param cscale=1", ".param cscale=0.8")] * 2
    assert "{10k*rscale}" in after and ".param rscale_note=1" in after


def test_run_deck_without_spread_fails():
    print("run.sp with its rscale and cscale lines taken out")
    with pytest.raises(ValuesError, match="rscale"):
        crossings.set_params((CROSSING_CASES / "no_params.sp").read_text(), {"rscale": 0.8, "cscale": 0.8})


def test_deck_command_must_be_ngspice_on_run_deck():
    folder = "/nokit/spec/pump/tt_25c"
    crossings.deck_command(f"cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n", folder)
    with pytest.raises(ValuesError):
        crossings.deck_command(f"cd {folder} && stdbuf -oL ngspice -b /elsewhere/run.sp", folder)
    with pytest.raises(ValuesError):
        crossings.deck_command(f"cd {folder} && ngspice {folder}/run.sp", folder)


def test_printed_figures():
    text = (CROSSING_CASES / "moved_run.log").read_text()
    figures = wires2x.parse_printed(text, "moved_run.log", ["spur_dbc"])
    print(figures)
    assert figures["spur_dbc"] == [-59.9] and figures["ripple_fref_uv"] == [176.1]
    assert "TEMP" not in figures
    with pytest.raises(ValuesError, match="spur_dbc"):
        wires2x.parse_printed((CROSSING_CASES / "garbled_run.log").read_text(), "garbled_run.log", ["spur_dbc"])


@pytest.mark.parametrize("bench, method", [
    ("pfd", "own"), ("pump", "own"), ("vco", "own"), ("detector", "own"),
    ("fbdiv", None), ("counter", None), ("divider", None), ("model", "signoff"), ("quadrature", "signoff"),
])
def test_passive_method_follows_the_netlists(config, bench, method):
    print(f"{bench}: {method}")
    assert crossings.passive_method(config, bench) == method


def test_blocks_without_passives_say_why(config):
    lines = {line[0]: line[2] for line in crossings.block_lines(config)}
    for cell in ["feedback_divider", "freq_counter", "shil_divider", "vco_buffer", "phase_buffer"]:
        assert lines[f"``{cell}``"].startswith("none, because"), cell
    assert "``model`` (signoff)" in lines["``loop_filter``"]
    assert "``pump`` (own rerun)" in lines["``loop_filter``"]
    assert "other cells hold passives" in lines["``pfd``"]


def rerun_case(tmp_path, log, exits="ngspice 0\n"):
    out = tmp_path / "pump_tt_low_passives"
    plain = out / "spec" / "pump" / "tt_25c"
    plain.mkdir(parents=True)
    (plain / "run.log").write_text((CROSSING_CASES / "plain_run.log").read_text())
    (out / crossings.RERUN).mkdir()
    if log:
        (out / crossings.RERUN / "run.log").write_text((CROSSING_CASES / log).read_text())
    (out / crossings.RERUN / "exits.txt").write_text(exits)
    return out


def test_rerun_that_moved_is_read(config, tmp_path):
    figures, problems, moved = crossings.rerun_result(config, "pump", rerun_case(tmp_path, "moved_run.log"))
    print(figures, problems, moved)
    assert figures["spur_dbc"] == [-59.9] and not problems
    assert "spur_dbc -61.85 to -59.9" in moved


@pytest.mark.parametrize("log, exits, problem", [
    ("plain_run.log", "ngspice 0\n", "moved no printed figure"),
    ("cut_run.log", "ngspice 0\n", "no figure spur_dbc"),
    ("garbled_run.log", "ngspice 0\n", "not a number"),
    ("moved_run.log", "ngspice 1\n", "ngspice exited 1"),
    ("moved_run.log", "ngspice 0\npost 1\n", "post exited 1"),
    (None, "ngspice 1\n", "no figure spur_dbc"),
])
def test_bad_rerun_fails(config, tmp_path, log, exits, problem):
    figures, problems, _ = crossings.rerun_result(config, "pump", rerun_case(tmp_path, log, exits))
    print(f"{log}, {exits.strip()}: {problems}")
    assert any(problem in one for one in problems)


def test_own_rerun_rows_are_marked(config, project):
    out = rerun_case(project, "moved_run.log")
    Path(f"{out}.log").write_text("exit 0\n")
    condition = [one for one in crossings.CONDITIONS if one[0] == "tt_low_passives"]
    text, counts = crossings.crossing_table(config, [("pump", "tt_low_passives", "own")], condition,
                                            lambda bench, name: project / f"{bench}_{name}")
    print(text)
    assert counts == {"met": 1, "missed": 0, "missing": 0}
    assert "met (own rerun, not judged by signoff)" in text
    assert "spur_dbc -61.85 to -59.9" in text


def test_failed_rerun_counts_no_figure(config, project):
    out = rerun_case(project, "moved_run.log", "ngspice 1\n")
    (out / crossings.RERUN / "run.log").write_text(
        (CROSSING_CASES / "moved_run.log").read_text() + "Warning: source stepping failed\n")
    Path(f"{out}.log").write_text("exit 2\n")
    condition = [one for one in crossings.CONDITIONS if one[0] == "tt_low_passives"]
    text, counts = crossings.crossing_table(config, [("pump", "tt_low_passives", "own")], condition,
                                            lambda bench, name: project / f"{bench}_{name}")
    print(text)
    assert counts == {"met": 0, "missed": 0, "missing": 1}
    assert "ngspice exited 1" in text and "source stepping failed" in text
    assert "printed spur_dbc = -59.9 in a run that does not count" in text


# Loop bench started from a settling run

TOP = (Path("magquadclock_idle.sp"), "magquadclock_idle")


def test_plain_loop_deck_keeps_its_preset():
    deck = loop.ip_deck(TOP, 3, 16, 0.4, {"xpump.nbias": 0.3}, "0 0", "0", 1e-8)
    print(deck.splitlines()[-1])
    assert deck.splitlines()[-1] == ".tran 2.5p 1.000000e-08 uic"
    assert ".ic v(vctrl)=0.400000 v(xdut.vc1)=0.400000" in deck and ".ic v(xdut.xpump.nbias)=0.300000" in deck
    assert ".include settle" not in deck


def test_settling_deck_keeps_only_its_end():
    deck = loop.ip_deck(TOP, 3, 16, 0.4, {}, "0 0", "0", 1e-8, start=5e-9)
    assert deck.splitlines()[-1] == ".tran 2.5p 1.000000e-08 5.000000e-09 uic"


def test_warm_deck_starts_from_the_written_state():
    deck = loop.ip_deck(TOP, 3, 16, 0.4, {"xpump.nbias": 0.3}, "0 0", "0.7", 1e-8, warm=Path("settle/state.ic"))
    print(deck.splitlines()[-1])
    assert deck.splitlines()[-1] == ".tran 2.5p 1.000000e-08"
    assert ".include settle/state.ic" in deck
    assert not [line for line in deck.splitlines() if line.startswith(".ic")]


def test_raw_file_is_read(tmp_path):
    (tmp_path / "run.sp").write_text("""raw file case
V1 a 0 pwl(0 0 1n 0.7)
R1 a b 1k
C1 b 0 1p
.tran 10p 3n 2n
.control
run
write state.raw
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = loop.read_raw(tmp_path / "state.raw")
    print({name: values[-1] for name, values in vectors.items()})
    assert vectors["time"][0] >= 2e-9 and vectors["time"][-1] == pytest.approx(3e-9)
    assert vectors["v(a)"][-1] == pytest.approx(0.7)
    assert vectors["i(v1)"] == pytest.approx((vectors["v(b)"] - vectors["v(a)"]) / 1e3, abs=1e-9)


def test_cut_raw_file_fails(tmp_path):
    test_raw_file_is_read(tmp_path)
    data = (tmp_path / "state.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    print("raw file without its last number")
    with pytest.raises(loop.spice.SpiceError, match="values"):
        loop.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_bytes(data[:data.find(b"Binary:")])
    with pytest.raises(loop.spice.SpiceError, match="no binary"):
        loop.read_raw(tmp_path / "text.raw")
