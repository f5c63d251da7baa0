"""Bench log follower"""

import os
import signal
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "follow_bench.sh"

# The stand-in for signoff empties its out folder, writes the log late and line by line,
# then prints its own lines and exits with FAKE_EXIT. On SIGTERM it leaves a mark and exits.
FAKE_SIGNOFF = """#!/usr/bin/env bash
trap 'touch "$FAKE_MARK"; exit 143' TERM
bench=$3
while [ $# -gt 0 ]; do
    case $1 in
        --corner) corner=$2; shift ;;
        --out) out=$2; shift ;;
    esac
    shift
done
rm -rf "$out"
sleep 0.5
mkdir -p "$out/spec/$bench/$corner"
log=$out/spec/$bench/$corner/command.log
echo "step 1" >> "$log"
for count in $(seq "$FAKE_PAUSES"); do
    sleep 0.1
done
echo "step 2" >> "$log"
echo "row loop_phase_error, met"
echo "SIGNOFF OPEN"
exit "$FAKE_EXIT"
"""


@pytest.fixture
def bench(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    out = tmp_path / "out"
    stale = out / "spec" / "loop" / "tt_25c" / "command.log"
    stale.parent.mkdir(parents=True)
    stale.write_text("line of the last run\n")
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               FAKE_MARK=str(tmp_path / "terminated"), FAKE_PAUSES="5", FAKE_EXIT="3")
    command = ["bash", str(SCRIPT), "signoff/magquadclock.toml", "loop", "tt_25c", str(out)]
    return command, env, tmp_path


def test_log_then_signoff_lines(bench):
    command, env, _ = bench
    print("fake signoff exiting with 3 after two log lines")
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    print("\n".join(lines))
    assert result.returncode == 3
    assert "line of the last run" not in result.stdout
    assert lines[0].startswith("signoff sim signoff/magquadclock.toml loop --corner tt_25c --out ")
    order = [lines.index(text) for text in
             ("step 1", "step 2", "signoff ended with exit code 3", "row loop_phase_error, met", "SIGNOFF OPEN")]
    assert order == sorted(order)


def reset_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_DFL)


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["interrupt", "terminate"])
def test_signal_stops_signoff(bench, number):
    command, env, tmp_path = bench
    env["FAKE_PAUSES"] = "600"
    print(f"sending {signal.Signals(number).name} while the fake signoff runs")
    # Start with SIGINT at its default, because a background runner may hand it down ignored,
    # and bash cannot trap a signal that was ignored when it started.
    process = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, text=True,
                               start_new_session=True, preexec_fn=reset_interrupt)
    try:
        seen = []
        for line in process.stdout:
            seen.append(line.rstrip("\n"))
            if seen[-1] == "step 1":
                break
        print(f"log line seen while signoff runs: {seen[-1]}")
        process.send_signal(number)
        rest, _ = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    print(rest)
    assert seen[-1] == "step 1"
    assert process.returncode == 143
    assert "signoff ended with exit code 143" in rest
    assert "step 2" not in rest
    assert (tmp_path / "terminated").is_file()


def test_usage():
    print("too few arguments")
    result = subprocess.run(["bash", str(SCRIPT), "signoff/magquadclock.toml"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.startswith("usage:")
