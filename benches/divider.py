#!/usr/bin/env python3
"""SHIL divider bench"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure, spice  # noqa: E402

LAMBDA0 = 0.5
LAMBDA1 = 2 / math.pi
MODE_MARGIN = 1.3

SPEC_LOW = 3.6e9
SPEC_HIGH = 5.5e9
SWEEP_LOW = 3.0e9
SWEEP_HIGH = 6.5e9
SWEEP_STEP = 0.5e9
SWEEP_CENTRE = 4.5e9
SWEEP_RESOLUTION = 0.1e9
DUTY_FREQUENCY = 5.0e9

SWEEP_CYCLES = 22
START_CYCLES = 32
JUDGE_CYCLES = 16
HOLD_TIME = 2e-9
# The VCO buffer's keeper pair stops ngspice with 'timestep too small' at
# ff_m40c when the step reaches 2 ps, so the step is held at 1 ps.
MAX_STEP = 1e-12
EDGE_FRACTION = 0.3
SOURCE_RESISTANCE = "1k"
LOAD = "10f"
TRIM_MID = (1, 0, 0, 0, 0, 0, 0)
SEEDS = (11,)

JOBS = int(os.environ.get("DIVIDER_JOBS", "1"))


class RunFailed(Exception):
    pass


def environment():
    """Read the sign-off settings, failing on any that is missing."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"divider: not set: {', '.join(missing)}")
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not init.is_file() or "osdi" not in init.read_text():
        sys.exit(f"divider: {init} does not load the OSDI model")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def run_deck(folder, text, data_name=None):
    """Run one deck in its own folder; return the log and the wrdata vectors."""
    outputs = (data_name,) if data_name else ()
    log, _ = spice.run(folder, text, outputs=outputs, done_mark="No. of Data Rows")
    if data_name is None:
        return log, None
    try:
        return log, measure.load_wrdata(str(folder / data_name))
    except ValueError as error:
        raise RunFailed(f"{folder.name}: {error}") from None


def logged_value(log, name, folder):
    """One 'name value' line echoed by a deck."""
    found = re.findall(rf"^{name}\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise RunFailed(f"{folder.name}: expected one '{name}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RunFailed(f"{folder.name}: '{name}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise RunFailed(f"{folder.name}: '{name}' is not finite")
    return value


def cell_fins(netlist, device):
    """nfin of one device of the divider, read from the netlist under test."""
    text = netlist.read_text()
    body = re.search(r"^\.subckt\s+shil_divider\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise RunFailed("shil_divider is not in the netlist")
    line = re.search(rf"^{device}\s.*\bnfin=(\d+)", body.group(0), re.MULTILINE | re.IGNORECASE)
    if not line:
        raise RunFailed(f"device {device} is not in shil_divider")
    return int(line.group(1))


# Deck pieces

def preamble(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
.options method=trap
"""


def trim_sources():
    lines = ["Vtrim_high trim_high 0 {vdd}", "Vtrim_low trim_low 0 0"]
    return "\n".join(lines)


def trim_nets():
    return " ".join("trim_high" if bit else "trim_low" for bit in TRIM_MID)


def output_stage():
    """Phase buffers at mid code into the 10 fF loads, with wire on every net."""
    lines = []
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"Xbuf_{phase} {phase} {trim_nets()} clk_{phase} vdd_out 0 phase_buffer")
        lines.append(f"Cload_{phase} clk_{phase} 0 {{{LOAD}*cscale}}")
        lines.append(f"Cw_{phase} {phase} 0 {{cwire}}")
        lines.append(f"Cw_clk_{phase} clk_{phase} 0 {{cwire}}")
    return "\n".join(lines)


def injection(frequency, hold):
    """Complementary ring-like drive: trapezoids through a source resistance."""
    period = 1 / frequency
    edge = EDGE_FRACTION * period
    width = 0.5 * period - edge
    return f"""Vring_p ring_p 0 pulse(0 {{vdd}} {hold:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})
Vring_n ring_n 0 pulse({{vdd}} 0 {hold:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})
Rring_p ring_p p {{{SOURCE_RESISTANCE}*rscale}}
Rring_n ring_n n {{{SOURCE_RESISTANCE}*rscale}}
Cw_p p 0 {{cwire}}
Cw_n n 0 {{cwire}}"""


def transient_deck(header, netlist, frequency, cycles, hold=0.0, initial=None):
    period = 1 / frequency
    stop = hold + cycles * period
    step = MAX_STEP
    ic = ""
    if initial:
        ic = ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in initial.items())
    return preamble(f"divider transient at {frequency / 1e9:.3f} GHz", header, netlist) + f"""
* supplies
Vdd_ring vdd_ring 0 {{vdd}}
Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
{trim_sources()}

* injection through the VCO buffer
{injection(frequency, hold)}
Xring_buffer p n ckp ckn vdd_ring 0 vco_buffer
Cw_ckp ckp 0 {{cwire}}
Cw_ckn ckn 0 {{cwire}}

* divider and phase buffers
Xdivider ckp ckn i q ib qb vdd_div 0 shil_divider
{output_stage()}
{ic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata wave.dat v(i) v(q) v(ib) v(qb) v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) i(vdd_ring) i(vdd_div) i(vdd_out)
.endc
.end
"""


def characterisation_decks(header, netlist, vdd):
    """Trip point, small-signal and step decks of the divider's cell A."""
    fixture = f"""
Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
{trim_sources()}
Vckp ckp 0 {{ckp}}
Vckn ckn 0 {{ckn}}
Xdivider ckp ckn i q ib qb vdd_div 0 shil_divider
{output_stage()}
"""
    forced = """
Vx x 0 {vm}
Vi i x 0 ac 0
Vib ib x 0 ac 0
Vq q x 0 ac 0
Vqb qb x 0 ac 0
"""
    trip = preamble("divider trip point", header, netlist) + ".param ckp={vdd} ckn=0 vm={vdd/2}\n" \
        + fixture + forced + f"""
.control
set num_threads=1
dc vx {0.25 * vdd:.4f} {0.75 * vdd:.4f} 0.0005
let inode = i(vi)
meas dc trip when inode=0
echo "trip $&trip"
.endc
.end
"""

    def small_signal(vm):
        return preamble("divider small signal", header, netlist) + f".param ckp={{vdd}} ckn=0 vm={vm:.5f}\n" \
            + fixture + forced + f"""
.control
set num_threads=1
alter vq acmag=1
alter vqb acmag=1
alter vqb acphase=180
ac lin 1 1e3 1e3
let gm = -real(i(vi))
echo "gm_ff $&gm"
alter vq acmag=0
alter vqb acmag=0
alter vi acmag=1
alter vib acmag=1
alter vib acphase=180
ac lin 1 1e3 1e3
let yon = -real(i(vi))
echo "y_on $&yon"
ac lin 1 1e9 1e9
let cnode = -imag(i(vi))/(2*pi*1e9)
echo "c_node $&cnode"
alter vckp dc=0
alter vckn dc={vdd}
ac lin 1 1e3 1e3
let yoff = -real(i(vi))
echo "y_off $&yoff"
.endc
.end
"""

    period = 200e-12
    edge = 10e-12
    step = preamble("divider stage delay", header, netlist) + ".param ckp={vdd} ckn=0\n" + fixture + f"""
Vq q 0 pulse(0 {{vdd}} 50p {edge} {edge} {period / 2 - edge} {period})
Vqb qb 0 pulse({{vdd}} 0 50p {edge} {edge} {period / 2 - edge} {period})
.control
set num_threads=1
tran 0.2p {50e-12 + 2 * period:.4g} 0 0.2p
meas tran fall_delay trig v(q) val={vdd / 2} rise=2 targ v(i) val={vdd / 2} fall=2
meas tran rise_delay trig v(q) val={vdd / 2} fall=2 targ v(i) val={vdd / 2} rise=2
echo "fall_delay $&fall_delay"
echo "rise_delay $&rise_delay"
.endc
.end
"""
    return trip, small_signal, step


# Lock judgement

def judge(data, frequency, vdd):
    """Return (locked, reason) from the last JUDGE_CYCLES injection cycles."""
    t = data["time"]
    start = t[-1] - JUDGE_CYCLES / frequency
    window = t >= start
    output_period = 2 / frequency
    edges = {}
    for phase in ("i", "q", "ib", "qb"):
        edges[phase] = measure.crossings(t[window], data[phase][window], vdd / 2, "rise")
        if edges[phase].size < JUDGE_CYCLES // 2 - 1:
            return False, f"{phase} has {edges[phase].size} rising edges in the window"
        error = np.max(np.abs(measure.periods(edges[phase]) / output_period - 1))
        if error > 0.02:
            return False, f"{phase} period off half the injection by {100 * error:.1f}%"
    try:
        spacings = measure.edge_spacings(edges["i"], edges["q"], edges["ib"], edges["qb"])
    except ValueError as error:
        return False, f"phase order: {error}"
    quarter = output_period / 4
    if np.any(np.abs(spacings / quarter - 1) > 0.25):
        return False, f"spacing {1e12 * spacings.min():.1f} to {1e12 * spacings.max():.1f} ps, not near 90 degrees"
    if np.any(np.ptp(spacings, axis=0) > 0.01 * output_period):
        return False, "spacings drift"
    return True, f"locked, spacings {1e12 * spacings.min():.1f} to {1e12 * spacings.max():.1f} ps"


# Locking ranges of clocking configuration 2, from High Frequency Multiphase
# Clock Generation Using Multipath Oscillators and Applications, sections 3.2.2
# and 4.1 to 4.2.4

def thesis_model(a0, h, tau_o, tau_p):
    """Phase-, gain- and mode-limited locking ranges in injection frequency."""
    if a0 <= 1 or tau_o <= 0 or tau_p <= 0:
        raise RunFailed(f"cell parameters out of range: a0 {a0:.3g}, tau_o {tau_o:.3g} s, tau_p {tau_p:.3g} s")
    total = 1 + h
    total_r = 1 + LAMBDA0 * h
    mode_gain = 1 + LAMBDA0 * h
    omega_tau = LAMBDA0 * h
    eta = LAMBDA1 / 2 * h
    gain_available = a0 * total_r / total
    mode2_gain = (LAMBDA0 * h + 1) / (LAMBDA0 * h - 1) if LAMBDA0 * h > 1 else math.inf

    # interpolate the time constant at the dominant mode gain
    tau = tau_p + (tau_o - tau_p) / (a0 - 1) * (mode_gain - 1)

    def injection_hz(normalised):
        return 2 * normalised / (2 * math.pi * tau)

    def upper_limit(a_max):
        argument = eta ** 2 - (1 - mode_gain / a_max) ** 2
        if argument < 0:
            return None
        return a_max / mode_gain * (omega_tau + math.sqrt(argument))

    if eta >= 1:
        raise RunFailed(f"injection coefficient {eta:.3f} is not below 1, the phase-limited range is unbounded")
    root = math.sqrt(1 - eta ** 2 + omega_tau ** 2)
    pllr = ((omega_tau - eta * root) / (1 - eta ** 2), (omega_tau + eta * root) / (1 - eta ** 2))
    ratio = mode_gain / gain_available
    eta_g = math.sqrt(1 - ratio + omega_tau ** 2 / 2 - omega_tau * math.sqrt(omega_tau ** 2 / 4 + ratio * (1 - ratio)))
    gllr = upper_limit(gain_available) if eta > eta_g else None
    mllr = upper_limit(mode2_gain) if math.isfinite(mode2_gain) and mode2_gain < gain_available else None
    return {
        "tau": tau, "eta": eta, "eta_g": eta_g, "mode_gain": mode_gain, "omega_tau": omega_tau,
        "gain_available": gain_available, "mode2_gain": mode2_gain,
        "pllr": tuple(injection_hz(value) for value in pllr),
        "gllr": None if gllr is None else injection_hz(gllr),
        "mllr": None if mllr is None else injection_hz(mllr),
        "h_gm": (a0 + 1) / (LAMBDA0 * a0 - 1),
        "h_limit": (1 + MODE_MARGIN * a0) / (MODE_MARGIN * LAMBDA0 * a0 - 1),
    }


# Runs

def start_states(vdd):
    """Named start cases at each start frequency: seeded node states, the latch mode, a held clock."""
    nodes = ["i", "q", "ib", "qb"] + [f"xdivider.{node}" for node in
                                      ("sna", "spa", "snb", "spb", "snc", "spc", "snd", "spd")]
    cases = []
    for frequency in (SPEC_LOW, SPEC_HIGH):
        tag = f"{frequency / 1e9:.1f}"
        for seed in SEEDS:
            generator = np.random.default_rng(seed)
            initial = {node: float(value) for node, value in zip(nodes, generator.uniform(0, vdd, len(nodes)))}
            cases.append((f"start_{tag}_seed{seed}", frequency, 0.0, initial))
        cases.append((f"start_{tag}_latch", frequency, 0.0, {"i": vdd, "ib": vdd, "q": 0.0, "qb": 0.0}))
        cases.append((f"start_{tag}_held", frequency, HOLD_TIME, None))
    return cases


def main():
    work, header, netlist, vdd = environment()
    print(f"divider: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {JOBS} ngspice at once", flush=True)

    # measure the unit cell
    h = cell_fins(netlist, "Nna_i") / cell_fins(netlist, "Nnc_i")
    trip_deck, small_signal_deck, step_deck = characterisation_decks(header, netlist, vdd)
    log, _ = run_deck(work / "trip", trip_deck)
    trip = logged_value(log, "trip", work / "trip")
    log, _ = run_deck(work / "small_signal", small_signal_deck(trip))
    values = {name: logged_value(log, name, work / "small_signal") for name in ("gm_ff", "y_on", "y_off", "c_node")}
    go_ff = values["y_on"] - values["y_off"]
    if go_ff <= 0:
        raise RunFailed(f"feed-forward output conductance {go_ff:.3g} S is not positive")
    a0 = values["gm_ff"] / go_ff
    tau_o = values["c_node"] * h / ((1 + h) * go_ff)
    log, _ = run_deck(work / "stage_delay", step_deck)
    tau_p = 0.5 * (logged_value(log, "fall_delay", work / "stage_delay")
                   + logged_value(log, "rise_delay", work / "stage_delay"))
    model = thesis_model(a0, h, tau_o, tau_p)
    print(f"divider: trip {trip:.3f} V, a0 {a0:.1f}, tau_o {tau_o * 1e12:.1f} ps, tau_p {tau_p * 1e12:.2f} ps", flush=True)

    # sweep the injection frequency on a coarse grid
    results = {}

    def sweep_run(frequency):
        name = f"sweep_{frequency / 1e9:.4f}"
        _, data = run_deck(work / name, transient_deck(header, netlist, frequency, SWEEP_CYCLES), "wave.dat")
        locked, reason = judge(data, frequency, vdd)
        print(f"divider: {name}: {reason}", flush=True)
        return frequency, locked, data

    grid = [round(SWEEP_LOW + k * SWEEP_STEP) for k in range(int(round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP)) + 1)]
    with ThreadPoolExecutor(JOBS) as pool:
        for frequency, locked, data in pool.map(sweep_run, grid):
            results[frequency] = (locked, data)

    # refine each end of the unbroken range around the centre
    def walk(direction):
        frequencies = sorted(results)
        index = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - SWEEP_CENTRE))
        while 0 <= index + direction < len(frequencies) and results[frequencies[index + direction]][0]:
            index += direction
        return frequencies[index]

    if not results[min(results, key=lambda f: abs(f - SWEEP_CENTRE))][0]:
        raise RunFailed(f"no lock at {SWEEP_CENTRE / 1e9} GHz")
    ends = []
    for direction in (-1, 1):
        inside = walk(direction)
        outside = inside + direction * SWEEP_STEP
        while SWEEP_LOW <= outside <= SWEEP_HIGH and abs(outside - inside) > SWEEP_RESOLUTION:
            middle = round(0.5 * (inside + outside))
            frequency, locked, data = sweep_run(middle)
            results[frequency] = (locked, data)
            if locked:
                inside = middle
            else:
                outside = middle
        ends.append(inside)
    lock_low, lock_high = ends

    # run the start states
    def start_run(case):
        name, frequency, hold, initial = case
        cycles = START_CYCLES
        deck = transient_deck(header, netlist, frequency, cycles, hold, initial)
        _, data = run_deck(work / name, deck, "wave.dat")
        locked, reason = judge(data, frequency, vdd)
        print(f"divider: {name}: {reason}", flush=True)
        return locked

    with ThreadPoolExecutor(JOBS) as pool:
        start_locked = list(pool.map(start_run, start_states(vdd)))
    in_range = [locked for frequency, (locked, _) in results.items() if SPEC_LOW <= frequency <= SPEC_HIGH]
    wrong_mode = sum(not locked for locked in in_range) + sum(not locked for locked in start_locked)

    # measure duty cycle and power at 5 GHz
    locked, data = results[DUTY_FREQUENCY]
    if not locked:
        raise RunFailed(f"no lock at {DUTY_FREQUENCY / 1e9} GHz for the duty cycle")
    t = data["time"]
    start = t[-1] - JUDGE_CYCLES / DUTY_FREQUENCY
    window = t >= start
    duty = {}
    for phase in ("i", "q", "ib", "qb", "clk_i", "clk_q", "clk_ib", "clk_qb"):
        duty[phase] = 100 * measure.duty_cycle(t[window], data[phase][window], vdd / 2)
    worst_out = max((duty[f"clk_{p}"] for p in ("i", "q", "ib", "qb")), key=lambda d: abs(d - 50))
    worst_div = max((duty[p] for p in ("i", "q", "ib", "qb")), key=lambda d: abs(d - 50))
    power = {name: measure.supply_power(t, data[f"i(vdd_{name})"], vdd, start, t[-1])
             for name in ("ring", "div", "out")}

    # print the figures
    print(f"divider: sweep {SWEEP_LOW / 1e9:.2f} to {SWEEP_HIGH / 1e9:.2f} GHz, "
          f"{sum(locked for locked, _ in results.values())} of {len(results)} runs locked")
    if lock_low == SWEEP_LOW or lock_high == SWEEP_HIGH:
        print("divider: the locked range reaches an end of the sweep, so that end is a bound")
    print(f"lock_low_ghz = {lock_low / 1e9:.3f}")
    print(f"lock_high_ghz = {lock_high / 1e9:.3f}")
    print(f"wrong_mode_runs = {wrong_mode}")
    print(f"duty_pct = {worst_out:.2f}")
    print(f"divider_duty_pct = {worst_div:.2f}")
    print(f"divider_power_uw = {power['div'] * 1e6:.1f}")
    print(f"phase_buffer_power_uw = {power['out'] * 1e6:.1f}")
    print(f"vco_buffer_power_uw = {power['ring'] * 1e6:.1f}")
    print(f"a0 = {a0:.2f}")
    print(f"h = {h:.2f}")
    print(f"h_gm = {model['h_gm']:.3f}")
    print(f"h_mode_limit = {model['h_limit']:.3f}")
    ratio = model["gain_available"] / model["mode2_gain"]
    print(f"mode2_gain_ratio = {ratio:.3f}")
    if math.isfinite(model["mode2_gain"]):
        print(f"mode_margin = {model['mode2_gain'] / model['gain_available']:.3f}")
    else:
        print(f"divider: mode margin unbounded, lambda0*h = {LAMBDA0 * h:.2f} leaves mode 2 no positive mode gain")
    print(f"model_tau_ps = {model['tau'] * 1e12:.2f}")
    print(f"model_eta = {model['eta']:.3f}")
    print(f"model_eta_g = {model['eta_g']:.3f}")
    print(f"pllr_low_ghz = {model['pllr'][0] / 1e9:.3f}")
    print(f"pllr_high_ghz = {model['pllr'][1] / 1e9:.3f}")
    if model["gllr"] is None:
        print(f"divider: GLLR does not bind, eta {model['eta']:.3f} is below eta_g {model['eta_g']:.3f} "
              f"(available gain {model['gain_available']:.1f}, mode gain {model['mode_gain']:.2f})")
    else:
        print(f"gllr_high_ghz = {model['gllr'] / 1e9:.3f}")
    if model["mllr"] is None:
        print("divider: MLLR does not bind, mode 2 needs more gain than is available")
    else:
        print(f"mllr_high_ghz = {model['mllr'] / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, spice.SpiceError, ValueError) as error:
        sys.exit(f"divider: {error}")
