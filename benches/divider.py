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
from mqc import measure, spice, trim  # noqa: E402

LAMBDA0 = 0.5
LAMBDA1 = 2 / math.pi
MODE_MARGIN = 1.3
RING_STAGES = 4
DESIRED_MODE = 3
UNDESIRED_MODE = 2

SPEC_LOW = 3.6e9
SPEC_HIGH = 5.5e9
SWEEP_CENTRE = 5.0e9
# Stop the low side at 2 GHz. The cells hold their state with the clock
# stopped, so the divider has no low end of its own, and the ring VCO runs
# faster than this in every band at the three corners.
SWEEP_FLOOR = 2.0e9
SWEEP_CEILING = 100e9
SWEEP_RATIO = 1.5
# Resolve the top end to 250 MHz. Near it the lock judgement flips with the
# solver's rounding by about 1 GHz (see KLU_LIMIT), so a finer bisection only
# adds runs to the bench's longest chain.
SWEEP_RESOLUTION = 250e6
DUTY_FREQUENCY = 5.0e9

SWEEP_CYCLES = 22
# Run the start states for 18 cycles, so the lock test takes injection cycles 2
# to 18. Every start state passed it at the three corners. The sweep keeps 22,
# because near its top end the divider needs more cycles to settle.
START_CYCLES = 18
JUDGE_CYCLES = 16
# Hold the clock for 1 ns, three times what the held divider takes to settle at
# ss_125c.
HOLD_TIME = 1e-9
# Hold the step at 2 ps, and at 50 steps a cycle above 10 GHz. A 3 ps step
# stops ngspice at ff_m40c with 'timestep too small' at the injection node p
# on the first clock edge of the 4.5 GHz run.
MAX_STEP = 2e-12
STEPS_PER_CYCLE = 50
# Use KLU, which takes about three quarters of the default solver's CPU time,
# except above 20 GHz. Near the top end the lock judgement flips with the
# solver's rounding alone: at ss_125c, 38.28 GHz locks with KLU and misses by a
# 2.6 % period error without it, which would move the end by about 1 GHz.
KLU_LIMIT = 20e9
EDGE_FRACTION = 0.3
SOURCE_RESISTANCE = "1k"
LOAD = "10f"
TRIM_MID = trim.MIDDLE
SEEDS = (11,)

STORE_TIME = 1e-6
STORE_STEP = 2e-9
SETTLE_TIME = 200e-12
SETTLE_STEP = 0.5e-12
STORE_SWING = 0.9
FREE_TIME = 0.8e-9
FREE_STEP = 0.25e-12
FREE_EDGES = 6
BUFFER_SWING = 0.9

WAVES = ("v(ckp) v(ckn) v(i) v(q) v(ib) v(qb) v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) "
         "i(vdd_ring) i(vdd_div) i(vdd_out)")

JOBS = int(os.environ.get("DIVIDER_JOBS", "3"))


class RunFailed(Exception):
    pass


def run_deck(folder, text, data_name=None):
    """Run one deck in its own folder; return the log and the wrdata vectors."""
    outputs = (data_name,) if data_name else ()
    log, cpu = spice.run(folder, text, outputs=outputs, done_mark="No. of Data Rows", quiet=True)
    print(f"{folder.name}: {cpu:.1f} CPU s", flush=True)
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


def divider_body(text):
    """The shil_divider subcircuit of a netlist, .subckt to .ends."""
    body = re.search(r"^\.subckt\s+shil_divider\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise RunFailed("shil_divider is not in the netlist")
    return body.group(0)


def cell_fins(netlist, device):
    """nfin of one device of the divider, read from the netlist under test."""
    body = divider_body(netlist.read_text())
    line = re.search(rf"^{device}\s.*\bnfin=(\d+)", body, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise RunFailed(f"device {device} is not in shil_divider")
    return int(line.group(1))


def free_running_subckt(text):
    """shil_divider_free: the divider with every clock switch tied on and no clock ports."""
    lines = divider_body(text).splitlines()
    ports = lines[0].split()[2:]
    if len(ports) != 8:
        raise RunFailed(f"shil_divider has {len(ports)} ports, 8 expected (ckp ckn i q ib qb vdd vss)")
    clocks = ports[:2]
    supply, ground = ports[6], ports[7]
    out = [".subckt shil_divider_free " + " ".join(ports[2:])]
    tied = 0
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0][0] in "Nn" and len(words) >= 6 and words[2] in clocks:
            model = words[5].lower()
            if model.startswith("nmos"):
                words[2] = supply
            elif model.startswith("pmos"):
                words[2] = ground
            else:
                raise RunFailed(f"clock switch {words[0]} has model {words[5]}, neither nmos nor pmos")
            line = " ".join(words)
            tied += 1
        elif any(clock in words for clock in clocks):
            raise RunFailed(f"shil_divider uses a clock other than on a switch gate: {line.strip()}")
        out.append(line)
    if tied == 0:
        raise RunFailed("shil_divider has no device gated by its clocks")
    return "\n".join(out)


# Deck pieces

def preamble(title, header, netlist, klu=True):
    solver = " klu" if klu else ""
    return f"""{title}
.include {header}
.include {netlist}
.options method=trap{solver}
"""


def trim_sources():
    """Every trim line from its own logic-like driver at the middle code."""
    phases = ("i", "q", "ib", "qb")
    levels = {}
    for phase in phases:
        levels.update(trim.start_state(f"trim_{phase}", TRIM_MID, f"xbuf_{phase}"))
    # Hold every trim node at its level in the operating point (.ic) and in
    # the DC sweep (.nodeset), because at ff_m40c the operating point failed
    # in the four inverters from each source to its plate. With the nodesets
    # alone, one of the four store runs still failed there.
    return "\n".join([trim.logic({f"trim_{phase}": TRIM_MID for phase in phases}),
                      trim.ic_lines(levels, ".nodeset"), trim.ic_lines(levels)])


def trim_nets(phase):
    return " ".join(trim.line_names(f"trim_{phase}"))


def output_stage():
    """Phase buffers at mid code into the 10 fF loads, with wire on every net."""
    lines = []
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"Xbuf_{phase} {phase} {trim_nets(phase)} clk_{phase} vdd_out 0 phase_buffer")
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


def time_step(frequency):
    return min(MAX_STEP, 1 / (STEPS_PER_CYCLE * frequency))


def transient_deck(header, netlist, frequency, cycles, hold=0.0, initial=None):
    period = 1 / frequency
    stop = hold + cycles * period
    step = time_step(frequency)
    ic = ""
    if initial:
        ic = ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in initial.items())
    klu = frequency <= KLU_LIMIT
    return preamble(f"divider transient at {frequency / 1e9:.3f} GHz", header, netlist, klu) + f"""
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
save {WAVES}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata wave.dat {WAVES}
.endc
.end
"""


def characterisation_decks(header, netlist, vdd):
    """Trip point and small-signal decks of the divider's cell A."""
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
dc vx {0.35 * vdd:.4f} {0.65 * vdd:.4f} 0.0005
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
alter vckp dc=0
alter vckn dc={vdd}
ac lin 1 1e3 1e3
let yoff = -real(i(vi))
echo "y_off $&yoff"
.endc
.end
"""
    return trip, small_signal


def store_deck(header, netlist, clock_high, stored_high, vdd, stop, step):
    """The divider started in one state with the injection stopped, run for stop seconds."""
    p, n = ("{vdd}", "0") if clock_high else ("0", "{vdd}")
    i_high, q_high = stored_state(clock_high, stored_high)
    level = {True: f"{vdd:.4f}", False: "0"}
    ic = f"v(i)={level[i_high]} v(ib)={level[not i_high]} v(q)={level[q_high]} v(qb)={level[not q_high]}"
    window = f"from={stop / 2:.4g} to={stop:.4g}"
    return preamble("divider state with the clock stopped", header, netlist) + f"""
Vdd_ring vdd_ring 0 {{vdd}}
Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
{trim_sources()}
Vring_p ring_p 0 {p}
Vring_n ring_n 0 {n}
Rring_p ring_p p {{{SOURCE_RESISTANCE}*rscale}}
Rring_n ring_n n {{{SOURCE_RESISTANCE}*rscale}}
Xring_buffer p n ckp ckn vdd_ring 0 vco_buffer
Cw_ckp ckp 0 {{cwire}}
Cw_ckn ckn 0 {{cwire}}
Xdivider ckp ckn i q ib qb vdd_div 0 shil_divider
{output_stage()}
.ic {ic}

.control
set num_threads=1
tran {min(step, 1e-12):.4g} {stop:.4g} 0 {step:.4g}
let di = v(i) - v(ib)
let dq = v(q) - v(qb)
meas tran di_min min di {window}
meas tran di_max max di {window}
meas tran dq_min min dq {window}
meas tran dq_max max dq {window}
echo "di_min $&di_min"
echo "di_max $&di_max"
echo "dq_min $&dq_min"
echo "dq_max $&dq_max"
.endc
.end
"""


def stored_state(clock_high, stored_high):
    """(i high, q high) of a consistent stored state: q follows i through cell B
    while ckp is low, and opposes it through cell A while ckp is high."""
    return stored_high, stored_high != clock_high


def state_held(extremes, i_high, q_high, vdd):
    """True when i - ib and q - qb stayed beyond STORE_SWING * vdd with the stored signs."""
    for pair, high in (("di", i_high), ("dq", q_high)):
        worst = extremes[f"{pair}_min"] if high else -extremes[f"{pair}_max"]
        if not math.isfinite(worst):
            raise ValueError(f"{pair} extreme is not finite")
        if worst <= STORE_SWING * vdd:
            return False
    return True


def free_running_deck(header, netlist, vdd):
    """The divider with its clock switches tied on, loaded as in the sweep, started in quadrature."""
    # Factor this deck without KLU. At ss_125c and -40 °C, KLU's operating point
    # through the singular trim capacitors of xbuf_ib drew 7.8 MA from vdd_out,
    # and the run stopped at its first time point.
    subckt = free_running_subckt(netlist.read_text())
    return preamble("divider free running", header, netlist, klu=False) + subckt + f"""

Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
{trim_sources()}
Xdivider i q ib qb vdd_div 0 shil_divider_free
{output_stage()}
.ic v(i)={vdd:.4f} v(ib)=0 v(q)={vdd / 2:.4f} v(qb)={vdd / 2:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(i) v(q) v(ib) v(qb)
tran {FREE_STEP:.4g} {FREE_TIME:.4g} 0 {FREE_STEP:.4g}
wrdata wave.dat v(i) v(q) v(ib) v(qb)
.endc
.end
"""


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


def judge_window(data, frequency):
    t = data["time"]
    return t >= t[-1] - JUDGE_CYCLES / frequency


def clock_swing(data, frequency, vdd):
    """Smaller peak-to-peak swing of ckp and ckn over the judging window, as a fraction of vdd."""
    window = judge_window(data, frequency)
    return min(float(np.ptp(data[name][window])) for name in ("ckp", "ckn")) / vdd


def edge_time(t, v, low, high):
    """Mean rise time from each upward crossing of low to the next upward crossing of high."""
    if not low < high:
        raise ValueError("low must be below high")
    starts = measure.crossings(t, v, low, "rise", hysteresis=0)
    ends = measure.crossings(t, v, high, "rise", hysteresis=0)
    times = []
    for begin in starts:
        later = ends[ends > begin]
        if later.size and (starts[starts > begin].size == 0 or later[0] < starts[starts > begin][0]):
            times.append(later[0] - begin)
    if len(times) < 2:
        raise ValueError(f"only {len(times)} whole rising edges from {low:.3g} to {high:.3g}, two needed")
    return float(np.mean(times))


def worst_duty(duties):
    """The duty cycle in percent farthest from 50."""
    values = [float(value) for value in duties]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"duty cycles must be finite numbers: {duties!r}")
    return max(values, key=lambda value: (abs(value - 50), value))


# Locking ranges of clocking configuration 2, from High Frequency Multiphase
# Clock Generation Using Multipath Oscillators and Applications, sections 3.2
# and 4.1 to 4.2.4

def mode_terms(feed_forward, cross, mode):
    """Mode gain (4.10) and normalised frequency (4.11) of the four-stage ring.

    feed_forward and cross are the sizes of the inverters one and two stages
    back (h4 and h3). A mode with no positive gain returns (inf, None).
    """
    sizes = {3: cross, 4: feed_forward}
    numbers = all(isinstance(size, (int, float)) and not isinstance(size, bool) for size in sizes.values())
    if not numbers or not all(math.isfinite(size) and size >= 0 for size in sizes.values()) \
            or sum(sizes.values()) <= 0:
        raise RunFailed(f"sizes must be finite, not negative and not both zero: h4 {feed_forward!r}, h3 {cross!r}")
    total = sum(sizes.values())
    angle = {index: 2 * math.pi * mode * (index - 1) / RING_STAGES for index in sizes}
    cosine = -sum(size / total * math.cos(angle[index]) for index, size in sizes.items())
    sine = sum(size / total * math.sin(angle[index]) for index, size in sizes.items())
    if cosine <= 1e-12:
        return math.inf, None
    return 1 / cosine, sine / cosine


def free_running_tau(free_hz, h):
    """Time constant from the held-on ring's own frequency (3.17), h = h4/h3."""
    if not (math.isfinite(free_hz) and free_hz > 0):
        raise RunFailed(f"free-running frequency {free_hz!r} is not a positive number")
    _, omega_tau = mode_terms(h, 1, DESIRED_MODE)
    if omega_tau is None or omega_tau <= 0:
        raise RunFailed(f"the held-on ring with h {h!r} has no positive frequency in mode {DESIRED_MODE}")
    return omega_tau / (2 * math.pi * free_hz)


def eta_threshold(omega_tau, ratio):
    """Injection coefficient (4.19) above which a gain ratio a_R/a_max limits the top end."""
    inner = omega_tau ** 2 / 4 + ratio * (1 - ratio)
    value = 1 - ratio + omega_tau ** 2 / 2 - omega_tau * math.sqrt(max(inner, 0.0))
    return math.sqrt(max(value, 0.0))


def thesis_model(a0, h, tau):
    """Phase-, gain- and mode-limited locking ranges of configuration 2, in injection frequency."""
    for name, value in (("a0", a0), ("h", h), ("tau", tau)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunFailed(f"{name} is not a finite number: {value!r}")
    if a0 <= 1 or h <= 0 or tau <= 0:
        raise RunFailed(f"cell parameters out of range: a0 {a0:.3g}, h {h:.3g}, tau {tau:.3g} s")
    mode_gain, omega_tau = mode_terms(LAMBDA0 * h, 1, DESIRED_MODE)
    mode2_gain, _ = mode_terms(LAMBDA0 * h, 1, UNDESIRED_MODE)
    gain_available = a0 * (1 + LAMBDA0 * h) / (1 + h)
    eta = LAMBDA1 / 2 * h
    if eta >= 1:
        raise RunFailed(f"injection coefficient {eta:.3f} is not below 1, the phase-limited range is unbounded")

    def injection_hz(normalised):
        return 2 * normalised / (2 * math.pi * tau)

    def upper_limit(a_max):
        ratio = mode_gain / a_max
        if eta <= eta_threshold(omega_tau, ratio):
            return None
        return a_max / mode_gain * (omega_tau + math.sqrt(eta ** 2 - (1 - ratio) ** 2))

    root = math.sqrt(1 - eta ** 2 + omega_tau ** 2)
    pllr = ((omega_tau - eta * root) / (1 - eta ** 2), (omega_tau + eta * root) / (1 - eta ** 2))
    gllr = upper_limit(gain_available)
    mllr = upper_limit(mode2_gain) if mode2_gain <= gain_available * (1 + 1e-9) else None
    return {
        "tau": tau, "eta": eta, "eta_g": eta_threshold(omega_tau, mode_gain / gain_available),
        "mode_gain": mode_gain, "omega_tau": omega_tau,
        "gain_available": gain_available, "mode2_gain": mode2_gain,
        "pllr": tuple(injection_hz(value) for value in pllr),
        "gllr": None if gllr is None else injection_hz(gllr),
        "mllr": None if mllr is None else injection_hz(mllr),
        "h_gm": (a0 + 1) / (LAMBDA0 * a0 - 1),
        "h_limit": (1 + MODE_MARGIN * a0) / (MODE_MARGIN * LAMBDA0 * a0 - 1),
    }


def upper_end(limits):
    """The binding top end among named limits (None where one does not bind): (name, hz)."""
    bound = [(value, name) for name, value in limits.items() if value is not None]
    if not bound:
        raise ValueError("no limit binds")
    for value, name in bound:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is not a positive frequency: {value!r}")
    value, name = min(bound)
    return name, value


# Locked-range search

def walk_out(is_locked, grid):
    """Run the grid outward until lock is lost: (last locked, first unlocked or None)."""
    inside = None
    for frequency in grid:
        if not is_locked(frequency):
            return inside, frequency
        inside = frequency
    return inside, None


def search_end(is_locked, inside, outside, resolution):
    """Bisect between a locked and an unlocked frequency until they are within resolution."""
    if not (resolution > 0 and math.isfinite(inside) and math.isfinite(outside)) or inside == outside:
        raise ValueError(f"bad bisection: inside {inside!r}, outside {outside!r}, resolution {resolution!r}")
    while abs(outside - inside) > resolution:
        middle = round(0.5 * (inside + outside) / 1e6) * 1e6
        if middle in (inside, outside):
            break
        if is_locked(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def high_grid():
    grid = [SPEC_HIGH]
    while grid[-1] < SWEEP_CEILING:
        grid.append(min(SWEEP_CEILING, round(grid[-1] * SWEEP_RATIO / 1e6) * 1e6))
    return grid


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
    work, header, netlist, vdd = spice.environment("divider")
    print(f"divider: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {JOBS} ngspice at once", flush=True)

    # measure the unit cell
    h = cell_fins(netlist, "Nna_i") / cell_fins(netlist, "Nnc_i")
    trip_deck, small_signal_deck = characterisation_decks(header, netlist, vdd)
    log, _ = run_deck(work / "trip", trip_deck)
    trip = logged_value(log, "trip", work / "trip")
    log, _ = run_deck(work / "small_signal", small_signal_deck(trip))
    values = {name: logged_value(log, name, work / "small_signal") for name in ("gm_ff", "y_on", "y_off")}
    go_ff = values["y_on"] - values["y_off"]
    if go_ff <= 0:
        raise RunFailed(f"feed-forward output conductance {go_ff:.3g} S is not positive")
    a0 = values["gm_ff"] / go_ff
    print(f"divider: trip {trip:.3f} V, a0 {a0:.1f}", flush=True)

    # check that each latch holds its state with the clock stopped
    def store_checks():
        held = []
        for clock_high in (False, True):
            for stored_high in (False, True):
                i_high, q_high = stored_state(clock_high, stored_high)
                kept = True
                # Run a short fine-step check first. A divider that rings instead of holding
                # stops the long run with 'timestep too small' once its step grows towards 2 ns.
                for length, stop, step in (("short", SETTLE_TIME, SETTLE_STEP), ("long", STORE_TIME, STORE_STEP)):
                    if not kept:
                        break
                    name = f"store_ck{int(clock_high)}_{int(stored_high)}_{length}"
                    log, _ = run_deck(work / name, store_deck(header, netlist, clock_high, stored_high, vdd, stop, step))
                    extremes = {key: logged_value(log, key, work / name)
                                for key in ("di_min", "di_max", "dq_min", "dq_max")}
                    kept = state_held(extremes, i_high, q_high, vdd)
                    print(f"divider: {name}: i - ib {extremes['di_min']:.3f} to {extremes['di_max']:.3f} V, "
                          f"q - qb {extremes['dq_min']:.3f} to {extremes['dq_max']:.3f} V over the second half of "
                          f"{stop * 1e9:.1f} ns, {'held' if kept else 'lost'}", flush=True)
                held.append(kept)
        return all(held)

    # run the divider free with its clocks held on
    def free_run():
        _, data = run_deck(work / "free_running", free_running_deck(header, netlist, vdd), "wave.dat")
        late = data["time"] >= FREE_TIME / 2
        free = {}
        for phase in ("i", "q"):
            edges = measure.crossings(data["time"][late], data[phase][late], vdd / 2, "rise")
            if edges.size < FREE_EDGES:
                raise RunFailed(f"free_running: {phase} has {edges.size} rising edges in the second half, "
                                f"{FREE_EDGES} needed; the held-on divider does not oscillate")
            free[phase] = (edges.size - 1) / (edges[-1] - edges[0])
        if abs(free["q"] / free["i"] - 1) > 0.01:
            raise RunFailed(f"free_running: i runs at {free['i'] / 1e9:.3f} GHz and q at {free['q'] / 1e9:.3f} GHz")
        return free["i"]

    # sweep out from the centre until lock is lost at each end
    # The low side steps through 4.5 and 4.0 GHz, so that every 0.5 GHz of the
    # specified range is a wrong-mode run.
    results = {}

    def is_locked(frequency):
        if frequency not in results:
            name = f"sweep_{frequency / 1e9:.4f}"
            _, data = run_deck(work / name, transient_deck(header, netlist, frequency, SWEEP_CYCLES), "wave.dat")
            locked, reason = judge(data, frequency, vdd)
            print(f"divider: {name}: {reason}", flush=True)
            results[frequency] = (locked, data)
        return results[frequency][0]

    def sweep_side(grid):
        inside, outside = walk_out(is_locked, grid)
        inside = SWEEP_CENTRE if inside is None else inside
        if outside is not None:
            inside, outside = search_end(is_locked, inside, outside, SWEEP_RESOLUTION)
        return inside, outside

    # run the start states
    def start_run(case):
        name, frequency, hold, initial = case
        deck = transient_deck(header, netlist, frequency, START_CYCLES, hold, initial)
        _, data = run_deck(work / name, deck, "wave.dat")
        locked, reason = judge(data, frequency, vdd)
        print(f"divider: {name}: {reason}", flush=True)
        return locked

    # Queue the two walks as soon as the centre is known, ahead of the other
    # runs, because the top end's walk and bisection are the longest chain.
    with ThreadPoolExecutor(JOBS) as pool:
        try:
            centre_job = pool.submit(is_locked, SWEEP_CENTRE)
            free_job = pool.submit(free_run)
            store_job = pool.submit(store_checks)
            centre_locked = centre_job.result()
            side_jobs = {}
            if centre_locked:
                side_jobs = {side: pool.submit(sweep_side, grid) for side, grid in
                             (("high", high_grid()), ("low", [4.5e9, 4.0e9, SPEC_LOW, SWEEP_FLOOR]))}
            start_jobs = [pool.submit(start_run, case) for case in start_states(vdd)]
            ends = {side: job.result() for side, job in side_jobs.items()}
            start_locked = [job.result() for job in start_jobs]
            static = store_job.result()
            f_free = free_job.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    tau = free_running_tau(f_free, h)
    model = thesis_model(a0, h, tau)
    print(f"divider: held-on divider runs free at {f_free / 1e9:.3f} GHz, tau {tau * 1e12:.2f} ps", flush=True)
    in_range = [locked for frequency, (locked, _) in results.items() if SPEC_LOW <= frequency <= SPEC_HIGH]
    wrong_mode = sum(not locked for locked in in_range) + sum(not locked for locked in start_locked)

    # print the measured ends
    print(f"divider: {len(results)} sweep runs from {min(results) / 1e9:.3f} to {max(results) / 1e9:.3f} GHz, "
          f"{sum(locked for locked, _ in results.values())} locked")
    print(f"free_running_ghz = {f_free / 1e9:.3f}")
    print(f"model_tau_ps = {tau * 1e12:.2f}")
    if not centre_locked:
        print(f"divider: no lock at {SWEEP_CENTRE / 1e9:.1f} GHz, so the locked range has no ends to print")
    else:
        low, low_out = ends["low"]
        high, high_out = ends["high"]
        print(f"lock_low_ghz = {low / 1e9:.3f}")
        print(f"lock_high_ghz = {high / 1e9:.3f}")
        if low_out is None:
            if static:
                reason = (f"each latch holds its state with the clock stopped for {STORE_TIME * 1e9:.0f} ns "
                          f"(store runs), so the divider works as a static master-slave divider with no low "
                          f"end of its own")
            else:
                reason = "the store runs did not show that each latch holds its state, so the cause is not known"
            print(f"divider: the low end is a bound, not a measured end: still locked at the "
                  f"{SWEEP_FLOOR / 1e9:.1f} GHz floor, below the VCO's lowest frequency at the three corners; "
                  f"{reason}")
        else:
            print(f"divider: lock is lost between {low_out / 1e9:.3f} and {low / 1e9:.3f} GHz")
        if high_out is None:
            print(f"divider: the high end is a bound: still locked at the {SWEEP_CEILING / 1e9:.0f} GHz ceiling")
        else:
            _, lost = results[high_out]
            swing = clock_swing(lost, high_out, vdd)
            owner = "the divider's" if swing >= BUFFER_SWING else "the VCO buffer's"
            print(f"divider: lock is lost between {high / 1e9:.3f} and {high_out / 1e9:.3f} GHz; the top end is "
                  f"{owner}, since ckp and ckn still swing {100 * swing:.0f} % of vdd where lock is lost")
            print(f"clock_swing_pct = {100 * swing:.1f}")

    # print the theory beside the sweep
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
    limit_name, limit_hz = upper_end({"PLLR": model["pllr"][1], "GLLR": model["gllr"], "MLLR": model["mllr"]})
    if centre_locked:
        top, top_out = ends["high"]
        edge = None
        if top_out is not None:
            _, locked_data = results[top]
            window = judge_window(locked_data, top)
            edge = edge_time(locked_data["time"][window], locked_data["ckp"][window], 0.2 * vdd, 0.8 * vdd)
        print(f"theory_high_ratio = {top / limit_hz:.3f}")
        lines = [f"divider: theory against the sweep: the top end is {100 * top / limit_hz:.0f} % of the "
                 f"{limit_name}'s {limit_hz / 1e9:.1f} GHz"]
        if edge is not None:
            lines.append(f"; the model takes a square clock (lambda1 = 2/pi) that switches the cells fully on and off, "
                         f"but at {top / 1e9:.2f} GHz the clock's 20 to 80 % rise takes {edge * 1e12:.1f} ps, "
                         f"{100 * edge * 2 * top:.0f} % of its half period, so the switches spend much of each "
                         f"cycle partly on")
        if ends["low"][1] is None:
            lines.append(f"; the PLLR's low end of {model['pllr'][0] / 1e9:.2f} GHz does not apply, because the "
                         f"single-tone model of an injected oscillator does not describe cells that hold their "
                         f"state between clock edges")
        print("".join(lines))

    # measure duty cycle and power at 5 GHz
    if DUTY_FREQUENCY in results and results[DUTY_FREQUENCY][0]:
        _, data = results[DUTY_FREQUENCY]
        t = data["time"]
        window = judge_window(data, DUTY_FREQUENCY)
        duty = {}
        for phase in ("i", "q", "ib", "qb", "clk_i", "clk_q", "clk_ib", "clk_qb"):
            duty[phase] = 100 * measure.duty_cycle(t[window], data[phase][window], vdd / 2)
        power = {name: measure.supply_power(t, data[f"i(vdd_{name})"], vdd, t[window][0], t[-1])
                 for name in ("ring", "div", "out")}
        print(f"duty_pct = {worst_duty(duty[f'clk_{p}'] for p in ('i', 'q', 'ib', 'qb')):.2f}")
        print(f"divider_duty_pct = {worst_duty(duty[p] for p in ('i', 'q', 'ib', 'qb')):.2f}")
        print(f"divider_power_uw = {power['div'] * 1e6:.1f}")
        print(f"phase_buffer_power_uw = {power['out'] * 1e6:.1f}")
        print(f"vco_buffer_power_uw = {power['ring'] * 1e6:.1f}")
    else:
        print(f"divider: no lock at {DUTY_FREQUENCY / 1e9:.1f} GHz, so no duty cycle or power")

    print(f"wrong_mode_runs = {wrong_mode}")
    print(f"a0 = {a0:.2f}")
    print(f"h = {h:.2f}")
    print(f"h_gm = {model['h_gm']:.3f}")
    print(f"h_mode_limit = {model['h_limit']:.3f}")
    print(f"mode2_gain_ratio = {model['gain_available'] / model['mode2_gain']:.3f}")
    if math.isfinite(model["mode2_gain"]):
        print(f"mode_margin = {model['mode2_gain'] / model['gain_available']:.3f}")
    else:
        print(f"divider: mode margin unbounded, lambda0*h = {LAMBDA0 * h:.2f} leaves mode 2 no positive mode gain")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, spice.SpiceError, ValueError) as error:
        sys.exit(f"divider: {error}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
