#!/usr/bin/env python3
"""Sizing tables from the ASAP7 LVT models."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mqc import spice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
CORNERS = {"tt": ("TT", 0.70, 25), "ss": ("SS", 0.665, 125), "ff": ("FF", 0.735, -40)}


def spiceinit(folder):
    """Write the start-up file that loads the BSIM-CMG model."""
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/osdi/bsimcmg.osdi\n"
    (folder / ".spiceinit").write_text(text)


def run(folder, deck, outputs=()):
    """Run one deck in its folder and fail on any error in the log."""
    log, _ = spice.run(folder, deck, outputs=outputs, done_mark="No. of Data Rows", quiet=True)
    return log


def gm_id(folder, corner, device, length):
    """Sweep VGS at VDS = vdd/2 for one fin and return id, gm, gds per fin."""
    model, vdd, temp = CORNERS[corner]
    sign = 1 if device.startswith("n") else -1
    deck = f"""gm/id sweep
.include {PDK}/ngspice/7nm_{model}.pm
.temp {temp}
vd d 0 {sign * vdd / 2}
vg g 0 0
N1 d g 0 0 {device} l={length} nfin=1
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * vdd} {sign * 0.005}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata sweep.dat id gm
alter vd dc = {sign * (vdd / 2 + 0.01)}
dc vg 0 {sign * vdd} {sign * 0.005}
let id2 = abs(i(vd))
wrdata sweep2.dat id2
.endc
.end
"""
    run(folder, deck, outputs=("sweep.dat", "sweep2.dat"))
    first = np.loadtxt(folder / "sweep.dat", skiprows=1)
    second = np.loadtxt(folder / "sweep2.dat", skiprows=1)
    vgs = np.abs(first[:, 0])
    current, gm = first[:, 1], first[:, 2]
    gds = np.abs(second[:, 1] - current) / 0.01
    return vgs, current, gm, gds


def inverter_delay(folder, corner, nfin_n, nfin_p, fanout, length="21n"):
    """Mean of rise and fall delay of an inverter driving `fanout` copies of itself, with wire load."""
    model, vdd, temp = CORNERS[corner]
    loads = "\n".join(f"Nln{k} z{k} y 0 0 nmos_lvt l={length} nfin={nfin_n}\nNlp{k} z{k} y vdd vdd pmos_lvt l={length} nfin={nfin_p}"
                      for k in range(fanout))
    deck = f"""inverter delay
.include {PDK}/ngspice/7nm_{model}.pm
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 15p 15p 150p 300p)
Ndn a in 0 0 nmos_lvt l={length} nfin={nfin_n}
Ndp a in vdd vdd pmos_lvt l={length} nfin={nfin_p}
Nn y a 0 0 nmos_lvt l={length} nfin={nfin_n}
Np y a vdd vdd pmos_lvt l={length} nfin={nfin_p}
{loads}
cw1 a 0 0.15f
cw2 y 0 0.15f
.tran 0.1p 600p
.control
run
meas tran tphl trig v(a) val={vdd / 2} rise=2 targ v(y) val={vdd / 2} fall=2
meas tran tplh trig v(a) val={vdd / 2} fall=2 targ v(y) val={vdd / 2} rise=2
echo "result $&tphl $&tplh"
.endc
.end
"""
    log = run(folder, deck)
    lines = [line for line in log.splitlines() if line.startswith("result")]
    if len(lines) != 1:
        raise spice.SpiceError(f"inverter delay in {folder}: expected one result line, found {len(lines)}")
    fall, rise = (float(word) for word in lines[0].split()[1:3])
    return fall, rise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "run"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)

    for corner in args.corners.split(","):
        # gm/ID of one fin
        for device in ("nmos_lvt", "pmos_lvt"):
            for length in ("21n", "42n"):
                vgs, current, gm, gds = gm_id(work, corner, device, length)
                table = np.column_stack([vgs, current, gm, gds, gm / np.maximum(current, 1e-15), gm / np.maximum(gds, 1e-15)])
                name = out / f"gmid_{device}_{length}_{corner}.csv"
                np.savetxt(name, table, delimiter=",", fmt="%.6g",
                           header="vgs_v,id_a_per_fin,gm_s_per_fin,gds_s_per_fin,gm_over_id,intrinsic_gain")
                print(f"{name}: id at vgs=vdd {current[-1] * 1e6:.1f} uA/fin, peak gm/id {table[:, 4].max():.1f} /V")

        # inverter delay
        rows = []
        for nfin_n, nfin_p in ((1, 1), (2, 2), (4, 4), (2, 3)):
            for fanout in (1, 4):
                fall, rise = inverter_delay(work, corner, nfin_n, nfin_p, fanout)
                rows.append((nfin_n, nfin_p, fanout, fall * 1e12, rise * 1e12))
                print(f"{corner} inverter n{nfin_n}/p{nfin_p} FO{fanout}: fall {fall * 1e12:.2f} ps, rise {rise * 1e12:.2f} ps")
        name = out / f"inverter_delay_{corner}.csv"
        np.savetxt(name, np.array(rows), delimiter=",", fmt="%.4g", header="nfin_n,nfin_p,fanout,tphl_ps,tplh_ps")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        sys.exit(f"sizing tables: {error}")
