"""ngspice runs"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from mqc import measure

# Log lines that void a run, whatever the exit code, because ngspice can abort
# and still exit 0. A singular matrix at the operating point is not among them,
# because gmin stepping clears it and the log says so only in passing. A failed
# gmin stepping is not among them either, because ngspice then goes on to
# source stepping, and only a failure of that leaves no operating point.
FAILED = re.compile(
    r"^\s*(?:error|fatal).*|.*(?:aborted|timestep too small|iteration limit|source stepping failed"
    r"|no convergence|can't find|cannot open|not found|unknown (?:subckt|model)).*",
    re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


def environment(bench, sigma=False):
    """Sign-off settings of a command bench: its folder, header, netlist and vdd.

    With sigma the one-fin threshold sigma follows. Exits with the bench's
    name on any setting that is missing, or when the user init does not load
    the OSDI model.
    """
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"]
    if sigma:
        names.append("SIGNOFF_VT_SIGMA_ONE_FIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: not set: {', '.join(missing)}")
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not init.is_file() or "osdi" not in init.read_text():
        sys.exit(f"{bench}: {init} does not load the OSDI model")
    settings = (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    if sigma:
        settings += (float(os.environ["SIGNOFF_VT_SIGMA_ONE_FIN"]),)
    return settings


def set_params(text, parameters, source):
    """A deck's text with each named '.param name = value' line set, one line a name.

    source names the deck in the error raised when a name has no line or more than one.
    """
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.12g}", text)
        if count != 1:
            raise SpiceError(f"{source} has {count} lines '.param {name} = ...', one expected")
    return text


def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def run(folder, deck, outputs=(), done_mark="Total analysis time", env=None, quiet=False):
    """Run one deck in its own folder and check its log.

    deck is the whole text of run.sp. outputs are file names the run must write.
    Returns the log text and the CPU seconds of the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # check the log and the outputs
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in FAILED.findall(text)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {folder}: exit {done.returncode}, {bad[:3]}")
    if done_mark and done_mark not in text:
        raise SpiceError(f"ngspice did not finish in {folder}: no '{done_mark}' in run.log")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    if not quiet:
        print(f"{folder.name}: {time.time() - started:.0f} s", flush=True)
    return text, cpu


def transient(folder, body, vectors, title=None, header=(), quiet=False):
    """Run a transient deck and return its waveforms, resampled on the print step.

    body holds the circuit and the .tran line; header lists files to .include first.
    """
    title = title or Path(folder).name
    includes = "".join(f".include {path}\n" for path in header)
    names = " ".join(vectors)
    deck = f"""{title}
{includes}{body}
.control
set wr_singlescale
set wr_vecnames
save {names}
run
linearize {names}
wrdata waves.dat {names}
.endc
.end
"""
    run(folder, deck, outputs=("waves.dat",), done_mark="No. of Data Rows", quiet=quiet)
    return measure.load_wrdata(Path(folder) / "waves.dat")
