"""gm/ID and delay tables of the SKY130 1.8 V devices, from plain ngspice sweeps.

    python3 -m tapir.tables                          build every table (tt, 25 C)
    python3 -m tapir.tables query DEVICE --L 1 --gmid 15   nearest row of a gm/ID table

Outputs (generated, not committed), in build/tables/:

gmid_<device>.csv, one per device (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt):
    W = 10 um, |VDS| = 0.9 V, source and body at 0 V, VGS swept 0 to 1.8 V (magnitudes for pfets)
    L_um, VGS_V, ID_per_W_A_per_um, gm_id_per_V, gm_gds, ft_Hz, vth_V, vdsat_V
    ft = gm / (2 pi Cgg); vth and vdsat are the model's own (BSIM4 @m[vth], @m[vdsat]).

delay.csv:
    cell = inv: nfet_01v8 / pfet_01v8 inverter, L = 0.15 um, Wp = 2 Wn, driven by an identical
        inverter, loaded by load_F; tphl, tplh and their mean tp between 50 % crossings.
    cell = tg_lvt: nfet_01v8_lvt + pfet_01v8_lvt transmission gate, L = 0.35 um, both W_um,
        gates at 1.8 V / 0 V, wells at 1.8 V / 0 V, on-resistance at VIN_V from a 1 mV DC step;
        tp_s = 0.69 Ron * load_F (the RC delay into load_F = 1 pF).
    columns: cell, W_um, L_um, load_F, VIN_V, tphl_s, tplh_s, tp_s, ron_ohm
"""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "tables"

GMID_COLUMNS = ["L_um", "VGS_V", "ID_per_W_A_per_um", "gm_id_per_V", "gm_gds",
                "ft_Hz", "vth_V", "vdsat_V"]
DELAY_COLUMNS = ["cell", "W_um", "L_um", "load_F", "VIN_V", "tphl_s", "tplh_s", "tp_s",
                 "ron_ohm"]

W_UM = 10.0
VDS = 0.9
VSTEP = 0.01
# pfet_01v8_lvt has no model bin below L = 0.35 um (checked in models_fet.spice: its lmin
# runs from 0.35 um); the other three are binned from 0.15 um.
LENGTHS = {
    "nfet_01v8": [0.15, 0.5, 1, 2, 4],
    "nfet_01v8_lvt": [0.15, 0.5, 1, 2, 4],
    "pfet_01v8": [0.15, 0.5, 1, 2, 4],
    "pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4],
}
INV_WN = [0.42, 1, 2, 4]
INV_LOADS = [5e-15, 20e-15, 100e-15, 500e-15]
TG_W = [1, 2, 5, 10, 20]
TG_VIN = [0.0, 0.45, 0.9]
TG_LOAD = 1e-12


def kit_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the SKY130 kit cannot be found")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.exists():
        raise FileNotFoundError(f"kit library not found: {lib}")
    return lib


def junction(w):
    """Single-finger drain/source area and perimeter (um^2, um) for a width w in um."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def run_ngspice(deck_text, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "deck.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                          text=True, timeout=600)
    (workdir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir}: {bad[:3]} (see ngspice.log)")
    return proc.stdout


# ---------------------------------------------------------------- gm/ID sweeps

def gmid_deck(device, lengths):
    pfet = device.startswith("pfet")
    sign = -1 if pfet else 1
    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}, W = {W_UM} um, |VDS| = {VDS} V, tt 25 C",
             f".lib {kit_lib()} tt", ".option temp=25", "VG g 0 0", f"VD d 0 {sign * VDS}"]
    vecs = []
    for i, L in enumerate(lengths):
        lines.append(f"XM{i} d g 0 0 sky130_fd_pr__{device} W={W_UM} L={L} {junction(W_UM)}")
        m = f"@m.xm{i}.msky130_fd_pr__{device}"
        vecs += [f"{m}[{p}]" for p in ("id", "gm", "gds", "cgg", "vth", "vdsat")]
    lines.append(".save " + " ".join(vecs))
    lines += [".control", "set num_threads=1",
              f"dc VG 0 {sign * 1.8} {sign * VSTEP}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata gmid.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    with open(path) as f:
        head = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    if not rows or any(len(r) != len(head) for r in rows):
        raise ValueError(f"{path}: truncated or garbled ngspice output")
    return head, rows


def build_gmid(device, out_dir=OUT_DIR):
    lengths = LENGTHS[device]
    work = out_dir / f"run_gmid_{device}"
    run_ngspice(gmid_deck(device, lengths), work)
    head, rows = read_wrdata(work / "gmid.txt")
    out = out_dir / f"gmid_{device}.csv"
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(GMID_COLUMNS)
        for i, L in enumerate(lengths):
            base = 1 + 6 * i
            for r in rows:
                idd, gm, gds, cgg, vth, vdsat = (abs(x) for x in r[base:base + 6])
                gm_id = gm / idd if idd > 0 else float("nan")
                gm_gds = gm / gds if gds > 0 else float("nan")
                ft = gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")
                w.writerow([L, f"{abs(r[0]):.3f}", f"{idd / W_UM:.5e}", f"{gm_id:.5g}",
                            f"{gm_gds:.5g}", f"{ft:.5e}", f"{vth:.5g}", f"{vdsat:.5g}"])
    return out


# ---------------------------------------------------------------- delay table

def delay_deck():
    lines = ["* inverter delay against Wn and load; lvt transmission gate Ron against W, tt 25 C",
             f".lib {kit_lib()} tt", ".option temp=25", "VDD vdd 0 1.8",
             "VIN in 0 PWL(0 0 1n 0 1.05n 1.8 21n 1.8 21.05n 0)"]
    meas = []
    for i, wn in enumerate(INV_WN):
        wp = 2 * wn
        for j, cl in enumerate(INV_LOADS):
            k = f"{i}_{j}"
            # driver inverter identical to the device under test shapes a real input edge
            lines += [f"XD{k}n a{k} in 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 {junction(wn)}",
                      f"XD{k}p a{k} in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 {junction(wp)}",
                      f"XU{k}n y{k} a{k} 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 {junction(wn)}",
                      f"XU{k}p y{k} a{k} vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 {junction(wp)}",
                      f"CL{k} y{k} 0 {cl}"]
            meas += [f"meas tran tphl_{k} trig v(a{k}) val=0.9 rise=1 targ v(y{k}) val=0.9 fall=1",
                     f"meas tran tplh_{k} trig v(a{k}) val=0.9 fall=1 targ v(y{k}) val=0.9 rise=1",
                     f"echo inv {wn} {cl} $&tphl_{k} $&tplh_{k}"]
    # transmission gates: 1 mV across each, gates fully on
    tg = []
    for i, w in enumerate(TG_W):
        for j, vin in enumerate(TG_VIN):
            k = f"{i}_{j}"
            lines += [f"VA{k} ta{k} 0 {vin + 0.001}", f"VB{k} tb{k} 0 {vin}",
                      f"XT{k}n ta{k} vdd tb{k} 0 sky130_fd_pr__nfet_01v8_lvt W={w} L=0.35 {junction(w)}",
                      f"XT{k}p ta{k} 0 tb{k} vdd sky130_fd_pr__pfet_01v8_lvt W={w} L=0.35 {junction(w)}"]
            tg += [f"let ron_{k} = 0.001/abs(i(VB{k}))", f"echo tg {w} {vin} $&ron_{k}"]
    lines += [".save v(in) " + " ".join(f"v(a{i}_{j}) v(y{i}_{j})" for i in range(len(INV_WN))
                                        for j in range(len(INV_LOADS)))
              + " " + " ".join(f"i(VB{i}_{j})" for i in range(len(TG_W))
                               for j in range(len(TG_VIN)))]
    lines += [".control", "set num_threads=1", "op", *tg,
              "tran 2p 41n", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_delay(out_dir=OUT_DIR):
    work = out_dir / "run_delay"
    stdout = run_ngspice(delay_deck(), work)
    rows = []
    for line in stdout.splitlines():
        p = line.split()
        if len(p) == 5 and p[0] == "inv":
            tphl, tplh = float(p[3]), float(p[4])
            if not (tphl > 0 and tplh > 0):
                raise RuntimeError(f"inverter delay measure failed: {line}")
            rows.append(["inv", p[1], 0.15, p[2], "", f"{tphl:.4e}", f"{tplh:.4e}",
                         f"{(tphl + tplh) / 2:.4e}", ""])
        elif len(p) == 4 and p[0] == "tg":
            ron = float(p[3])
            rows.append(["tg_lvt", p[1], 0.35, TG_LOAD, p[2], "", "",
                         f"{0.69 * ron * TG_LOAD:.4e}", f"{ron:.5g}"])
    expect = len(INV_WN) * len(INV_LOADS) + len(TG_W) * len(TG_VIN)
    if len(rows) != expect:
        raise RuntimeError(f"delay table: {len(rows)} rows parsed, {expect} expected "
                           f"(see {work}/ngspice.log)")
    out = out_dir / "delay.csv"
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(DELAY_COLUMNS)
        w.writerows(rows)
    return out


def build_all(out_dir=OUT_DIR):
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [lambda d=d: build_gmid(d, out_dir) for d in LENGTHS] + [lambda: build_delay(out_dir)]
    with ThreadPoolExecutor(max_workers=2) as pool:   # at most two ngspice runs at once
        return [f.result() for f in [pool.submit(j) for j in jobs]]


# ---------------------------------------------------------------- reader and query

def read_gmid(device, out_dir=OUT_DIR):
    """Rows of build/tables/gmid_<device>.csv as dicts of floats. Raises on a missing or
    garbled file: a table that isn't there must never read as zeros."""
    path = Path(out_dir) / f"gmid_{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found: run `python3 -m tapir.tables` (make tables)")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != GMID_COLUMNS:
            raise ValueError(f"{path}: header {reader.fieldnames} is not {GMID_COLUMNS}")
        rows = []
        for n, r in enumerate(reader, start=2):
            try:
                rows.append({k: float(r[k]) for k in GMID_COLUMNS})
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {n}: garbled row {r}") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def query(device, L, gmid=None, vgs=None, out_dir=OUT_DIR):
    """The row at the table length nearest L, and nearest the gm/ID (or VGS) asked for."""
    rows = read_gmid(device, out_dir)
    Ls = sorted({r["L_um"] for r in rows})
    l_near = min(Ls, key=lambda x: abs(x - L))
    cand = [r for r in rows if r["L_um"] == l_near and math.isfinite(r["gm_id_per_V"])]
    if gmid is not None:
        return min(cand, key=lambda r: abs(r["gm_id_per_V"] - gmid))
    if vgs is not None:
        return min(cand, key=lambda r: abs(r["VGS_V"] - vgs))
    raise ValueError("query needs --gmid or --vgs")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.tables", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd")
    q = sub.add_parser("query", help="nearest row of a gm/ID table")
    q.add_argument("device", choices=sorted(LENGTHS))
    q.add_argument("--L", type=float, required=True, help="channel length, um")
    g = q.add_mutually_exclusive_group(required=True)
    g.add_argument("--gmid", type=float, help="gm/ID, 1/V")
    g.add_argument("--vgs", type=float, help="|VGS|, V")
    q.add_argument("--dir", type=Path, default=OUT_DIR)
    a = ap.parse_args(argv)
    if a.cmd == "query":
        r = query(a.device, a.L, gmid=a.gmid, vgs=a.vgs, out_dir=a.dir)
        print(",".join(GMID_COLUMNS))
        print(",".join(f"{r[k]:.5g}" for k in GMID_COLUMNS))
        return 0
    for p in build_all():
        print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
