#!/usr/bin/env python3
"""Model bench"""

import fcntl
import hashlib
import os
import pickle
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import coldstart, loopmodel, measure, spice  # noqa: E402

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "model")).resolve()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))

F_REF = 250e6
T_REF = 1 / F_REF
NSEL_RATIO = {0b00: 16, 0b01: 18, 0b10: 20, 0b11: 20}
ICP_DEFAULT = 16
TAPS = (0.35, 0.50, 0.65)
CURVE_SPAN = (0.2, 0.5)
COMPLIANCE = (0.2, 0.5)
WORKERS = 3

# Oscillator staircase: each level is held for DWELL and measured after SETTLE.
OSC_STEP = "4p"
OSC_START = 0.8e-9
DWELL = 1.3e-9
SETTLE = 0.4e-9

PFD_OFFSETS = (-5, 0, 5)
DIVIDER_CLOCK = 5e9
DIVIDER_STOP = 9e-9

COLD_OSDI = ROOT / "build" / "model" / "vco_bands.osdi"
COLD_DECK = ROOT / "model" / "cold_start.sp"
COLD_TOP = ROOT / "model" / "cold_start_top.sv"
RTL = ROOT / "rtl"
COLD_LIMIT = 8e-6
# The band oscillator integrates its phase and lands a time point just past every edge, so 12 steps a
# cycle give the same counts, codes and lock time as 50, and the locked vctrl within 0.1 mV.
COLD_TMAX = 16e-12
COLD_RELEASE = 21e-9
COLD_HOLD = 200e-9

# Counting windows and trim target of the logic, in reference cycles and counts
SEARCH_CYCLES = 32
TRIM_CYCLES = 128
TRIM_TARGET = 1720
CONTROL_REGISTER = 0x0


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
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in ("vbp", "vbn", "p1", "n1", "p2", "n2", "p3", "n3"))
    body = f""".options method=trap
Vdd vdd 0 {VDD}
Vctrl vsrc 0 pwl({pwl})
Rctrl vsrc vctrl {{1k*rscale}}
{levels(band_names(), band)}
Xbias vctrl vbp vbn vdd 0 vco_bias
Xvco vbp vbn band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 vdd 0 vco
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


def shared_blocks(work):
    """Block measurements at this corner, made once for the model and loop benches of a sign-off run.

    Both benches need the same measurements of the same cells at a corner. The
    first to ask makes them, under a file lock, and the other waits for the lock
    and reads them. They are keyed by the corner's header, the cells and the
    measuring code, so a patched cell or another corner never reads them. They
    are kept beside the run's bench folders, which sign-off empties at every run,
    so no run reads another run's measurements. Outside a sign-off run folder the
    bench measures in its own folder.
    """
    work = Path(work)
    run = WORK.parents[2] if WORK.parents[1].name == "spec" else None
    if run is None:
        blocks = measure_blocks(work)
        print_curves(blocks)
        return blocks
    # Hash the cells without comment lines, because the first names the bench.
    digest = hashlib.sha256()
    cells = [line for line in Path(NETLIST).read_text().splitlines() if not line.startswith("*")]
    digest.update("\n".join(cells).encode())
    for path in (Path(HEADER), Path(__file__), *sorted((ROOT / "mqc").glob("*.py"))):
        digest.update(path.read_bytes())
    store = run / "blocks" / digest.hexdigest()[:16]
    store.mkdir(parents=True, exist_ok=True)
    result = store / "blocks.pickle"
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            blocks = pickle.loads(result.read_bytes())
            origin = (store / "origin.txt").read_text().strip()
            print(f"block measurements read from {store}, made by the run in {origin}", flush=True)
        else:
            blocks = measure_blocks(store)
            partial = store / "blocks.pickle.partial"
            partial.write_bytes(pickle.dumps(blocks))
            (store / "origin.txt").write_text(f"{WORK}\n")
            partial.rename(result)
            print(f"block measurements made in {store}", flush=True)
    print_curves(blocks)
    return blocks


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
    """Register address and data levels for the one write after reset release."""
    lines = [f"Aaddr{k} {'high' if bit else 'low'} addr{k} wire" for k, bit in zip((3, 2, 1, 0), bits(address, 4))]
    lines += [f"Adata{k} {'high' if bit else 'low'} data{k} wire" for k, bit in zip(range(7, -1, -1), bits(data, 8))]
    return "\n".join(lines) + "\n"


def cold_parameters(blocks, write_at):
    """Deck parameters from the block values."""
    # The model's own mismatch adds reset_pulse*(Idn/Iup - 1) of offset, so only the rest goes in as delay.
    up, down = blocks["pump"][ICP_DEFAULT]
    timing = blocks["pfd_offset"] - blocks["reset_pulse"] * (down / up - 1)
    base = 1e-12
    return {
        "vdd": VDD, "tlimit": COLD_LIMIT, "tmax": COLD_TMAX, "trelease": COLD_RELEASE, "thold": COLD_HOLD,
        "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"],
        "vtap_low": blocks["taps"][0], "vtap_mid": blocks["taps"][1], "vtap_high": blocks["taps"][2],
        # The weak vctrl switches have an eighth of the fins of the vc1 switches.
        "rpreset": blocks["preset_resistance"], "rpreset_vctrl": 8 * blocks["preset_resistance"],
        "treset": blocks["reset_pulse"],
        # fb reaches the PFD later by the offset when fb leads in lock, and the reference otherwise.
        "tref_pfd": base + max(timing, 0.0), "tfb_pfd": base + max(-timing, 0.0),
        "tdivider": max(blocks["divider_delay"] - 2e-12, base),
        "we_at": write_at,
    }


def write_cold_deck(folder, parameters):
    text = COLD_DECK.read_text()
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.12g}", text)
        if count != 1:
            raise spice.SpiceError(f"{COLD_DECK} has {count} lines '.param {name} = ...', one expected")
    return text


def cold_start(work, blocks, nsel=0b10):
    """Band search, pump trim and lock of the behavioural loop with the logic in d_cosim, from reset release."""
    folder = Path(work) / f"cold_start_n{NSEL_RATIO[nsel]}"
    folder.mkdir(parents=True, exist_ok=True)
    build_models(folder)
    # A ratio other than the reset value is written to the control register, which restarts calibration.
    write = nsel != 0b10
    address, data = CONTROL_REGISTER, nsel
    (folder / "blocks.inc").write_text(blocks_include(blocks))
    (folder / "registers.inc").write_text(registers_include(address, data))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {COLD_OSDI}\n")
    # The write lands after the logic's reset synchroniser, on the reference edge at 34 ns.
    write_at = 31e-9 if write else 1.0
    deck = write_cold_deck(folder, cold_parameters(blocks, write_at))
    text, cpu = spice.run(folder, deck, outputs=("cold_start.dat", "cold_start_end.txt", "cold_start_records.txt"),
                          done_mark="cold start finished")
    print(f"cold start: {cpu:.0f} s of CPU", flush=True)

    # read the logic's records
    windows, events = coldstart.read_records((folder / "cold_start_records.txt").read_text())
    for window in windows:
        print(f"  count window closed at {window['t_ps'] / 1e6:.3f} us: vsel {window['vsel_open']:02b}, "
              f"band {window['band_open']}, count {window['count']}", flush=True)
    failed = [event for event in events if event["kind"] == "cal_fail"]
    locked = [event for event in events if event["kind"] == "locked"]
    if failed:
        raise spice.SpiceError(f"calibration failed at {failed[0]['t_ps'] / 1e6:.3f} us")
    if not locked:
        raise spice.SpiceError(f"no lock within {COLD_LIMIT * 1e6:.0f} us of simulated time")
    lock = locked[0]
    lock_time = lock["t_ps"] * 1e-12 - COLD_RELEASE
    band, code = lock["band"], lock["icp"]
    if lock["nsel"] != nsel:
        raise spice.SpiceError(f"locked with nsel {lock['nsel']:02b}, {nsel:02b} asked")
    count_low, count_high = coldstart.tap_counts(windows, band, lock["t_ps"])

    # mean vctrl once locked, up to the stop
    try:
        end = float((folder / "cold_start_end.txt").read_text().split()[0])
    except (IndexError, ValueError):
        raise spice.SpiceError("cold_start_end.txt gives no end time") from None
    waves = measure.load_wrdata(folder / "cold_start.dat")
    t, vctrl = waves["time"], waves["vctrl"]
    after = (t > lock["t_ps"] * 1e-12) & (t < end)
    if np.count_nonzero(after) < 100:
        raise spice.SpiceError("too few points after lock to average vctrl")
    lock_vctrl = float(np.mean(vctrl[after]))

    # pump at the chosen code and the lock voltage
    currents = pump_currents(work, f"pump_lock_n{NSEL_RATIO[nsel]}", [(code, lock_vctrl), (ICP_DEFAULT, lock_vctrl)])
    up, down = currents[(code, round(lock_vctrl, 6))]
    default_up, default_down = currents[(ICP_DEFAULT, round(lock_vctrl, 6))]
    _, kvco = coldstart.tuning(blocks["fits"][band], lock_vctrl, blocks["centre"])
    return {
        "band": band, "icp_code": code, "count_low": count_low, "count_high": count_high,
        "count_difference": count_high - count_low, "lock_time_s": lock_time, "lock_vctrl": lock_vctrl,
        "icp": (up + down) / 2, "icp_mismatch": (up - down) / ((up + down) / 2), "kvco": float(kvco),
        "icp_default": (default_up + default_down) / 2,
        "pfd_offset": blocks["pfd_offset"], "divider_delay": blocks["divider_delay"],
        "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"], "cpu_s": cpu,
    }


# Trim at other ratios

def model_count(fit, vctrl, centre, cycles):
    """Counts of VCO/2 over a gate of whole reference cycles, from a fitted curve."""
    frequency, _ = coldstart.tuning(fit, vctrl, centre)
    return int(np.floor(frequency / 2 * cycles * T_REF))


def trim_for_ratio(blocks, ratio):
    """Band and pump code that the logic picks at a division ratio, from the fitted curves.

    The search mirrors rtl/mqc_band_search.sv and the trim rtl/mqc_pump_trim.sv, counts excepted: these
    come from the fitted curves, floored, where the logic reads the counter.
    """
    centre, fits = blocks["centre"], blocks["fits"]
    low, mid, high = blocks["taps"]
    target = SEARCH_CYCLES * ratio // 2

    # binary search at the mid tap; a bit stays set while the band still reaches the target
    band = 0
    for bit in (8, 4, 2, 1):
        if model_count(fits[band | bit], mid, centre, SEARCH_CYCLES) >= target:
            band |= bit

    # the nearer of the band and the next one down in frequency, the band on a tie
    neighbour = 14 if band == 15 else band + 1
    here = abs(model_count(fits[band], mid, centre, SEARCH_CYCLES) - target)
    there = abs(model_count(fits[neighbour], mid, centre, SEARCH_CYCLES) - target)
    if there < here:
        band = neighbour

    # pump code: successive approximation of target / difference, rounded to the nearer code
    difference = (model_count(fits[band], high, centre, TRIM_CYCLES)
                  - model_count(fits[band], low, centre, TRIM_CYCLES))
    if difference <= 0:
        raise ValueError(f"band {band} counts {difference} more at the high tap than at the low one")
    goal = TRIM_TARGET * ratio // 20
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if (code | bit) * difference <= goal:
            code |= bit
    if 2 * goal > (2 * code + 1) * difference:
        code += 1
    if not 1 <= code <= 31:
        raise ValueError(f"pump trim out of range at N = {ratio}: difference {difference}")
    return band, code, difference


def lock_voltage(fit, centre, frequency):
    """Control voltage at which a fitted band runs at frequency."""
    value, slope, curvature = fit
    roots = np.roots([curvature, slope, value - frequency]) if curvature else np.array([(frequency - value) / slope])
    roots = roots[np.isreal(roots)].real + centre
    if roots.size == 0:
        raise ValueError(f"band does not reach {frequency / 1e9:.3f} GHz")
    return float(roots[np.argmin(np.abs(roots - centre))])


# Figures

def loop_figures(icp, kvco, ratio, blocks):
    params = {"icp": icp, "kvco": kvco, "n": ratio, "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"],
              "f_ref": F_REF}
    return params, loopmodel.figures(params)


def main():
    if not (HEADER and NETLIST):
        sys.exit("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        print("measuring the blocks on transistors", flush=True)
        blocks = shared_blocks(WORK)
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

        print("cold start of the behavioural loop with the logic in d_cosim", flush=True)
        result = cold_start(WORK, blocks)

        # sampled loop at the trimmed code, and at the default code
        trimmed, figures = loop_figures(result["icp"], result["kvco"], 20, blocks)
        _, untrimmed = loop_figures(result["icp_default"], result["kvco"], 20, blocks)

        # Check the Python trim against the logic at N = 20
        band20, code20, difference20 = trim_for_ratio(blocks, 20)
        print(f"trim at N 20 from the fitted curves: band {band20}, count difference {difference20}, code {code20}; "
              f"the logic chose band {result['band']}, difference {result['count_difference']}, "
              f"code {result['icp_code']}", flush=True)

        # trim at N = 16 and 18 from the logic's algorithm
        others = {}
        for ratio in (16, 18):
            band, code, difference = trim_for_ratio(blocks, ratio)
            vctrl = lock_voltage(blocks["fits"][band], blocks["centre"], ratio * F_REF)
            up, down = pump_currents(WORK, f"pump_n{ratio}", [(code, vctrl)])[(code, round(vctrl, 6))]
            _, kvco = coldstart.tuning(blocks["fits"][band], vctrl, blocks["centre"])
            _, others[ratio] = loop_figures((up + down) / 2, float(kvco), ratio, blocks)
            print(f"trim at N {ratio}: band {band}, count difference {difference}, code {code}, "
                  f"vctrl {vctrl:.4f} V, Icp {(up + down) / 2 * 1e6:.2f} uA, Kvco {kvco / 1e9:.3f} GHz/V", flush=True)

        # noise budget at the lock point
        from mqc import noise
        print("noise budget at the lock point", flush=True)
        budget = noise.budget(WORK / "noise", HEADER, NETLIST, VDD, result["band"], result["lock_vctrl"], trimmed,
                              power_w=None, icp_code=result["icp_code"], overlap=blocks["reset_pulse"])
    except (spice.SpiceError, ValueError) as error:
        sys.exit(f"error: {error}")

    print("# cold start: behavioural loop (band oscillator, XSPICE dividers, PFD and pump) fitted to this corner's "
          "transistor runs, logic in d_cosim")
    print(f"lock_time_us = {result['lock_time_s'] * 1e6:.4f}")
    print(f"band = {result['band']}")
    print(f"icp_code = {result['icp_code']}")
    print(f"lock_vctrl_v = {result['lock_vctrl']:.4f}")
    if not COMPLIANCE[0] <= result["lock_vctrl"] <= COMPLIANCE[1]:
        print(f"# lock_vctrl_v lies outside {COMPLIANCE[0]} to {COMPLIANCE[1]} V, where the pump keeps its compliance")
    print(f"count_low = {result['count_low']}")
    print(f"count_high = {result['count_high']}")
    print(f"count_difference = {result['count_difference']}")
    print(f"icp_ua = {result['icp'] * 1e6:.3f}")
    print(f"icp_mismatch_pct = {100 * result['icp_mismatch']:.3f}")
    print(f"kvco_ghz_per_v = {result['kvco'] / 1e9:.4f}")
    print("# sampled loop model at the trimmed code (N = 20), at code 16, and after trim at N = 16 and 18")
    print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.3f}")
    print(f"peaking_db = {figures['peaking_db']:.3f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"bandwidth_untrimmed_mhz = {untrimmed['bandwidth_hz'] / 1e6:.3f}")
    print(f"peaking_untrimmed_db = {untrimmed['peaking_db']:.3f}")
    for ratio in (16, 18):
        print(f"bandwidth_n{ratio}_mhz = {others[ratio]['bandwidth_hz'] / 1e6:.3f}")
        print(f"peaking_n{ratio}_db = {others[ratio]['peaking_db']:.3f}")
    print("# jitter: estimate from simulated sensitivities and device noise through the sampled loop; "
          "the reference is taken as noiseless")
    for line in budget["lines"]:
        print(line)
    if not any(re.match(r"^jitter_ps = ", line) for line in budget["lines"]):
        print(f"jitter_ps = {budget['jitter_ps']:.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
