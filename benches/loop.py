#!/usr/bin/env python3
"""Closed loop on transistors"""

import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import loopmodel, measure  # noqa: E402
from mqc.compare import step_error_pct  # noqa: E402

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "loop")).resolve()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))
RSCALE = float(os.environ.get("SIGNOFF_RSCALE", "1.0"))
CSCALE = float(os.environ.get("SIGNOFF_CSCALE", "1.0"))

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
NSEL = 0b10
ICP_CODE = 16
GAIN_TARGET = 80e-6 * 2e9
TRIM_CODE = 64
R1, C1, C2 = 10e3, 16e-12, 0.4e-12
PRESET = 0.5
SEARCH_PRESET = 0.5
KVCO_SPAN = 0.05
FIT_TIME = 3e-9
PROBE_TIME = 7.5e-9
PROBE_SETTLE = 3e-9
FIRST_EDGE_AFTER = 3e-9
CYCLES = 10
STEP = 20e-12
EDGE = 20e-12
MODEL_START_ERROR = 50e-12

# Log lines that void a run, whatever the exit code. A singular-matrix warning at the operating point is
# not among them, because gmin stepping clears it.
FAILED = re.compile(r"^\s*(?:error|fatal).*|.*(?:aborted|timestep too small|iteration limit|stepping failed|no convergence).*",
                    re.IGNORECASE | re.MULTILINE)


def bits(value, width):
    """Return the bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def run_spice(name, body, vectors):
    """Run one deck in its own folder, check the log and return its waveforms."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    text = f"{name}\n.include {HEADER}\n.include {NETLIST}\n{body}\n"
    text += f""".control
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
run
linearize {' '.join(vectors)}
wrdata waves.dat {' '.join(vectors)}
.endc
.end
"""
    (folder / "run.sp").write_text(text)
    data = folder / "waves.dat"
    if data.exists():
        data.unlink()
    started = time.time()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    bad = FAILED.findall(log_text)
    if done.returncode != 0 or bad or "No. of Data Rows" not in log_text:
        sys.exit(f"error: ngspice failed in {folder}: exit {done.returncode}, {bad[:3]}")
    print(f"{name}: {time.time() - started:.0f} s", flush=True)
    return measure.load_wrdata(data)


# Oscillator fit

def oscillator_deck(band, vctrl, stop):
    """Ring, bias and buffers, each buffer output loaded by a gate pair like the IP's dummy loads."""
    codes = "\n".join(f"Vband{k} band{k} 0 {VDD * bit}" for k, bit in zip((3, 2, 1, 0), bits(band, 4)))
    loads = "\n".join(f"Nl{k}n 0 {net} 0 0 nmos_lvt l=21n nfin=4\nNl{k}p vdd {net} vdd vdd pmos_lvt l=21n nfin=4"
                      for k, net in enumerate(("ckp1", "ckn1", "ckp2", "ckn2", "ckp3", "ckn3")))
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in ("vbp", "vbn", "p1", "n1", "p2", "n2", "p3", "n3"))
    return f""".options method=trap
Vdd vdd 0 {VDD}
Vctrl vsrc 0 {vctrl:.5f}
Rctrl vsrc vctrl {{1k*rscale}}
{codes}
Xbias vctrl vbp vbn vdd 0 vco_bias
Xvco vbp vbn band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 vdd 0 vco
Xb1 p1 n1 ckp1 ckn1 vdd 0 vco_buffer
Xb2 p2 n2 ckp2 ckn2 vdd 0 vco_buffer
Xb3 p3 n3 ckp3 ckn3 vdd 0 vco_buffer
{loads}
{wires}
.tran 2p {stop:.4e}
"""


def oscillator_frequency(band, vctrl):
    """Frequency of the ring at one band and control voltage."""
    waves = run_spice(f"fit_b{band}_{vctrl * 1000:.0f}mv", oscillator_deck(band, vctrl, FIT_TIME), ["v(ckp2)"])
    t = waves["time"]
    edges = measure.crossings(t, waves["v(ckp2)"], VDD / 2, "rise")
    edges = edges[edges > FIT_TIME / 3]
    return 1 / np.mean(measure.periods(edges))


def fit_oscillator():
    """Binary band search at the mid tap, then the nearer neighbour and the local gain."""
    vmid = SEARCH_PRESET * VDD
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        # Frequency falls as the band code rises.
        if oscillator_frequency(trial, vmid) > F_TARGET:
            band = trial
    candidates = {band: oscillator_frequency(band, vmid)}
    if band < 15:
        candidates[band + 1] = oscillator_frequency(band + 1, vmid)
    band = min(candidates, key=lambda code: abs(candidates[code] - F_TARGET))
    f_low = oscillator_frequency(band, vmid - KVCO_SPAN)
    f_high = oscillator_frequency(band, vmid + KVCO_SPAN)
    kvco = (f_high - f_low) / (2 * KVCO_SPAN)
    return band, candidates[band], vmid, kvco


# Pump current

def pump_current(code):
    """Up and down current of the pump at the loop's code, into a held control voltage."""
    codes = "\n".join(f"Vicp{k} icp{k} 0 {VDD * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits(code, 5)))
    body = f""".options method=trap
Vdd vdd 0 {VDD}
Vctrl vctrl 0 {PRESET * VDD}
{codes}
Vup up 0 pwl(0 0 5n 0 5.02n {VDD} 15n {VDD} 15.02n 0)
Vupb upb 0 pwl(0 {VDD} 5n {VDD} 5.02n 0 15n 0 15.02n {VDD})
Vdn dn 0 pwl(0 0 25n 0 25.02n {VDD} 35n {VDD} 35.02n 0)
Vdnb dnb 0 pwl(0 {VDD} 25n {VDD} 25.02n 0 35n 0 35.02n {VDD})
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump
.tran 10p 40n
"""
    waves = run_spice(f"pump_code{code}", body, ["i(vctrl)"])
    t, current = waves["time"], waves["i(vctrl)"]

    def mean(start, stop):
        window = (t > start) & (t < stop)
        return float(np.mean(current[window]))

    idle = mean(40e-9 - 4e-9, 40e-9)
    # Current that the pump sources into vctrl flows into the held source's positive node.
    up = mean(10e-9, 15e-9) - idle
    down = -(mean(30e-9, 35e-9) - idle)
    return up, down


# Bias preset

def bias_state(icp_code, vctrl):
    """Operating point of the pump and the oscillator bias at the start voltage, idle pump.

    The pump's reference and replica loops settle through 1 to 2 pF, over about 100 ns from zero, far
    longer than the transistor run. Their nodes start at this operating point instead.
    """
    folder = WORK / "bias"
    folder.mkdir(parents=True, exist_ok=True)
    codes = "\n".join(f"Vicp{k} icp{k} 0 {VDD * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5)))
    text = f"""bias operating point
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
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or FAILED.findall(log_text) or not (folder / "op.txt").exists():
        sys.exit(f"error: bias operating point failed in {folder}")
    state = {}
    for line in (folder / "op.txt").read_text().splitlines():
        match = re.match(r"^(x(?:pump|bias)\.[\w.]+) = (\S+)$", line.strip())
        if match:
            state[match[1]] = float(match[2])
    if not any(name.startswith("xpump.") for name in state):
        sys.exit(f"error: no pump nodes in {folder / 'op.txt'}")
    return state


# Behavioural settling run

def behavioural_loop(f0, kvco, v0, icp):
    """Settle the fitted behavioural loop from the preset with a phase error, then take the step."""
    folder = WORK / "model"
    command = [sys.executable, str(ROOT / "model" / "run_loop.py"), "--run-dir", str(folder),
               "--f0-ghz", f"{f0 / 1e9:.6f}", "--kvco-ghz-per-v", f"{kvco / 1e9:.6f}", "--v0", f"{v0:.6f}",
               "--icp-ua", f"{icp * 1e6:.4f}", "--n", str(N_DIV), "--rscale", str(RSCALE), "--cscale", str(CSCALE),
               "--vdd", str(VDD), "--vpreset", f"{PRESET * VDD:.4f}", "--start-error-ps", f"{MODEL_START_ERROR * 1e12:.1f}",
               "--step-ps", f"{STEP * 1e12:.1f}", "--cycles-after", str(CYCLES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (WORK / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"error: behavioural loop failed, see {WORK / 'model.log'}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    rows = list(csv.DictReader(open(folder / "loop_step.csv")))
    after = [row for row in rows if int(row["cycle"]) >= 0]
    times = np.array([float(row["time_ns"]) for row in after]) * 1e-9
    errors = np.array([float(row["error_change_ps"]) for row in after]) * 1e-12
    return figures, times, errors


# Whole IP on transistors

def ip_deck(band, icp_code, vctrl, state, reference, enable, stop):
    """The whole IP from spice/magquadclock.sp, with bench drivers and loads."""
    levels = {f"band{k}": bit for k, bit in zip((3, 2, 1, 0), bits(band, 4))}
    levels.update({f"icp{k}": bit for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5))})
    levels.update({"nsel1": NSEL >> 1, "nsel0": NSEL & 1, "vsel1": 0, "vsel0": 0, "gate": 0,
                   "sel1": 0, "sel0": 0, "chop": 0})
    for phase in ("i", "q", "ib", "qb"):
        levels.update({f"trim_{phase}{k}": bit for k, bit in zip(range(6, -1, -1), bits(TRIM_CODE, 7))})
    controls = "\n".join(f"V{name} {name} 0 {VDD * value}" for name, value in levels.items())
    # With uic, a node without .ic starts at 0 V, supplies included, so a capacitor to vdd would start
    # charged to the wrong voltage and knock the pump's bias off for about 100 ns.
    starts = {"vdd": VDD, "vdrv": VDD, "det_rst": VDD}
    starts.update({name: VDD * value for name, value in levels.items()})
    preset = "\n".join(f".ic v({name})={value:.6f}" for name, value in starts.items())
    preset += "\n" + "\n".join(f".ic v(xdut.{name})={value:.6f}" for name, value in sorted(state.items()))
    return f""".include {ROOT}/spice/magquadclock.sp
.options method=trap
Vip vdd 0 {VDD}
Vdrv vdrv 0 {VDD}

* reference through a two-inverter driver
Vref_src ref_src 0 pwl({reference})
Nref1n ref_mid ref_src 0 0 nmos_lvt l=21n nfin=2
Nref1p ref_mid ref_src vdrv vdrv pmos_lvt l=21n nfin=2
Nref2n ref ref_mid 0 0 nmos_lvt l=21n nfin=4
Nref2p ref ref_mid vdrv vdrv pmos_lvt l=21n nfin=4
Cw_ref_mid ref_mid 0 {{cwire}}
Cw_ref ref 0 {{cwire}}

* static codes from the logic
{controls}
Ven en 0 {enable}
Vdet_rst det_rst 0 pwl(0 {VDD} 1n {VDD} 1.02n 0)

Xdut ref en vsel1 vsel0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 nsel1 nsel0 gate
+ trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib6 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0
+ trim_qb6 trim_qb5 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ sel1 sel0 chop det_rst fb vctrl
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 dout
+ clk_i clk_q clk_ib clk_qb vdd 0 magquadclock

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
.tran 2p {stop:.6e} uic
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

    # Fit the blocks at this corner
    print("fitting the oscillator and the pump", flush=True)
    band, f_mid, v_mid, kvco = fit_oscillator()
    # Set the pump code for a constant Icp*Kvco, as the pump trim does.
    icp_up, icp_down = pump_current(ICP_CODE)
    lsb = (icp_up + icp_down) / 2 / ICP_CODE
    icp_code = int(np.clip(round(GAIN_TARGET / (kvco * lsb)), 1, 31))
    if icp_code != ICP_CODE:
        icp_up, icp_down = pump_current(icp_code)
    icp = (icp_up + icp_down) / 2
    v_estimate = v_mid + (F_TARGET - f_mid) / kvco
    state = bias_state(icp_code, v_estimate)
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"icp_code = {icp_code}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"icp_mismatch_pct = {100 * (icp_up - icp_down) / icp:.3f}")

    # Probe the IP's own frequency and divider phase with the pump disabled
    # The probe's reference edges, ignored by the disabled PFD, give the delay of the reference driver.
    def probe():
        probe_edge = 1e-9
        waves = run_spice("probe", ip_deck(band, icp_code, v_estimate, state, reference_points(probe_edge, 2), "0", PROBE_TIME),
                          ["v(xdut.ckfb)", "v(fb)", "v(ref)"])
        t = waves["time"]
        vco_edges = measure.crossings(t, waves["v(xdut.ckfb)"], VDD / 2, "rise")
        # The bias settles within about 2 ns of the supply, so the frequency is taken after that.
        settled = vco_edges[vco_edges > PROBE_SETTLE]
        fb_edges = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
        driver = measure.crossings(t, waves["v(ref)"], VDD / 2, "rise")[0] - probe_edge
        return 1 / np.mean(measure.periods(settled)), vco_edges, fb_edges, driver

    with ThreadPoolExecutor(max_workers=2) as pool:
        probe_job = pool.submit(probe)
        model_job = pool.submit(behavioural_loop, f_mid, kvco, v_mid, icp)
        f_probe, vco_edges, fb_edges, driver = probe_job.result()
        model_figures, model_times, model_errors = model_job.result()

    # Start in lock: vctrl for the target frequency, reference on the predicted divider edge plus the step
    v_lock = v_estimate + (F_TARGET - f_probe) / kvco
    later = fb_edges[fb_edges > FIRST_EDGE_AFTER]
    if later.size == 0:
        sys.exit(f"error: no divider edge after {FIRST_EDGE_AFTER * 1e9:.1f} ns in the probe run")
    start = vco_edges[0]
    fb_first = start + (later[0] - start) * f_probe / F_TARGET
    reference_first = fb_first + STEP - driver
    enable_at = fb_first - 1e-9
    stop = reference_first + (CYCLES - 0.5) * T_REF
    enable = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {VDD})"
    print(f"probe_frequency_ghz = {f_probe / 1e9:.5f}")
    print(f"start_vctrl_v = {v_lock:.5f}")
    print(f"reference_driver_ps = {driver * 1e12:.2f}")

    waves = run_spice("lock", ip_deck(band, icp_code, v_lock, state, reference_points(reference_first, CYCLES), enable, stop),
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
    # The transistor response is scaled to its own first error, so the start's alignment error is not
    # counted as disagreement.
    times = ref_edges - ref_edges[0]
    transistor_response = errors * STEP / abs(errors[0])
    agreement = step_error_pct(times, transistor_response, model_times[:CYCLES], model_errors[:CYCLES], STEP)

    # Figures, each named with its run
    print("# model_*: behavioural loop fitted at this corner, settling run from the preset with a phase error")
    for name in ("start_error_ps", "phase_error_ps", "lock_vctrl_v", "settle_time_ns"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]}")
    print("# phase_error_ps, power_mw, fb_count_*, correction_right: transistor run, ten reference cycles started in lock with the step")
    print(f"fb_count_min = {min(counts)}")
    print(f"fb_count_max = {max(counts)}")
    print(f"first_correction_mv = {kick * 1e3:.3f}")
    print(f"correction_right = {right_sign}")
    print(f"phase_error_ps = {abs(measure.worst(errors[-5:])) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("# step_error_pct: transistor run against the behavioural loop over the same ten cycles after the step")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
