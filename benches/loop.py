#!/usr/bin/env python3
"""Loop and model benches"""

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
from mqc import coldstart, loopmodel, measure, noise, quadrature, spice, trim  # noqa: E402
from mqc.compare import step_error_pct  # noqa: E402
from mqc.mismatch import cell_lines  # noqa: E402

BENCHES = ("model", "loop")
BENCH = sys.argv[1] if len(sys.argv) > 1 else None
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / (BENCH or "loop"))).resolve()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))

F_REF = 250e6
T_REF = 1 / F_REF
NSEL_RATIO = {0b00: 16, 0b01: 18, 0b10: 20, 0b11: 20}
RATIO_NSEL = {16: 0b00, 18: 0b01, 20: 0b10}
OTHER_RATIOS = (16, 18)
ICP_DEFAULT = 16
TAPS = (0.35, 0.50, 0.65)
CURVE_SPAN = (0.2, 0.5)
COMPLIANCE = (0.2, 0.5)
# LOOP_WORKERS caps the ngspice runs at a time, for runs beside other work
WORKERS = int(os.environ.get("LOOP_WORKERS", "3"))
BIAS_LINES = ("vbp", "vbn", "vbp_fixed", "vbn_fixed")

# Oscillator staircase: each level is held for DWELL and measured after SETTLE.
# The 1.2 ns window holds two rising edges of any band down to 1.7 GHz, and
# ss_125c's slowest band runs near 1.8 GHz.
OSC_STEP = "4p"
OSC_START = 0.8e-9
DWELL = 1.6e-9
SETTLE = 0.4e-9

PFD_OFFSETS = (-5, 0, 5)
DIVIDER_CLOCK = 5e9
DIVIDER_STOP = 9e-9

COLD_OSDI = ROOT / "build" / "model" / "vco_bands.osdi"
COLD_DECK = ROOT / "model" / "cold_start.sp"
COLD_TOP = ROOT / "model" / "cold_start_top.sv"
RTL = ROOT / "rtl"
# A ratio change calibrates twice, and three tries of each fit in the longer limit.
COLD_LIMIT = 8e-6
COLD_LIMIT_CHANGE = 16e-6
# The band oscillator integrates its phase and lands a time point just past every edge, so 12 steps a
# cycle give the same counts, codes and lock time as 50, and the locked vctrl within 0.1 mV.
COLD_TMAX = 16e-12
COLD_RELEASE = 21e-9
PHASE_BAND = 10e-12

CONTROL_REGISTER = 0x0

# Transistor loop
N_LOOP = 20
F_TARGET = N_LOOP * F_REF
NSEL_LOOP = 0b10
TRIM_CODE = trim.MIDDLE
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
# LOOP_SETTLE_CYCLES=N runs the IP N reference cycles from the preset first, and starts the runs with and
# without the step from its end state. The state is taken a quarter cycle before a reference edge.
SETTLE_CYCLES = int(os.environ.get("LOOP_SETTLE_CYCLES", "0"))
# LOOP_MAX_STEP sets the largest time step of the transistor runs. At ff_m40c
# the IP with the eight-bit phase buffers and the rotating detector stopped on
# a step too small at 2.5 ps and 2 ps (and with gear), and runs through at
# 1.5 ps.
MAX_STEPS = {"ff_m40c": "1.5p"}
MAX_STEP = os.environ.get("LOOP_MAX_STEP") or MAX_STEPS.get(os.environ.get("SIGNOFF_CORNER"), "2.5p")
SETTLE_LEAD = 0.25 * T_REF
SETTLE_WINDOW = 0.5e-9
COUNT_PORTS = tuple(f"count{bit}" for bit in range(10, -1, -1))


def bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def levels(names, value):
    """Static level sources for a bus, most significant bit first."""
    return "\n".join(f"V{name} {name} 0 {VDD * bit}" for name, bit in zip(names, bits(value, len(names))))


def icp_names():
    return [f"icp{k}" for k in (4, 3, 2, 1, 0)]


def band_names():
    return [f"band{k}" for k in (3, 2, 1, 0)]


def cells():
    return (HEADER, NETLIST)


def echo_values(folder, tag):
    """Numbers from the 'tag name value' lines that a deck echoed into values.txt, keyed by name.

    The decks echo into a file of their own, because ngspice's notes on stderr can split a line of the log.
    """
    lines = (Path(folder) / "values.txt").read_text().splitlines()
    if not lines or lines[-1].strip() != f"{tag} finished":
        raise spice.SpiceError(f"{folder}/values.txt does not end with '{tag} finished'")
    found = {}
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != tag:
            raise spice.SpiceError(f"{folder}/values.txt: line does not parse: {line!r}")
        try:
            found[fields[1]] = float(fields[2])
        except ValueError:
            raise spice.SpiceError(f"{folder}/values.txt: value does not parse: {line!r}") from None
    if not found:
        raise spice.SpiceError(f"{folder}/values.txt holds no values")
    return found


def run_echo(folder, deck, tag):
    """Run a deck that echoes its values, and return them."""
    spice.run(folder, deck, outputs=("values.txt",), done_mark=None, quiet=True)
    return echo_values(folder, tag)


# Oscillator

def tap_voltages():
    return [fraction * VDD for fraction in TAPS]


def curve_points():
    return sorted(set([CURVE_SPAN[0], *tap_voltages(), CURVE_SPAN[1]]))


def oscillator_curve(work, band):
    """Frequency of the ring, bias and buffers at each curve point, one staircase run per band."""
    points = curve_points()
    steps, start = [], 0.0
    for index, vctrl in enumerate(points):
        stop = start + DWELL + (OSC_START if index == 0 else 0.0)
        steps.append((start, stop, vctrl))
        start = stop
    pwl = " ".join(f"{max(a, 0):.5e} {v:.5f} {b - 10e-12:.5e} {v:.5f}" for a, b, v in steps)
    loads = "\n".join(f"Nl{k}n 0 {net} 0 0 nmos_lvt l=21n nfin=4\nNl{k}p vdd {net} vdd vdd pmos_lvt l=21n nfin=4"
                      for k, net in enumerate(("ckp1", "ckn1", "ckp2", "ckn2", "ckp3", "ckn3")))
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in BIAS_LINES + ("p1", "n1", "p2", "n2", "p3", "n3"))
    body = f""".options method=trap
Vdd vdd 0 {VDD}
Vctrl vsrc 0 pwl({pwl})
Rctrl vsrc vctrl {{1k*rscale}}
{levels(band_names(), band)}
Xbias vctrl {" ".join(BIAS_LINES)} vdd 0 vco_bias
Xvco {" ".join(BIAS_LINES)} band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 vdd 0 vco
Xb1 p1 n1 ckp1 ckn1 vdd 0 vco_buffer
Xb2 p2 n2 ckp2 ckn2 vdd 0 vco_buffer
Xb3 p3 n3 ckp3 ckn3 vdd 0 vco_buffer
{loads}
{wires}
.tran {OSC_STEP} {start:.5e}
"""
    waves = spice.transient(work / f"vco_band{band}", body, ["v(ckp2)"], header=cells())
    edges = measure.crossings(waves["time"], waves["v(ckp2)"], VDD / 2, "rise")
    frequencies = []
    for begin, end, vctrl in steps:
        window = edges[(edges > end - DWELL + SETTLE) & (edges < end)]
        if window.size < 2:
            raise spice.SpiceError(f"band {band} at {vctrl:.3f} V: {window.size} edges in the window")
        frequencies.append((window.size - 1) / (window[-1] - window[0]))
    return points, frequencies


# Pump

def pump_currents(work, name, cases):
    """Up, down and idle current of the pump into a held vctrl, by operating point, for each (code, vctrl)."""
    lines = []
    for code, vctrl in cases:
        lines.append(f"alter @vctrl[dc] = {vctrl:.6f}")
        for k, bit in zip((4, 3, 2, 1, 0), bits(code, 5)):
            lines.append(f"alter @vicp{k}[dc] = {VDD * bit}")
        for state, up, down in (("idle", 0, 0), ("up", 1, 0), ("down", 0, 1)):
            lines += [f"alter @vup[dc] = {VDD * up}", f"alter @vupb[dc] = {VDD * (1 - up)}",
                      f"alter @vdn[dc] = {VDD * down}", f"alter @vdnb[dc] = {VDD * (1 - down)}",
                      "op", "let current = i(vctrl)",
                      f"echo pump {state}_{code}_{vctrl * 1e6:.0f} $&current >> values.txt", "destroy"]
    deck = f"""pump currents
.include {HEADER}
.include {NETLIST}
Vdd vdd 0 {VDD}
Vctrl vctrl 0 {VDD / 2}
{levels(icp_names(), 0)}
Vup up 0 0
Vupb upb 0 {VDD}
Vdn dn 0 0
Vdnb dnb 0 {VDD}
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump
.control
set num_threads=1
{chr(10).join(lines)}
echo pump finished >> values.txt
.endc
.end
"""
    values = run_echo(work / name, deck, "pump")
    result = {}
    for code, vctrl in cases:
        key = f"{code}_{vctrl * 1e6:.0f}"
        idle = values[f"idle_{key}"]
        # Current that the pump sources into vctrl flows into the held source's positive node.
        result[(code, round(vctrl, 6))] = (values[f"up_{key}"] - idle, -(values[f"down_{key}"] - idle))
    print(f"{name}: {len(cases)} codes", flush=True)
    return result


# PFD and pump offset

def pfd_offset(work):
    """Static phase offset of PFD and pump at code 16 with vctrl at mid supply, and the reset pulse width."""
    sweep = " ".join(str(value) for value in PFD_OFFSETS)
    body = f""".options method=trap
Vdd vdd 0 {VDD}
Vrs rs 0 pulse(0 {VDD} 0.5n 20p 20p 0.98n 2n)
Vfs fs 0 pulse(0 {VDD} 0.5n 20p 20p 0.98n 2n)
Nprs ref rs vdd vdd pmos_lvt l=21n nfin=2
Nnrs ref rs 0 0 nmos_lvt l=21n nfin=2
Npfs fb fs vdd vdd pmos_lvt l=21n nfin=2
Nnfs fb fs 0 0 nmos_lvt l=21n nfin=2
Vens ens 0 pwl(0 {VDD} 1n {VDD} 1.05n 0)
Npen en ens vdd vdd pmos_lvt l=21n nfin=1
Nnen en ens 0 0 nmos_lvt l=21n nfin=1
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb vctrl vdd 0 0 0 0 vdd 0 charge_pump
Vhold vhs 0 {VDD / 2}
Rhold vhs vctrl 1
Cw_ref ref 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
"""
    control = f"""
.control
set num_threads=1
foreach offset {sweep}
  let delay = 0.5n + $offset*1p
  alter @vfs[pulse] = [ 0 {VDD} $&delay 20p 20p 0.98n 2n ]
  tran 1p 3.6n 0 1.9p
  let ipump = i(vhold)
  meas tran qnet integ ipump from=1.5n to=3.5n
  echo pfd charge_$offset $&qnet >> values.txt
  if $offset = 0
    meas tran up_rise when v(up)={VDD / 2} rise=1
    meas tran up_fall when v(up)={VDD / 2} fall=1
    meas tran dn_rise when v(dn)={VDD / 2} rise=1
    meas tran dn_fall when v(dn)={VDD / 2} fall=1
    let start = up_rise
    if dn_rise > start
      let start = dn_rise
    end
    let stop = up_fall
    if dn_fall < stop
      let stop = dn_fall
    end
    let pulse = stop - start
    echo pfd reset_pulse $&pulse >> values.txt
  end
  destroy
end
echo pfd finished >> values.txt
.endc
.end
"""
    deck = f"pfd and pump offset\n.include {HEADER}\n.include {NETLIST}\n{body}{control}"
    values = run_echo(work / "pfd_offset", deck, "pfd")
    print("pfd_offset: tran", flush=True)
    # A positive offset makes fb late, so the pump sources charge into vctrl and the held source.
    charges = [values[f"charge_{offset}"] for offset in PFD_OFFSETS]
    offset = coldstart.zero_crossing(PFD_OFFSETS, charges) * 1e-12
    pulse = values["reset_pulse"]
    if not 0 < pulse < 200e-12:
        raise spice.SpiceError(f"reset pulse of {pulse:.3e} s at zero offset")
    return offset, pulse


# Feedback divider

def divider_delay(work):
    """Delay from the divider's clock input to fb at N = 20 with a 5 GHz clock from a VCO buffer."""
    period = 1 / DIVIDER_CLOCK
    body = f""".options method=trap
* The TSPC stack nodes that only off devices reach leak too little at ss and
* -40 C for the operating point, as in the fbdiv bench.
.options rshunt=1e10
Vdd vdd 0 {VDD}
Vp psrc 0 pulse(0 {VDD} 0 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
Vn nsrc 0 pulse({VDD} 0 0 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
Npn p psrc 0 0 nmos_lvt l=21n nfin=2
Npp p psrc vdd vdd pmos_lvt l=21n nfin=2
Nnn n nsrc 0 0 nmos_lvt l=21n nfin=2
Nnp n nsrc vdd vdd pmos_lvt l=21n nfin=2
Xbuffer p n ck ckn vdd 0 vco_buffer
{levels(["nsel1", "nsel0"], 0b10)}
Xdut ck nsel1 nsel0 fb ck2 vdd 0 feedback_divider
Nfbn1 fbl1 fb 0 0 nmos_lvt l=21n nfin=2
Nfbp1 fbl1 fb vdd vdd pmos_lvt l=21n nfin=2
Nfbn2 fbl2 fb 0 0 nmos_lvt l=21n nfin=2
Nfbp2 fbl2 fb vdd vdd pmos_lvt l=21n nfin=2
Nck2n ck2l ck2 0 0 nmos_lvt l=21n nfin=2
Nck2p ck2l ck2 vdd vdd pmos_lvt l=21n nfin=2
Cw_p p 0 {{cwire}}
Cw_n n 0 {{cwire}}
Cw_ck ck 0 {{cwire}}
Cw_ckn ckn 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_ck2 ck2 0 {{cwire}}
Cw_fbl1 fbl1 0 {{cwire}}
Cw_fbl2 fbl2 0 {{cwire}}
Cw_ck2l ck2l 0 {{cwire}}
* The operating point needs the Johnson counter in a start state, as in the fbdiv bench.
.ic v(xdut.qb0)={VDD} v(xdut.qb1)={VDD} v(xdut.qb2)=0 v(xdut.qb3)={VDD} v(xdut.qb4)={VDD}
+ v(xdut.half)=0 v(xdut.fbb)={VDD}
.tran 2p {DIVIDER_STOP:.4e}
"""
    waves = spice.transient(work / "divider_delay", body, ["v(ck)", "v(fb)"], header=cells())
    t = waves["time"]
    clock = measure.crossings(t, waves["v(ck)"], VDD / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    # The counter leaves its start state within the first fb periods, so only the last period is checked.
    if fb.size < 2:
        raise spice.SpiceError(f"{fb.size} fb edges in the divider run, 2 needed")
    count = int(np.count_nonzero((clock > fb[-2]) & (clock <= fb[-1])))
    if count != 20:
        raise spice.SpiceError(f"divider counted {count} clock edges in its last fb period, 20 expected")
    fb = fb[-1:]
    return coldstart.edge_delay(clock, fb)


# Loop filter

def filter_values(work):
    """R1, C1 and C2 of loop_filter from the currents of an AC run at 1 MHz."""
    deck = f"""loop filter values
.include {HEADER}
.include {NETLIST}
Vctrl vctrl 0 dc 0 ac 1
Vc1 vc1 0 dc 0 ac 0
Xfilter vctrl vc1 0 loop_filter
.control
set num_threads=1
ac lin 1 1meg 1meg
let rvalue = 1/real(-i(vctrl))
let c2value = imag(-i(vctrl))/(2*pi*1e6)
echo filter r1 $&rvalue >> values.txt
echo filter c2 $&c2value >> values.txt
alter @vctrl[acmag] = 0
alter @vc1[acmag] = 1
ac lin 1 1meg 1meg
let rcheck = 1/real(-i(vc1))
let c1value = imag(-i(vc1))/(2*pi*1e6)
echo filter r1_check $&rcheck >> values.txt
echo filter c1 $&c1value >> values.txt
echo filter finished >> values.txt
.endc
.end
"""
    values = run_echo(work / "filter", deck, "filter")
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]
    if not (r1 > 0 and c1 > 0 and c2 > 0) or abs(values["r1_check"] / r1 - 1) > 1e-3:
        raise spice.SpiceError(f"loop filter reads R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    print("filter: ac", flush=True)
    return r1, c1, c2


# Preset taps

def preset_taps(work):
    """Open-circuit tap voltage and source resistance at vc1 for each preset code."""
    lines = []
    for code in (0b01, 0b10, 0b11):
        lines += [f"alter @vvsel1[dc] = {VDD * (code >> 1)}", f"alter @vvsel0[dc] = {VDD * (code & 1)}"]
        for load, value in (("open", "1e12"), ("loaded", "10000")):
            lines += [f"alter rload = {value}", "op", "let tap = v(vc1)", f"echo preset {load}_{code} $&tap >> values.txt", "destroy"]
    deck = f"""preset taps
.include {HEADER}
.include {NETLIST}
Vdd vdd 0 {VDD}
Vvsel1 vsel1 0 0
Vvsel0 vsel0 0 0
Xpreset vctrl vc1 vsel1 vsel0 vdd 0 vctrl_preset
Xfilter vctrl vc1 0 loop_filter
Rload vc1 0 1e12
.control
set num_threads=1
{chr(10).join(lines)}
echo preset finished >> values.txt
.endc
.end
"""
    values = run_echo(work / "preset", deck, "preset")
    taps, resistance = [], []
    for code in (0b01, 0b10, 0b11):
        opened, loaded = values[f"open_{code}"], values[f"loaded_{code}"]
        taps.append(opened)
        resistance.append(10e3 * (opened / loaded - 1))
    if not (0 < taps[0] < taps[1] < taps[2] < VDD) or min(resistance) <= 0:
        raise spice.SpiceError(f"preset taps {taps} V with {resistance} ohm")
    print("preset: op", flush=True)
    return taps, float(np.mean(resistance))


def measure_blocks(work):
    """Block values on transistors at this corner: oscillator curves, pump, PFD offset, divider, filter, preset."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    centre = 0.5 * VDD
    codes = [(code, centre) for code in range(32)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curves = {band: pool.submit(oscillator_curve, work, band) for band in range(16)}
        pump_job = pool.submit(pump_currents, work, "pump_codes", codes)
        pfd_job = pool.submit(pfd_offset, work)
        divider_job = pool.submit(divider_delay, work)
        filter_job = pool.submit(filter_values, work)
        preset_job = pool.submit(preset_taps, work)
        fits, points = {}, {}
        for band, job in curves.items():
            vctrl, frequency = job.result()
            fits[band] = coldstart.fit_tuning(vctrl, frequency, centre)
            points[band] = frequency
        pump = pump_job.result()
        offset, reset_pulse = pfd_job.result()
        delay = divider_job.result()
        r1, c1, c2 = filter_job.result()
        taps, preset_resistance = preset_job.result()
    return {
        "centre": centre, "fits": fits, "curve_points": curve_points(), "curve_frequencies": points,
        "pump": {code: pump[(code, round(centre, 6))] for code in range(32)},
        "pfd_offset": offset, "reset_pulse": reset_pulse, "divider_delay": delay,
        "r1": r1, "c1": c1, "c2": c2, "taps": taps, "preset_resistance": preset_resistance,
    }


def print_curves(blocks):
    vctrl = blocks["curve_points"]
    for band, frequency in sorted(blocks["curve_frequencies"].items()):
        print(f"band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in frequency)
              + f" GHz at {' '.join(f'{v:.3f}' for v in vctrl)} V", flush=True)



# Cold start

def build_models(folder):
    """Compile the band oscillator and the logic with its top for d_cosim."""
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "model/model.mk", "build/model/vco_bands.osdi"])
    if done.returncode != 0 or not COLD_OSDI.is_file():
        raise spice.SpiceError("the band oscillator model did not compile")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise spice.SpiceError(f"no logic sources in {RTL}")
    command = ["iverilog", "-g2012", "-s", "cold_start_top", "-o", str(folder / "cold_start.vvp"),
               str(COLD_TOP)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SpiceError(f"iverilog failed, see {folder / 'iverilog.log'}")


def blocks_include(blocks):
    """Oscillator and pump lines for the cold-start deck."""
    lines = [f".model vco_fit vco_bands vm={blocks['centre']:.6f} vlow={CURVE_SPAN[0]} vhigh={CURVE_SPAN[1]} vdd={VDD}"]
    for band, (value, slope, curvature) in sorted(blocks["fits"].items()):
        lines.append(f"+ f_{band}={value:.8e} k_{band}={slope:.8e} q_{band}={curvature:.8e}")
    for name, column in (("up", 0), ("dn", 1)):
        table = ", ".join(f"{code},{blocks['pump'][code][column]:.6e}" for code in range(32))
        lines.append(f"B{name}_level i{name} 0 v = pwl(v(code), {table})")
    lines.append("Bpump 0 vctrl i = v(up)*v(iup) - v(dn)*v(idn)")
    return "\n".join(lines) + "\n"


def registers_include(address, data):
    """Register address and data levels for the one write after lock at N = 20."""
    lines = [f"Aaddr{k} {'high' if bit else 'low'} addr{k} wire" for k, bit in zip((3, 2, 1, 0), bits(address, 4))]
    lines += [f"Adata{k} {'high' if bit else 'low'} data{k} wire" for k, bit in zip(range(7, -1, -1), bits(data, 8))]
    return "\n".join(lines) + "\n"


def cold_parameters(blocks, change):
    """Deck parameters from the block values."""
    # The model's own mismatch adds reset_pulse*(Idn/Iup - 1) of offset, so only the rest goes in as delay.
    up, down = blocks["pump"][ICP_DEFAULT]
    timing = blocks["pfd_offset"] - blocks["reset_pulse"] * (down / up - 1)
    base = 1e-12
    return {
        "vdd": VDD, "tlimit": COLD_LIMIT_CHANGE if change else COLD_LIMIT, "tmax": COLD_TMAX,
        "trelease": COLD_RELEASE,
        "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"],
        "vtap_low": blocks["taps"][0], "vtap_mid": blocks["taps"][1], "vtap_high": blocks["taps"][2],
        # The weak vctrl switches have an eighth of the fins of the vc1 switches.
        "rpreset": blocks["preset_resistance"], "rpreset_vctrl": 8 * blocks["preset_resistance"],
        "treset": blocks["reset_pulse"],
        # fb reaches the PFD later by the offset when fb leads in lock, and the reference otherwise.
        "tref_pfd": base + max(timing, 0.0), "tfb_pfd": base + max(-timing, 0.0),
        "tdivider": max(blocks["divider_delay"] - 2e-12, base),
        "change": int(change),
    }


def cold_start(work, blocks, ratio=None):
    """Band search, pump trim and lock of the behavioural loop with the logic in d_cosim, from reset release.

    With a ratio, the run goes on once N = 20 has held lock: the control register is written with the
    ratio, as a user changes it, and the logic calibrates again. Returns the figures of each ratio's lock.
    """
    change = ratio is not None
    folder = Path(work) / (f"cold_start_to_n{ratio}" if change else "cold_start_n20")
    folder.mkdir(parents=True, exist_ok=True)
    build_models(folder)
    (folder / "blocks.inc").write_text(blocks_include(blocks))
    (folder / "registers.inc").write_text(registers_include(CONTROL_REGISTER, RATIO_NSEL[ratio] if change else 0))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {COLD_OSDI}\n")
    parameters = cold_parameters(blocks, change)
    deck = spice.set_params(COLD_DECK.read_text(), parameters, COLD_DECK)
    outputs = ("cold_start.dat", "cold_start_end.txt", "cold_start_records.txt", "cold_start_edges.txt")
    spice.run(folder, deck, outputs=outputs, done_mark="cold start finished")

    # read the logic's records
    windows, events = coldstart.read_records((folder / "cold_start_records.txt").read_text())
    for window in windows:
        print(f"  {folder.name}: count window closed at {window['t_ps'] / 1e6:.3f} us: vsel {window['vsel_open']:02b}, "
              f"band {window['band_open']}, count {window['count']}", flush=True)
    failed = [event for event in events if event["kind"] == "cal_fail"]
    if failed:
        raise spice.SpiceError(f"{folder.name}: calibration failed at {failed[0]['t_ps'] / 1e6:.3f} us")
    locks = [event for event in events if event["kind"] == "locked"]
    writes = [event for event in events if event["kind"] == "write"]
    if len(writes) != int(change):
        raise spice.SpiceError(f"{folder.name}: {len(writes)} register writes, {int(change)} expected")
    try:
        end = float((folder / "cold_start_end.txt").read_text().split()[0])
    except (IndexError, ValueError):
        raise spice.SpiceError(f"{folder.name}: cold_start_end.txt gives no end time") from None
    waves = measure.load_wrdata(folder / "cold_start.dat")
    # The top logs the logic's clock and fb, and each reaches the PFD later by its own delay.
    ref_edges, fb_edges = coldstart.read_edges((folder / "cold_start_edges.txt").read_text())
    fb_edges = fb_edges + parameters["tfb_pfd"] - parameters["tref_pfd"]

    # one stretch a ratio: from release, or from the write, to the next lock and on
    stretches = [(20, COLD_RELEASE, writes[0]["t_ps"] * 1e-12 if change else end)]
    if change:
        stretches.append((ratio, writes[0]["t_ps"] * 1e-12, end))
    results = {}
    for stretch_ratio, begin, finish in stretches:
        inside = [lock for lock in locks if begin < lock["t_ps"] * 1e-12 < finish]
        if not inside:
            raise spice.SpiceError(f"{folder.name}: no lock at N = {stretch_ratio} within "
                                   f"{(finish - begin) * 1e6:.2f} us of simulated time")
        lock = inside[0]
        if NSEL_RATIO[lock["nsel"]] != stretch_ratio:
            raise spice.SpiceError(f"{folder.name}: locked with nsel {lock['nsel']:02b} at N = {stretch_ratio}")
        t_lock = lock["t_ps"] * 1e-12
        band, code = lock["band"], lock["icp"]
        count_low, count_high = coldstart.tap_counts(windows, band, lock["t_ps"])
        count, error, limit, margin = coldstart.search_margin(windows, band, stretch_ratio, begin * 1e12, lock["t_ps"])

        # mean vctrl once locked
        t, vctrl = waves["time"], waves["vctrl"]
        after = (t > t_lock) & (t < finish)
        if np.count_nonzero(after) < 100:
            raise spice.SpiceError(f"{folder.name}: too few points after lock at N = {stretch_ratio} to average vctrl")

        # phase at the PFD's inputs
        settled = coldstart.phase_settled(ref_edges, fb_edges, begin, PHASE_BAND, until=finish)
        if settled is None:
            raise spice.SpiceError(f"{folder.name}: phase error outside {PHASE_BAND * 1e12:.0f} ps at the last "
                                   f"reference edge at N = {stretch_ratio}")
        results[stretch_ratio] = {
            "band": band, "icp_code": code, "count_low": count_low, "count_high": count_high,
            "count_difference": count_high - count_low, "search_count": count, "search_error": error,
            "search_limit": limit, "search_margin": margin, "lock_time_s": t_lock - begin,
            "phase_settled_s": settled, "lock_vctrl": float(np.mean(vctrl[after])),
        }
    return results


def loop_at_lock(work, name, blocks, results):
    """Pump currents at each lock's code and voltage and at code 16, with Kvco there, added to the results."""
    cases = sorted({(code, round(result["lock_vctrl"], 6)) for result in results.values()
                    for code in (result["icp_code"], ICP_DEFAULT)})
    currents = pump_currents(work, name, cases)
    for result in results.values():
        vctrl = round(result["lock_vctrl"], 6)
        up, down = currents[(result["icp_code"], vctrl)]
        default_up, default_down = currents[(ICP_DEFAULT, vctrl)]
        _, kvco = coldstart.tuning(blocks["fits"][result["band"]], result["lock_vctrl"], blocks["centre"])
        result.update({"icp": (up + down) / 2, "icp_mismatch": (up - down) / ((up + down) / 2),
                       "icp_default": (default_up + default_down) / 2, "kvco": float(kvco)})
    return results


def loop_figures(icp, kvco, ratio, blocks):
    params = {"icp": icp, "kvco": kvco, "n": ratio, "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"],
              "f_ref": F_REF}
    return params, loopmodel.figures(params)


def print_blocks(blocks):
    """Block figures of this bench's own measurements."""
    print("# blocks: measured on transistors by this bench, at this corner")
    print_curves(blocks)
    up16, down16 = blocks["pump"][ICP_DEFAULT]
    print(f"pump_lsb_ua = {(up16 + down16) / 2 / ICP_DEFAULT * 1e6:.4f}")
    for code in range(1, 32):
        up, down = blocks["pump"][code]
        print(f"pump code {code:2d}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, "
              f"mismatch {100 * (up - down) / ((up + down) / 2):+.3f} %")
    print(f"pfd_offset_ps = {blocks['pfd_offset'] * 1e12:.3f}")
    print(f"reset_pulse_ps = {blocks['reset_pulse'] * 1e12:.2f}")
    print(f"divider_delay_ps = {blocks['divider_delay'] * 1e12:.2f}")
    print(f"r1_kohm = {blocks['r1'] / 1e3:.4f}")
    print(f"c1_pf = {blocks['c1'] * 1e12:.4f}")
    print(f"c2_pf = {blocks['c2'] * 1e12:.4f}")
    for name, value in zip(("low", "mid", "high"), blocks["taps"]):
        print(f"tap_{name}_v = {value:.4f}")
    print(f"preset_ohm = {blocks['preset_resistance']:.1f}")


# Model bench

def model_bench():
    """Cold start at N = 20, a ratio change to 16 and to 18, the sampled loop after trim, and the noise budget."""
    print("measuring the blocks on transistors", flush=True)
    blocks = measure_blocks(WORK / "blocks")
    print_blocks(blocks)

    # Calibrate from reset and after each ratio change
    print("cold start with the logic in d_cosim, then a write of N = 16 and of N = 18 from lock at N = 20", flush=True)
    with ThreadPoolExecutor(max_workers=min(len(OTHER_RATIOS), WORKERS)) as pool:
        jobs = {ratio: pool.submit(cold_start, WORK, blocks, ratio) for ratio in OTHER_RATIOS}
        runs = {ratio: job.result() for ratio, job in jobs.items()}
    first, second = (runs[ratio][20] for ratio in OTHER_RATIOS)
    same = ("band", "icp_code", "count_difference", "lock_time_s")
    if any(first[key] != second[key] for key in same):
        raise spice.SpiceError("the two cold starts differ before their writes: "
                               + ", ".join(f"{key} {first[key]} and {second[key]}" for key in same))
    results = {20: first, **{ratio: runs[ratio][ratio] for ratio in OTHER_RATIOS}}
    loop_at_lock(WORK, "pump_lock", blocks, results)

    # sampled loop at each ratio's trimmed code, and at code 16 at N = 20
    figures = {ratio: loop_figures(result["icp"], result["kvco"], ratio, blocks) for ratio, result in results.items()}
    _, untrimmed = loop_figures(results[20]["icp_default"], results[20]["kvco"], 20, blocks)

    # noise budget at the lock point
    print("noise budget at the lock point", flush=True)
    result = results[20]
    budget = noise.budget(WORK / "noise", HEADER, NETLIST, VDD, result["band"], result["lock_vctrl"], figures[20][0],
                          power_w=None, icp_code=result["icp_code"], overlap=blocks["reset_pulse"],
                          workers=min(2, WORKERS))

    print("# cold start: behavioural loop (band oscillator, XSPICE dividers, PFD and pump) fitted to this corner's "
          "transistor runs, logic in d_cosim; N = 16 and 18 each by a register write from lock at N = 20")
    print("# lock_time: reset release (N = 20) or register write (N = 16, 18) to the logic's locked flag; "
          f"phase_settled: from the same start to the reference edge from which the PFD input error stays "
          f"within {PHASE_BAND * 1e12:.0f} ps")
    for ratio, result in results.items():
        suffix = "" if ratio == 20 else f"_n{ratio}"
        print(f"lock_time{suffix}_us = {result['lock_time_s'] * 1e6:.4f}")
        print(f"phase_settled{suffix}_us = {result['phase_settled_s'] * 1e6:.4f}")
        print(f"band{suffix} = {result['band']}")
        print(f"icp_code{suffix} = {result['icp_code']}")
        print(f"search_count{suffix} = {result['search_count']}")
        print(f"search_error{suffix} = {result['search_error']}")
        print(f"search_limit{suffix} = {result['search_limit']}")
        print(f"band_margin{suffix} = {result['search_margin']}")
        print(f"lock_vctrl{suffix}_v = {result['lock_vctrl']:.4f}")
        if not COMPLIANCE[0] <= result["lock_vctrl"] <= COMPLIANCE[1]:
            print(f"# lock_vctrl{suffix}_v lies outside {COMPLIANCE[0]} to {COMPLIANCE[1]} V, "
                  "where the pump keeps its compliance")
        print(f"count_low{suffix} = {result['count_low']}")
        print(f"count_high{suffix} = {result['count_high']}")
        print(f"count_difference{suffix} = {result['count_difference']}")
        print(f"icp{suffix}_ua = {result['icp'] * 1e6:.3f}")
        print(f"icp_mismatch{suffix}_pct = {100 * result['icp_mismatch']:.3f}")
        print(f"kvco{suffix}_ghz_per_v = {result['kvco'] / 1e9:.4f}")
    print("# sampled loop model at each ratio's trimmed code, and at code 16 at N = 20")
    for ratio, (_, values) in figures.items():
        suffix = "" if ratio == 20 else f"_n{ratio}"
        print(f"bandwidth{suffix}_mhz = {values['bandwidth_hz'] / 1e6:.3f}")
        print(f"peaking{suffix}_db = {values['peaking_db']:.3f}")
        print(f"phase_margin{suffix}_deg = {values['phase_margin_deg']:.2f}")
    print(f"bandwidth_untrimmed_mhz = {untrimmed['bandwidth_hz'] / 1e6:.3f}")
    print(f"peaking_untrimmed_db = {untrimmed['peaking_db']:.3f}")
    print("# jitter: estimate from simulated sensitivities and device noise through the sampled loop at N = 20; "
          "jitter_ps takes the reference as noiseless, reference_jitter_ps gives what an assumed reference adds")
    for line in budget["lines"]:
        print(line)
    if not any(re.match(r"^jitter_ps = ", line) for line in budget["lines"]):
        print(f"jitter_ps = {budget['jitter_ps']:.4f}")


# Bias preset

def bias_state(icp_code, vctrl):
    """Operating point of the pump and the oscillator bias at the start voltage, idle pump.

    The pump's reference and replica loops settle through 1 to 2 pF, over about 100 ns from zero, far
    longer than the transistor run. Their nodes start at this operating point instead. The bias lines start
    there too, because a step on them at the start couples through the tuning devices' gate overlap
    into vctrl, about 10 mV, and the filtered lines take tens of microseconds to settle from zero.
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
Xbias vctrl {" ".join(BIAS_LINES)} vdd 0 vco_bias
.control
op
print all > op.txt
.endc
.end
"""
    spice.run(folder, deck, outputs=("op.txt",), done_mark=None)
    state = {}
    for line in (folder / "op.txt").read_text().splitlines():
        match = re.match(rf"^(x(?:pump|bias)\.[\w.]+|{'|'.join(BIAS_LINES)}) = (\S+)$", line.strip())
        if match:
            state[match[1]] = float(match[2])
    if not any(name.startswith("xpump.") for name in state) or not set(BIAS_LINES) <= set(state):
        raise spice.SpiceError(f"no pump nodes in {folder / 'op.txt'}")
    return state


# Behavioural loop

def behavioural_loop(name, f0, kvco, v0, icp, mismatch, offset, filter_values, step):
    """Settle the fitted behavioural loop from the preset with a phase error, then take the step.

    Returns the figures of the run and the times and phase errors from the step on. A step of 0 gives
    the run without it.
    """
    folder = WORK / name
    command = [sys.executable, str(ROOT / "model" / "run_loop.py"), "--run-dir", str(folder),
               "--f0-ghz", f"{f0 / 1e9:.6f}", "--kvco-ghz-per-v", f"{kvco / 1e9:.6f}", "--v0", f"{v0:.6f}",
               "--icp-ua", f"{icp * 1e6:.4f}", "--mismatch-pct", f"{mismatch * 100:.4f}",
               "--offset-ps", f"{offset * 1e12:.4f}", "--n", str(N_LOOP),
               "--r1-kohm", f"{filter_values[0] / 1e3:.6g}", "--c1-pf", f"{filter_values[1] * 1e12:.6g}",
               "--c2-pf", f"{filter_values[2] * 1e12:.6g}", "--vdd", str(VDD), "--vpreset", f"{PRESET * VDD:.4f}",
               "--start-error-ps", f"{MODEL_START_ERROR * 1e12:.1f}", "--step-ps", f"{step * 1e12:.4f}",
               "--cycles-after", str(CYCLES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SpiceError(f"behavioural loop failed, see {WORK / name}.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    with open(folder / "loop_step.csv") as handle:
        rows = [row for row in csv.DictReader(handle)]
    after = [row for row in rows if int(row["cycle"]) >= 0]
    if len(after) < CYCLES:
        raise spice.SpiceError(f"{len(after)} cycles after the step in {folder / 'loop_step.csv'}, {CYCLES} expected")
    times = np.array([float(row["time_ns"]) for row in after]) * 1e-9
    errors = np.array([float(row["phase_error_ps"]) for row in after]) * 1e-12
    print(f"{name}: behavioural loop", flush=True)
    return figures, times[:CYCLES], errors[:CYCLES]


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
    the IP's 1,532 transistors, each evaluated at every step) do not act on the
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
    path.write_text(idle_top(Path(NETLIST).read_text()))
    return path, "magquadclock_idle"


def ip_deck(top, band, icp_code, vctrl, state, reference, enable, stop, start=0.0, warm=None):
    """The IP with bench drivers and loads, from the top-level netlist that write_top() gives.

    Output starts at start. With warm, the .ic lines of that file replace the preset, and the run starts
    from an operating point that holds every node at them.
    """
    path, cell = top
    counts = " ".join(COUNT_PORTS) + " " if WHOLE else ""
    static = {f"band{k}": bit for k, bit in zip((3, 2, 1, 0), bits(band, 4))}
    static.update({f"icp{k}": bit for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5))})
    static.update({"nsel1": NSEL_LOOP >> 1, "nsel0": NSEL_LOOP & 1, "vsel1": 0, "vsel0": 0, "gate": 0,
                   "sel1": 0, "sel0": 0, "chop": 0})
    for phase in ("i", "q", "ib", "qb"):
        static.update({f"trim_{phase}{k}": bit for k, bit in zip(range(trim.BITS - 1, -1, -1), bits(TRIM_CODE, trim.BITS))})
    controls = "\n".join(f"V{name} {name} 0 {VDD * value}" for name, value in static.items())
    # With uic, a node without .ic starts at 0 V, supplies included, so a capacitor to vdd would start
    # charged to the wrong voltage and knock the pump's bias off for about 100 ns.
    starts = {"vdd": VDD, "vdrv": VDD, "det_rst": VDD, "det_rst_mid": 0, "en": 0, "en_mid": VDD,
              "ref": 0, "ref_mid": VDD}
    starts.update({name: VDD * value for name, value in static.items()})
    preset = "\n".join(f".ic v({name})={value:.6f}" for name, value in starts.items())
    preset += "\n" + "\n".join(f".ic v(xdut.{name})={value:.6f}" for name, value in sorted(state.items()))
    # start each phase buffer's own trim inverters at the code's levels
    for phase in ("i", "q", "ib", "qb"):
        levels = trim.buffer_state(TRIM_CODE, f"xdut.xbuf_{phase}", high=f"{VDD}", low="0")
        preset += "\n" + trim.ic_lines(levels)
    initial = f".ic v(vctrl)={vctrl:.6f} v(xdut.vc1)={vctrl:.6f}\n{preset}"
    # Without uic the device-internal nodes, which take no .ic, start consistent with their terminals.
    if warm:
        initial = f"* end state of the settling run\n.include {warm}"
    # KLU factors the whole IP's matrix in half the time of the default solver, with the same waveforms.
    return f""".include {path}
.options method=trap klu
Vip vdd 0 {VDD}
Vdrv vdrv 0 {VDD}

* reference, enable and detector reset through two-inverter drivers
* The detector sleeps (det_rst high, sel 0, chop 0), as mqc_skew_loop holds
* it once the trims are frozen, so the power is that of the locked IP in use.
{driver("ref", f"pwl({reference})")}
{driver("en", enable)}
{driver("det_rst", f"{VDD}")}

* static codes from the logic
{controls}

Xdut ref en vsel1 vsel0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 nsel1 nsel0 gate
+ trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib7 trim_ib6 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0
+ trim_qb7 trim_qb6 trim_qb5 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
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

{initial}
* 80 steps a cycle at 5 GHz. A largest step of 4 ps stops ngspice at ff_m40c,
* and 3 ps takes more Newton iterations a step, so it saves only a tenth.
.tran {MAX_STEP} {stop:.6e}{f" {start:.6e}" if start else ""}{"" if warm else " uic"}
"""


def reference_points(first_edge, cycles):
    """Reference edges as PWL points, low until the first edge."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = first_edge + k * T_REF
        middle = start + T_REF / 2
        points += [(start, 0.0), (start + EDGE, VDD), (middle, VDD), (middle + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def run_spice(name, body, vectors):
    """Run one deck in its own folder and return its waveforms."""
    return spice.transient(WORK / name, body, vectors, header=(HEADER, NETLIST))


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, keyed by name."""
    data = Path(path).read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise spice.SpiceError(f"{path}: no binary data")
    header = data[:split].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise spice.SpiceError(f"{path}: flags {fields.get('Flags')!r}, real expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = [line.split()[1] for line in header[header.index("Variables:") + 1:]]
    values = np.frombuffer(data, dtype="<f8", offset=split + len("Binary:\n"))
    if len(names) != count or values.size != count * points:
        raise spice.SpiceError(f"{path}: {len(names)} names and {values.size} values for {count} x {points}")
    table = values.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def settle_run(top, band, icp_code, v_lock, state, reference_first, enable):
    """Run the IP SETTLE_CYCLES reference cycles from the preset and write its end state as .ic lines.

    Returns the state file and the phase errors at the last two reference edges. Only the last
    two cycles are kept, because the raw file holds every node and device-internal node.
    """
    if SETTLE_CYCLES < 2:
        raise ValueError(f"LOOP_SETTLE_CYCLES={SETTLE_CYCLES}, at least 2 needed to read the settling run's drift")
    folder = WORK / "settle"
    end = reference_first + SETTLE_CYCLES * T_REF - SETTLE_LEAD
    start = reference_first + (SETTLE_CYCLES - 2) * T_REF - SETTLE_WINDOW
    body = ip_deck(top, band, icp_code, v_lock, state, reference_points(reference_first, SETTLE_CYCLES), enable,
                   end, start)
    deck = f"""settling run
.include {HEADER}
.include {NETLIST}
{body}
.control
run
write state.raw
.endc
.end
"""
    spice.run(folder, deck, outputs=("state.raw",), done_mark=None, quiet=True)
    vectors = read_raw(folder / "state.raw")
    t = vectors["time"]
    if abs(t[-1] - end) > 1e-12:
        raise spice.SpiceError(f"settling run ends at {t[-1]:.6e} s, not {end:.6e} s")
    ref_edges = measure.crossings(t, vectors["v(ref)"], VDD / 2, "rise")
    fb_edges = measure.crossings(t, vectors["v(fb)"], VDD / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)

    # Write each node's last value; device-internal nodes (name#node) take no .ic
    lines = [f".ic v({name[2:-1]})={values[-1]:.9g}" for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name]
    path = folder / "state.ic"
    path.write_text(f"* settling run at {end * 1e9:.4f} ns, {SETTLE_CYCLES} reference cycles\n" + "\n".join(lines)
                    + "\n")
    (folder / "state.raw").unlink()
    return path, errors


def lock_run(name, top, band, icp_code, v_lock, state, reference_first, enable, stop, warm=None):
    """Ten reference cycles on transistors from lock, with the reference's first edge where given."""
    waves = run_spice(name, ip_deck(top, band, icp_code, v_lock, state, reference_points(reference_first, CYCLES),
                                    enable, stop, warm=warm),
                      ["v(ref)", "v(fb)", "v(vctrl)", "v(xdut.ckfb)", "i(vip)"])
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref)"], VDD / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)
    if errors.size != CYCLES:
        raise spice.SpiceError(f"{name}: {errors.size} reference edges paired, {CYCLES} expected")
    return waves, ref_edges, fb_edges, errors


# Loop bench

def loop_bench():
    """Ten cycles of the whole IP on transistors from lock, with and without a reference step, against the model."""
    # Calibrate as the logic does
    # The band and the pump code come from mqc_logic's own search and trim in the model's cold start, run on
    # this bench's own block measurements at this corner.
    print("measuring the blocks on transistors", flush=True)
    blocks = measure_blocks(WORK / "blocks")
    print_blocks(blocks)
    print("cold start of the behavioural loop with the logic", flush=True)
    calibration = cold_start(WORK, blocks)[20]
    loop_at_lock(WORK, "pump_lock", blocks, {20: calibration})
    band = calibration["band"]
    icp_code = calibration["icp_code"]
    kvco = calibration["kvco"]
    icp = calibration["icp"]
    mismatch = calibration["icp_mismatch"]
    offset = blocks["pfd_offset"]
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
    waves = run_spice("probe", ip_deck(top, band, icp_code, v_estimate, state, reference_points(probe_edge, 2), "0",
                                       PROBE_TIME),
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
    # it gives the level that vctrl settles to, in the probe and in the lock runs alike.
    window = t > PROBE_SETTLE
    v_window = float(np.mean(waves["v(vctrl)"][window]))
    c1, c2 = blocks["c1"], blocks["c2"]
    v_settled = float(c1 * waves["v(xdut.vc1)"][-1] + c2 * waves["v(vctrl)"][-1]) / (c1 + c2)
    f_settled = f_probe + kvco * (v_settled - v_window)
    start_kick = v_settled - v_estimate

    # Start in lock: vctrl for the target frequency, reference on the predicted divider edge
    v_lock = v_settled + (F_TARGET - f_settled) / kvco - start_kick
    later = fb_edges[fb_edges > FIRST_EDGE_AFTER]
    if later.size == 0:
        raise spice.SpiceError(f"no divider edge after {FIRST_EDGE_AFTER * 1e9:.1f} ns in the probe run")
    start = vco_edges[0]
    fb_first = start + (later[0] - start) * f_probe / F_TARGET
    reference_first = fb_first - driver_delay
    enable_at = fb_first - 1e-9
    # Stop soon after the last reference edge of the run with the step, once its feedback edge is in.
    stop = reference_first + STEP + (CYCLES - 1) * T_REF + LAST_EDGE_MARGIN
    enable = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {VDD})"
    print(f"probe_frequency_ghz = {f_probe / 1e9:.5f}")
    print(f"start_kick_mv = {start_kick * 1e3:.3f}")
    print(f"start_vctrl_v = {v_lock:.5f}")
    print(f"reference_driver_ps = {driver_delay * 1e12:.2f}")

    # Settle from the preset first when asked, and move the runs below onto its end state
    warm = None
    if SETTLE_CYCLES:
        print(f"{SETTLE_CYCLES} reference cycles on transistors from the preset, whose end state starts the runs "
              "below", flush=True)
        warm, settle_errors = settle_run(top, band, icp_code, v_lock, state, reference_first, enable)
        reference_first = SETTLE_LEAD
        enable = f"{VDD}"
        stop = reference_first + STEP + (CYCLES - 1) * T_REF + LAST_EDGE_MARGIN
        print("# settle_*: phase error at the settling run's last reference edge, and its change from the edge "
              "before")
        print(f"settle_cycles = {SETTLE_CYCLES}")
        print(f"settle_error_ps = {settle_errors[-1] * 1e12:.3f}")
        print(f"settle_drift_ps = {(settle_errors[-1] - settle_errors[-2]) * 1e12:.3f}")

    # Run from the same start with and without the step, and the behavioural loop the same way
    # The step response is the difference of the two runs, which cancels the start-up transient of the
    # transistor runs to first order.
    print(f"{CYCLES} reference cycles on transistors from lock, with a {STEP * 1e12:.0f} ps step and without, "
          "side by side (about 10 minutes at tt_25c), and the noise budget at the lock point", flush=True)
    filter_values = (blocks["r1"], blocks["c1"], blocks["c2"])
    model_args = (f_probe, kvco, v_estimate, icp, mismatch, offset, filter_values)
    loop_values, _ = loop_figures(icp, kvco, N_LOOP, blocks)
    # The budget goes last into the pool and runs its decks one at a time, so
    # it takes the slot that the behavioural runs free while the transistor
    # runs go on. Its CPU figure counts every child that ends meanwhile, and
    # the transistor runs, which end after it, are not among them.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        stepped_job = pool.submit(lock_run, "lock_step", top, band, icp_code, v_lock, state, reference_first + STEP,
                                  enable, stop, warm)
        plain_job = pool.submit(lock_run, "lock_no_step", top, band, icp_code, v_lock, state, reference_first,
                                enable, stop, warm)
        model_step_job = pool.submit(behavioural_loop, "model_step", *model_args, STEP)
        model_plain_job = pool.submit(behavioural_loop, "model_no_step", *model_args, 0.0)
        budget_job = pool.submit(noise.budget, WORK / "noise", HEADER, NETLIST, VDD, band, v_estimate, loop_values,
                                 icp_code=icp_code, overlap=blocks["reset_pulse"], workers=1)
        waves, ref_edges, fb_edges, errors = stepped_job.result()
        _, _, _, plain_errors = plain_job.result()
        model_figures, model_times, model_errors = model_step_job.result()
        _, plain_times, model_plain_errors = model_plain_job.result()
        budget = budget_job.result()
    if not np.allclose(model_times, plain_times, rtol=0, atol=STEP + 1e-12):
        raise spice.SpiceError("the behavioural runs with and without the step do not share their reference edges")
    t = waves["time"]
    vco_edges = measure.crossings(t, waves["v(xdut.ckfb)"], VDD / 2, "rise")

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

    # Compare the step responses, each the difference of its two runs
    transistor_response = errors - plain_errors
    model_response = model_errors - model_plain_errors
    times = ref_edges - ref_edges[0]
    agreement = step_error_pct(times, transistor_response, model_times, model_response, STEP)

    # Figures, each named with its run
    print("# model_*: behavioural loop fitted at this corner, settling run from the preset with a phase error, "
          "then the step")
    for name in ("start_error_ps", "phase_error_ps", "lock_vctrl_v", "settle_time_ns"):
        if name in model_figures:
            print(f"model_{name} = {model_figures[name]}")
    for k in range(CYCLES):
        print(f"cycle {k}: transistors {errors[k] * 1e12:.3f} ps with the step, {plain_errors[k] * 1e12:.3f} ps "
              f"without, response {transistor_response[k] * 1e12:.3f} ps; model response "
              f"{model_response[k] * 1e12:.3f} ps")
    started = f"from the end state of a {SETTLE_CYCLES}-cycle settling run" if warm else "in lock"
    print("# phase_error_ps, power_mw, fb_count_*, correction_right: transistor run with the step, ten reference "
          f"cycles started {started}")
    print(f"fb_count_min = {min(counts)}")
    print(f"fb_count_max = {max(counts)}")
    print(f"first_correction_mv = {kick * 1e3:.3f}")
    print(f"correction_right = {right_sign}")
    print(f"phase_error_ps = {abs(measure.worst(errors[-5:])) * 1e12:.3f}")
    print(f"no_step_phase_error_ps = {abs(measure.worst(plain_errors[-5:])) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")

    # Figure of merit from this bench's own jitter and power
    print("# lock_jitter_ps: noise budget at this bench's own lock point (band, vctrl, pump code and sampled loop "
          "from its own block runs and cold start), estimate from simulated sensitivities and device noise, "
          "reference noiseless; its lines follow")
    for line in budget["lines"]:
        if line.startswith("#"):
            print(line)
    print(f"lock_jitter_ps = {budget['jitter_ps']:.4f}")
    print(f"lock_jitter_clock_path_ps = {budget['jitter_clock_path_ps']:.4f}")
    print(f"lock_reference_jitter_ps = {budget['reference_jitter_ps']:.4f}")
    print(f"lock_vco_fom_dbc_hz = {budget['vco_fom_dbc_hz']:.2f}")
    print("# fom_db = 10 log10((lock_jitter/1 s)^2 (power/1 mW)), power_mw of the run with the step")
    print(f"fom_db = {noise.pll_fom(budget['jitter_ps'] * 1e-12, power):.2f}")
    print("# step_error_pct: step responses as the difference of the runs with and without the step, transistors "
          "against the behavioural loop over the same ten cycles, unscaled")
    print(f"step_error_pct = {agreement:.2f}")


def main():
    if BENCH not in BENCHES or len(sys.argv) != 2:
        sys.exit(f"usage: {Path(__file__).name} {'|'.join(BENCHES)}")
    if not (HEADER and NETLIST):
        sys.exit(f"{BENCH}: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        model_bench() if BENCH == "model" else loop_bench()
    except (spice.SpiceError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
