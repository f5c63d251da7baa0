#!/usr/bin/env python3
"""Closed loop on transistors"""

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
from mqc import measure, quadrature, spice  # noqa: E402
from mqc.mismatch import cell_lines  # noqa: E402
from mqc.compare import step_error_pct  # noqa: E402

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "loop")).resolve()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
NSEL = 0b10
TRIM_CODE = 64
PRESET = 0.5
PROBE_TIME = 7.5e-9
PROBE_SETTLE = 3e-9
FIRST_EDGE_AFTER = 3e-9
CYCLES = 10
LAST_EDGE_MARGIN = 0.5e-9
STEP = 20e-12
EDGE = 20e-12
MODEL_START_ERROR = 50e-12
# LOOP_WHOLE=1 runs the whole IP, counter included, to check the idle counter against it.
WHOLE = os.environ.get("LOOP_WHOLE", "0") == "1"
COUNT_PORTS = tuple(f"count{bit}" for bit in range(10, -1, -1))

def bits(value, width):
    """Return the bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def run_spice(name, body, vectors):
    """Run one deck in its own folder and return its waveforms."""
    try:
        return spice.transient(WORK / name, body, vectors, header=(HEADER, NETLIST))
    except spice.SpiceError as error:
        sys.exit(f"error: {error}")


# Bias preset

def bias_state(icp_code, vctrl):
    """Operating point of the pump and the oscillator bias at the start voltage, idle pump.

    The pump's reference and replica loops settle through 1 to 2 pF, over about 100 ns from zero, far
    longer than the transistor run. Their nodes start at this operating point instead. vbp and vbn start
    there too, because a step on them at the start couples through the tuning devices' gate overlap
    into vctrl, about 10 mV.
    """
    folder = WORK / "bias"
    codes = "\n".join(f"Vicp{k} icp{k} 0 {VDD * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5)))
    deck = f"""bias operating point
.include {HEADER}
.include {NETLIST}
Vdd vdd 0 {VDD}
Vctrl vctrl 0 {vctrl:.6f}
{codes}
Vup up 0 0
Vupb upb 0 {VDD}
Vdn dn 0 0
Vdnb dnb 0 {VDD}
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump
Xbias vctrl vbp vbn vdd 0 vco_bias
.control
op
print all > op.txt
.endc
.end
"""
    try:
        spice.run(folder, deck, outputs=("op.txt",), done_mark=None)
    except spice.SpiceError as error:
        sys.exit(f"error: bias operating point: {error}")
    state = {}
    for line in (folder / "op.txt").read_text().splitlines():
        match = re.match(r"^(x(?:pump|bias)\.[\w.]+|vbp|vbn) = (\S+)$", line.strip())
        if match:
            state[match[1]] = float(match[2])
    if not any(name.startswith("xpump.") for name in state) or not {"vbp", "vbn"} <= set(state):
        sys.exit(f"error: no pump nodes in {folder / 'op.txt'}")
    return state


# Behavioural settling run

def behavioural_loop(name, f0, kvco, v0, icp, mismatch, offset, filter_values, step):
    """Settle the fitted behavioural loop from the preset with a phase error, then take the step.

    Returns the figures of the run, the mean phase error over the five cycles before the step, and the
    times and phase errors from the step on.
    """
    folder = WORK / name
    command = [sys.executable, str(ROOT / "model" / "run_loop.py"), "--run-dir", str(folder),
               "--f0-ghz", f"{f0 / 1e9:.6f}", "--kvco-ghz-per-v", f"{kvco / 1e9:.6f}", "--v0", f"{v0:.6f}",
               "--icp-ua", f"{icp * 1e6:.4f}", "--mismatch-pct", f"{mismatch * 100:.4f}",
               "--offset-ps", f"{offset * 1e12:.4f}", "--n", str(N_DIV),
               "--r1-kohm", f"{filter_values[0] / 1e3:.6g}", "--c1-pf", f"{filter_values[1] * 1e12:.6g}",
               "--c2-pf", f"{filter_values[2] * 1e12:.6g}", "--vdd", str(VDD), "--vpreset", f"{PRESET * VDD:.4f}",
               "--start-error-ps", f"{MODEL_START_ERROR * 1e12:.1f}", "--step-ps", f"{step * 1e12:.4f}",
               "--cycles-after", str(CYCLES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"error: behavioural loop failed, see {WORK / name}.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    with open(folder / "loop_step.csv") as handle:
        rows = [row for row in csv.DictReader(handle)]
    after = [row for row in rows if int(row["cycle"]) >= 0]
    locked = [float(row["phase_error_ps"]) * 1e-12 for row in rows if -5 <= int(row["cycle"]) < 0]
    if len(after) < CYCLES or len(locked) != 5:
        sys.exit(f"error: {len(after)} cycles after the step in {folder / 'loop_step.csv'}, {CYCLES} expected")
    times = np.array([float(row["time_ns"]) for row in after]) * 1e-9
    errors = np.array([float(row["phase_error_ps"]) for row in after]) * 1e-12
    return figures, float(np.mean(locked)), times, errors


# Idle counter

def instance_nodes(line):
    """Name and nodes of an element or subcircuit instance line, or None for a comment or blank."""
    code = line.split("$", 1)[0].strip()
    if not code or code.startswith(("*", "+")):
        return None
    tokens = code.split()
    if tokens[0][0].lower() == "x":
        return tokens[0], [node.lower() for node in tokens[1:-1]]
    return quadrature.element_nodes(line)


def idle_counter(netlist_text):
    """The counter without its bit flip-flops, which hold their state while the gate is closed.

    The input inverter, the gate synchroniser and the clock gate stay, because ck2
    runs through them. Wires left only on the removed flip-flops' nets go too.
    """
    ports, body = cell_lines(netlist_text, "freq_counter")
    if ports.split()[:2] != ["ck2", "gate"]:
        raise ValueError(f"freq_counter ports {ports.strip()} do not start with ck2 gate")
    parsed = [(instance_nodes(line), line) for line in body]
    bits = [element for element, _ in parsed if element and element[0].lower().startswith("xbit")]
    if len(bits) != len(COUNT_PORTS):
        raise ValueError(f"freq_counter has {len(bits)} bit flip-flops, {len(COUNT_PORTS)} expected")
    kept = [(element, line) for element, line in parsed if element not in bits]
    driven = {node for element, _ in kept if element and element[0][0].lower() != "c" for node in element[1]}
    lines = [line for element, line in kept
             if element is None or element[0][0].lower() != "c" or set(element[1]) - {"vss", "vdd"} <= driven]
    return ".subckt freq_counter_idle ck2 gate vdd vss\n" + "\n".join(lines) + "\n.ends freq_counter_idle\n"


def idle_top(netlist_text):
    """The top level with the counter's bit flip-flops left out.

    With the gate closed the count holds, so the eleven bit flip-flops (330 of
    the IP's 1,290 transistors, each evaluated at every step) do not act on the
    loop. Their outputs (count) leave the port list. The detector stays whole,
    because with only its input inverters left their unloaded outputs stopped
    ngspice with "timestep too small" at tt_25c and ff_m40c.
    """
    top = (ROOT / "spice" / "magquadclock.sp").read_text()
    cells = [idle_counter(netlist_text)]
    counter = re.compile(rf"^Xcount ck2 gate {' '.join(COUNT_PORTS)} vdd vss freq_counter$", re.MULTILINE)
    if not counter.search(top):
        raise ValueError("spice/magquadclock.sp: the counter instance is not as expected")
    top = counter.sub("Xcount ck2 gate vdd vss freq_counter_idle", top)
    header = re.search(r"^\.subckt magquadclock (.*?)(?=^\*)", top, re.MULTILINE | re.DOTALL)
    ports = header.group(1).replace("\n+", " ").split()
    if any(name not in ports for name in COUNT_PORTS):
        raise ValueError("spice/magquadclock.sp: the top's ports lack the counter outputs")
    kept = [name for name in ports if name not in COUNT_PORTS]
    top = top.replace(header.group(0), ".subckt magquadclock_idle " + " ".join(kept) + "\n\n", 1)
    top = top.replace(".ends magquadclock", ".ends magquadclock_idle")
    return "* magquadclock with the counter's bit flip-flops left out\n\n" + "\n".join(cells) + "\n" + top


# Logic drivers

def driver(name, source):
    """Two inverters from an ideal source onto an IP input, as the logic's output cells drive it."""
    return f"""V{name}_src {name}_src 0 {source}
N{name}1n {name}_mid {name}_src 0 0 nmos_lvt l=21n nfin=2
N{name}1p {name}_mid {name}_src vdrv vdrv pmos_lvt l=21n nfin=2
N{name}2n {name} {name}_mid 0 0 nmos_lvt l=21n nfin=4
N{name}2p {name} {name}_mid vdrv vdrv pmos_lvt l=21n nfin=4
Cw_{name}_mid {name}_mid 0 {{cwire}}
Cw_{name} {name} 0 {{cwire}}"""


# Whole IP on transistors

def write_top():
    """The top-level netlist of the transistor runs, and its subcircuit's name."""
    if WHOLE:
        return ROOT / "spice" / "magquadclock.sp", "magquadclock"
    path = WORK / "magquadclock_idle.sp"
    try:
        path.write_text(idle_top(Path(NETLIST).read_text()))
    except ValueError as error:
        sys.exit(f"error: idle loads: {error}")
    return path, "magquadclock_idle"


def ip_deck(top, band, icp_code, vctrl, state, reference, enable, stop):
    """The IP with bench drivers and loads, from the top-level netlist that write_top() gives."""
    path, cell = top
    counts = " ".join(COUNT_PORTS) + " " if WHOLE else ""
    levels = {f"band{k}": bit for k, bit in zip((3, 2, 1, 0), bits(band, 4))}
    levels.update({f"icp{k}": bit for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5))})
    levels.update({"nsel1": NSEL >> 1, "nsel0": NSEL & 1, "vsel1": 0, "vsel0": 0, "gate": 0,
                   "sel1": 0, "sel0": 0, "chop": 0})
    for phase in ("i", "q", "ib", "qb"):
        levels.update({f"trim_{phase}{k}": bit for k, bit in zip(range(6, -1, -1), bits(TRIM_CODE, 7))})
    controls = "\n".join(f"V{name} {name} 0 {VDD * value}" for name, value in levels.items())
    # With uic, a node without .ic starts at 0 V, supplies included, so a capacitor to vdd would start
    # charged to the wrong voltage and knock the pump's bias off for about 100 ns.
    starts = {"vdd": VDD, "vdrv": VDD, "det_rst": VDD, "det_rst_mid": 0, "en": 0, "en_mid": VDD,
              "ref": 0, "ref_mid": VDD}
    starts.update({name: VDD * value for name, value in levels.items()})
    preset = "\n".join(f".ic v({name})={value:.6f}" for name, value in starts.items())
    preset += "\n" + "\n".join(f".ic v(xdut.{name})={value:.6f}" for name, value in sorted(state.items()))
    # KLU factors the whole IP's matrix in half the time of the default solver, with the same waveforms.
    return f""".include {path}
.options method=trap klu
Vip vdd 0 {VDD}
Vdrv vdrv 0 {VDD}

* reference, enable and detector reset through two-inverter drivers
* The detector stays in reset, as it does until the skew loop starts after
* lock. With its toggles running, the resized detector stops ngspice at
* 2.5 ps steps ("timestep too small"), and 1 ps steps would more than double
* the run. The detector bench gives its power.
{driver("ref", f"pwl({reference})")}
{driver("en", enable)}
{driver("det_rst", f"{VDD}")}

* static codes from the logic
{controls}

Xdut ref en vsel1 vsel0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 nsel1 nsel0 gate
+ trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib6 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0
+ trim_qb6 trim_qb5 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ sel1 sel0 chop det_rst fb vctrl
+ {counts}dout
+ clk_i clk_q clk_ib clk_qb vdd 0 {cell}

* output and logic loads
Cl_i clk_i 0 10f
Cl_q clk_q 0 10f
Cl_ib clk_ib 0 10f
Cl_qb clk_qb 0 10f
Cw_fb fb 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cl_dout dout 0 0.5f

.ic v(vctrl)={vctrl:.6f} v(xdut.vc1)={vctrl:.6f}
{preset}
* 80 steps a cycle at 5 GHz. A largest step of 4 ps stops ngspice at ff_m40c,
* and 3 ps takes more Newton iterations a step, so it saves only a tenth.
.tran 2.5p {stop:.6e} uic
"""


def reference_points(first_edge, cycles):
    """Reference edges as PWL points, low until the first edge."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = first_edge + k * T_REF
        middle = start + T_REF / 2
        points += [(start, 0.0), (start + EDGE, VDD), (middle, VDD), (middle + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def main():
    if not (HEADER and NETLIST):
        sys.exit("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Calibrate as the logic does
    # The band and the pump code come from mqc_logic's own search and trim in the model's cold start,
    # run on block measurements made here at this corner.
    print("measuring the blocks on transistors", flush=True)
    blocks = model_bench.shared_blocks(WORK / "blocks")
    print("cold start of the behavioural loop with the logic", flush=True)
    calibration = model_bench.cold_start(WORK / "cold_start", blocks)
    band = calibration["band"]
    icp_code = calibration["icp_code"]
    kvco = calibration["kvco"]
    icp = calibration["icp"]
    mismatch = calibration["icp_mismatch"]
    offset = calibration["pfd_offset"]
    v_estimate = calibration["lock_vctrl"]
    state = bias_state(icp_code, v_estimate)
    print(f"band = {band}")
    print(f"icp_code = {icp_code}")
    print(f"count_difference = {calibration['count_difference']}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"icp_mismatch_pct = {100 * mismatch:.3f}")
    print(f"pfd_offset_ps = {offset * 1e12:.3f}")

    # Probe the IP's own frequency and divider phase with the pump disabled
    # The probe's reference edges, ignored by the disabled PFD, give the delay of the reference driver.
    top = write_top()
    print(f"transistor runs on {top[0].name} ({'whole IP' if WHOLE else 'without the held count'})")
    print("probing the IP with the pump disabled", flush=True)
    probe_edge = 1e-9
    waves = run_spice("probe", ip_deck(top, band, icp_code, v_estimate, state, reference_points(probe_edge, 2), "0", PROBE_TIME),
                      ["v(xdut.ckfb)", "v(fb)", "v(ref)", "v(vctrl)", "v(xdut.vc1)"])
    t = waves["time"]
    vco_edges = measure.crossings(t, waves["v(xdut.ckfb)"], VDD / 2, "rise")
    # The bias settles within about 2 ns of the supply, so the frequency is taken after that.
    settled = vco_edges[vco_edges > PROBE_SETTLE]
    f_probe = 1 / np.mean(measure.periods(settled))
    fb_edges = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    driver_delay = measure.crossings(t, waves["v(ref)"], VDD / 2, "rise")[0] - probe_edge

    # Correct for the kick on vctrl at the start
    # The ring's start-up kicks vbp, which couples into vctrl through the tuning devices' gate overlap, and
    # R1 shares the kick out onto C1 within a few ns. With the pump off the charge on C1 and C2 holds, so
    # it gives the level that vctrl settles to, in the probe and in the lock run alike.
    window = t > PROBE_SETTLE
    v_window = float(np.mean(waves["v(vctrl)"][window]))
    c1, c2 = calibration["c1"], calibration["c2"]
    v_settled = float(c1 * waves["v(xdut.vc1)"][-1] + c2 * waves["v(vctrl)"][-1]) / (c1 + c2)
    f_settled = f_probe + kvco * (v_settled - v_window)
    start_kick = v_settled - v_estimate

    # Start in lock: vctrl for the target frequency, reference on the predicted divider edge plus the step
    v_lock = v_settled + (F_TARGET - f_settled) / kvco - start_kick
    later = fb_edges[fb_edges > FIRST_EDGE_AFTER]
    if later.size == 0:
        sys.exit(f"error: no divider edge after {FIRST_EDGE_AFTER * 1e9:.1f} ns in the probe run")
    start = vco_edges[0]
    fb_first = start + (later[0] - start) * f_probe / F_TARGET
    reference_first = fb_first + STEP - driver_delay
    enable_at = fb_first - 1e-9
    # Stop soon after the last reference edge, once its feedback edge is in. Nothing later is read.
    stop = reference_first + (CYCLES - 1) * T_REF + LAST_EDGE_MARGIN
    enable = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {VDD})"
    print(f"probe_frequency_ghz = {f_probe / 1e9:.5f}")
    print(f"start_kick_mv = {start_kick * 1e3:.3f}")
    print(f"start_vctrl_v = {v_lock:.5f}")
    print(f"reference_driver_ps = {driver_delay * 1e12:.2f}")

    print(f"{CYCLES} reference cycles on transistors from lock with a {STEP * 1e12:.0f} ps step "
          "(about 10 minutes at tt_25c)", flush=True)
    waves = run_spice("lock", ip_deck(top, band, icp_code, v_lock, state, reference_points(reference_first, CYCLES), enable, stop),
                      ["v(ref)", "v(fb)", "v(vctrl)", "v(xdut.ckfb)", "i(vip)"])
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], VDD / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    vco_edges = measure.crossings(t, waves["v(xdut.ckfb)"], VDD / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)
    if errors.size != CYCLES:
        sys.exit(f"error: {errors.size} reference edges paired in the transistor run, {CYCLES} expected")
    for k, value in enumerate(errors):
        print(f"transistor cycle {k}: fb - ref = {value * 1e12:.3f} ps")

    # Divider count and sign of the correction
    paired = fb_edges[(fb_edges > ref_edges[0] - T_REF / 2)]
    counts = [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b))) for a, b in zip(paired[:-1], paired[1:])]
    # The first comparison after the step must move vctrl the way of the error: an early feedback
    # edge (negative error) must pull vctrl down.
    vctrl = waves["v(vctrl)"]
    first_fb = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))]
    before = min(ref_edges[0], first_fb) - 30e-12
    after = max(ref_edges[0], first_fb) + 200e-12
    kick = float(np.interp(after, t, vctrl) - np.interp(before, t, vctrl))
    right_sign = int(np.sign(kick) == np.sign(errors[0]) and kick != 0)

    # Supply power over the last five cycles
    power = measure.supply_power(t, waves["i(vip)"], VDD, ref_edges[-5], ref_edges[-1])

    # Compare the step responses of transistors and model
    # The model settles from the preset first, then takes a step that puts its first error after the
    # step where the transistor run's first error is. Both are compared unscaled, offsets included.
    print("settling the behavioural loop", flush=True)
    # The filter values are the corner's, as measured, so the model takes no scale factors.
    filter_values = (calibration["r1"], calibration["c1"], calibration["c2"])
    model_args = (f_probe, kvco, v_estimate, icp, mismatch, offset, filter_values)
    model_figures, model_locked, _, _ = behavioural_loop("model_settle", *model_args, STEP)
    _, _, model_times, model_errors = behavioural_loop("model_step", *model_args, model_locked - errors[0])
    times = ref_edges - ref_edges[0]
    agreement = step_error_pct(times, errors, model_times[:CYCLES], model_errors[:CYCLES], STEP)

    # Figures, each named with its run
    print("# model_*: behavioural loop fitted at this corner, settling run from the preset with a phase error")
    for name in ("start_error_ps", "phase_error_ps", "lock_vctrl_v", "settle_time_ns"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]}")
    print(f"model_locked_error_ps = {model_locked * 1e12:.3f}")
    for k, (value, other) in enumerate(zip(errors, model_errors[:CYCLES])):
        print(f"cycle {k}: transistors {value * 1e12:.3f} ps, model {other * 1e12:.3f} ps")
    print("# phase_error_ps, power_mw, fb_count_*, correction_right: transistor run, ten reference cycles started in lock with the step")
    print(f"fb_count_min = {min(counts)}")
    print(f"fb_count_max = {max(counts)}")
    print(f"first_correction_mv = {kick * 1e3:.3f}")
    print(f"correction_right = {right_sign}")
    print(f"phase_error_ps = {abs(measure.worst(errors[-5:])) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("# step_error_pct: transistor run against the behavioural loop over the same ten cycles after the step, unscaled")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
