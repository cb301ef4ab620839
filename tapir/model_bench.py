"""The model's command benches: block runs at this corner, then the model.

    python3 -m tapir.model_bench sndr    model_sndr: sndr_db, cmp_noise_est_uv
    python3 -m tapir.model_bench agree   model_agree: agree_lsb
    python3 -m tapir.model_bench long    DNL and INL over 30 mismatch seeds (make model-long)

signoff runs each once a corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (the corner)
and $SIGNOFF_NETLIST (the listed cells, the DAC core extracted). Every parameter
comes from a block run made here, at this corner (tapir.blocks); nothing is read
from another bench or from a file that an earlier run left. The parameters and
figures of the run are written to $SIGNOFF_DIR/model.json for the record.
A block run that fails, or a parameter that is missing, exits non-zero.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from tapir import blocks, measure, model
from tapir.raw import RawError, read_raw

ROOT = blocks.ROOT
CONVERT_DECK = "benches/convert.sp"

# the bench's input source (architecture 5): 10 kohm with 2 pF on each pin
RS_OHM = 10e3
CPIN_F = 2e-12
SNDR_SEEDS = range(1, 11)     # mismatch seeds of the SNDR record; the worst is the figure
LONG_SEEDS = range(1, 31)


def kit_mismatch(header):
    """The kit's MIM mismatch coefficient sw_mm_cmim, from the models that the
    corner's header includes."""
    for line in Path(header).read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+models_global\.spice)", line, re.I)
        if m:
            text = Path(m.group(1)).read_text()
            v = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", text)
            if v:
                return float(v.group(1))
            raise model.ModelError(f"{m.group(1)} has no sw_mm_cmim")
    raise model.ModelError(f"{header} includes no models_global.spice")


def bridge_width(cells_text):
    """The width of the MIM between TOP and LTOP (the bridge) in the extracted core."""
    for br in model.dac_branches(cells_text):
        if br.mim and {br.a, br.b} == {"TOP", "LTOP"}:
            return br.mim
    raise model.ModelError("the core has no MIM between TOP and LTOP")


def block_params(env, work):
    """Run the blocks at this corner; return the model's parameters (model.PARAMS)."""
    header, netlist = env["header"], env["netlist"]
    cells = Path(netlist).read_text()
    wb, lb = bridge_width(cells)
    run = lambda deck, name, need, params=None: blocks.run(
        deck, name, work, header, netlist, params, need)
    mim = run("benches/model/mim.sp", "mim", ("cu_ff", "c8_ff", "cb_ff"), {"wb": wb})
    a_c = kit_mismatch(header)
    m = model.Mim.from_runs(mim["cu_ff"], mim["c8_ff"], a_c)
    cb_model = m.cap(wb, lb) * 1e15
    if abs(cb_model / mim["cb_ff"] - 1) > 2e-3:
        raise model.ModelError(f"the MIM law misses the bridge: {cb_model:.3f} fF against "
                               f"{mim['cb_ff']:.3f} fF simulated")
    comp = run("benches/comp_offset.sp", "comp_offset", ("cmp_offset_mv", "cmp_noise_est_uv"))
    cin = run("benches/model/comp_cin.sp", "comp_cin", ("cmp_cin_ff", "cmp_cx_ff", "cmp_cinn_ff"))
    ped = run("benches/cdac_comp.sp", "cdac_comp", ("ped_top_mv", "cp_ca", "decisions_wrong"))
    kick = run("benches/model/refbuf_kick.sp", "refbuf_kick",
               tuple(f"h{k}_mv_pc" for k in range(11)), {"fsample": env["fsample"]})
    mux = run("benches/mux_ron.sp", "mux_ron", ("ron_max_ohm",))
    sw = run("benches/cdac_ron.sp", "cdac_ron", ("ron_vin_b9_ohm",))
    return {
        "vdd": env["vdd"], "temp_c": env["temp"], "fsample": env["fsample"],
        "cu_ff": mim["cu_ff"], "c8_ff": mim["c8_ff"], "a_c": a_c,
        "cmp_cin_ff": cin["cmp_cin_ff"], "cmp_cx_ff": cin["cmp_cx_ff"],
        "cmp_cinn_ff": cin["cmp_cinn_ff"],
        "ped_v": ped["ped_top_mv"] * 1e-3,
        "offset_v": comp["cmp_offset_mv"] * 1e-3,
        # comp_offset's .noise estimate is at INP = TOP (its name notwithstanding)
        "noise_v": comp["cmp_noise_est_uv"] * 1e-6,
        "h_v_per_c": [kick[f"h{k}_mv_pc"] * 1e-3 / 1e-12 for k in range(11)],
        "ron_mux_ohm": mux["ron_max_ohm"],
        # the MSB plate's VIN switch into its 16 units; every plate's is about the same
        "tau_plate_s": sw["ron_vin_b9_ohm"] * 16 * mim["cu_ff"] * 1e-15,
        "rs_ohm": RS_OHM, "cpin_f": CPIN_F,
        # read beside the parameters, for the record
        "block_cp_ca": ped["cp_ca"], "block_decisions_wrong": ped["decisions_wrong"],
    }


def trial_residual_lsb(ch, work, vin=0.4003, r=0.9, window=8):
    """The largest distance, over the trials within `window` LSB of balance, between
    TOP - TOPR in the cdac_comp block run (its 'decision' lines) and the model's
    network for the same trials (noise off), referred to the input in LSB. It
    checks the network's weights against the transistors near balance."""
    log = (Path(work) / "cdac_comp" / "run.log").read_text()
    seen = {}
    for m in re.finditer(r"^decision (\d+) trial (\d+) out \d+ expected \d+ "
                         r"top_minus_topr_mv (\S+)", log, re.M):
        seen[int(m.group(1))] = (int(m.group(2)), float(m.group(3)) * 1e-3)
    if sorted(seen) != list(range(model.BITS)):
        raise model.ModelError("cdac_comp's log lacks its ten decision lines")
    code = int(math.floor(model.FULL * vin / r))
    lsb_top = r / model.FULL * ch.net.input_gain()
    worst, acc = 0.0, 0
    for j in range(model.BITS - 1, -1, -1):
        bits = [((acc | (1 << j)) >> b) & 1 for b in range(model.BITS)]
        trial, top = seen[j]
        if trial != acc | (1 << j):
            raise model.ModelError(f"cdac_comp's trial {trial} at bit {j} is not the SAR's")
        if abs(trial - model.FULL * vin / r) < window:
            worst = max(worst, abs(top - ch.trial_top(vin, r, bits)[0]) / lsb_top)
        acc |= ((code >> j) & 1) << j
    return worst


def environment():
    env = {}
    for key, var in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                     ("dir", "SIGNOFF_DIR"), ("corner", "SIGNOFF_CORNER")):
        v = os.environ.get(var)
        if not v:
            raise model.ModelError(f"{var} is not set: run this through signoff")
        env[key] = v
    try:
        env["vdd"] = float(os.environ["SIGNOFF_VDD"])
        env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        raise model.ModelError(f"SIGNOFF_VDD or SIGNOFF_TEMP missing or garbled: {exc}") from None
    env["fsample"] = float(os.environ.get("SIGNOFF_FSAMPLE", "100e3").replace("k", "e3"))
    return env


def sndr(env, p, cells, top):
    r0 = 0.9
    vin, fin = model.coherent_sine(r0, fsample=p["fsample"])
    cycles = model.CYCLES
    results = []
    t0 = time.perf_counter()
    for seed in SNDR_SEEDS:
        ch = model.channel(p, cells, top, mismatch_seed=seed, noise=True, noise_seed=seed)
        results.append(model.sndr_db(ch.convert(vin, r0), cycles))
    dt = (time.perf_counter() - t0) / len(results)
    nominal = model.channel(p, cells, top, mismatch_seed=None, noise=True)
    quiet = model.channel(p, cells, top, mismatch_seed=None, noise=False)
    cmp_in, ktc_in = nominal.input_noise()
    net = nominal.net
    figs = {
        "sndr_db": min(results),
        "sndr_median_db": float(np.median(results)),
        "sndr_nominal_db": model.sndr_db(nominal.convert(vin, r0), cycles),
        "sndr_noiseless_db": model.sndr_db(quiet.convert(vin, r0), cycles),
        "cmp_noise_est_uv": cmp_in * 1e6,
        "ktc_noise_uv": ktc_in * 1e6,
        # (Ca + Cp)/Ca of the network, the comparator's ac input capacitance on TOP
        "cp_ca": 1 / net.input_gain() - 1,
        "trial_resid_lsb": trial_residual_lsb(quiet, env["dir"]),
        "fin_khz": fin / 1e3,
    }
    record = {"seeds": list(SNDR_SEEDS), "sndr_db_by_seed": results,
              "seconds_per_4096_conversions": dt}
    return figs, record


def run_convert(env, work, params=None):
    """The whole channel's eight conversions (benches/convert.sp) at this corner, in
    work/convert/; params sets the deck's .params (the trim codes, trimc and trimg)."""
    d = Path(work) / "convert"
    d.mkdir(parents=True, exist_ok=True)
    vvp = ROOT / "build" / "tapir_sar.vvp"
    if not vvp.is_file():
        raise model.ModelError(f"no {vvp}: make logic")
    link = d / "tapir_sar.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    text = blocks.inline((ROOT / CONVERT_DECK).read_text())
    # d_cosim's path: the link in the run folder (ngspice lowers a path's case)
    text = text.replace(f"{ROOT}/build/tapir_sar.vvp", "tapir_sar.vvp")
    blocks.run_text(text, "convert", work, env["header"], env["netlist"], params)
    return read_raw(d / "convert.raw")


def agree(env, p, cells, top):
    run = run_convert(env, env["dir"])
    convs = measure.conversions(run, prefix="xtop.")
    vins = measure.inputs(run)
    if len(convs) < 8:
        raise model.ModelError(f"the whole channel made {len(convs)} conversions, not 8")
    ch = model.channel(p, cells, top, mismatch_seed=None, noise=False)
    figs, rows, prev = {}, [], 0.0
    worst = 0
    for c in convs[:8]:
        vin = vins[c.chan]
        code = int(ch.convert([vin], c.vrefb, vprev=prev)[0])
        ideal = measure.ideal_code(vin, c.vrefb)
        rows.append({"chan": c.chan, "vin": vin, "refout": c.vrefb, "transistors": c.code,
                     "model": code, "ideal": ideal})
        figs[f"model_ch{c.chan}"] = code
        figs[f"code_ch{c.chan}"] = c.code
        worst = max(worst, abs(code - c.code))
        prev = c.code * c.vrefb / model.FULL
    figs["agree_lsb"] = worst
    figs["trial_resid_lsb"] = trial_residual_lsb(ch, env["dir"])
    return figs, {"conversions": rows}


def long_run(env, p, cells, top):
    """DNL and INL by code density on a slow ramp (256 samples a code), 30
    mismatch seeds, noise on; and the SNDR record of the first seed. The arrays
    for the datasheet's plots go to $SIGNOFF_DIR/model_long.npz."""
    r0 = 0.9
    n = 1 << 18
    ramp = np.linspace(-0.01 * r0, 1.01 * r0, n)
    sine, _ = model.coherent_sine(r0, fsample=p["fsample"])
    per_seed, keep = [], {}
    for seed in LONG_SEEDS:
        ch = model.channel(p, cells, top, mismatch_seed=seed, noise=True, noise_seed=seed)
        codes = ch.convert(ramp, r0)
        dnl, inl = model.code_density(codes)
        rec = ch.convert(sine, r0)
        per_seed.append({"seed": seed, "dnl_max": float(np.abs(dnl).max()),
                         "inl_max": float(np.abs(inl).max()),
                         "sndr_db": model.sndr_db(rec, model.CYCLES)})
        if seed == LONG_SEEDS[0]:
            keep = {"dnl": dnl, "inl": inl, "ramp": ramp[::64], "ramp_codes": codes[::64],
                    "sine_codes": rec}
        keep.setdefault("dnl_env", np.zeros_like(dnl))
        keep.setdefault("inl_env", np.zeros_like(inl))
        keep["dnl_env"] = np.maximum(keep["dnl_env"], np.abs(dnl))
        keep["inl_env"] = np.maximum(keep["inl_env"], np.abs(inl))
    np.savez_compressed(Path(env["dir"]) / "model_long.npz", r0=r0, **keep)
    figs = {"dnl_lsb": max(s["dnl_max"] for s in per_seed),
            "inl_lsb": max(s["inl_max"] for s in per_seed),
            "dnl_median_lsb": float(np.median([s["dnl_max"] for s in per_seed])),
            "inl_median_lsb": float(np.median([s["inl_max"] for s in per_seed])),
            "sndr_min_db": min(s["sndr_db"] for s in per_seed),
            "seeds": len(per_seed), "samples_per_seed": n}
    return figs, {"per_seed": per_seed}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.model_bench")
    ap.add_argument("what", choices=("sndr", "agree", "long"))
    args = ap.parse_args(argv)
    try:
        env = environment()
        work = env["dir"]
        cells = Path(env["netlist"]).read_text()
        top = (ROOT / "spice" / "tapir_top.spice").read_text()
        p = block_params(env, work)
        fn = {"sndr": sndr, "agree": agree, "long": long_run}[args.what]
        figs, record = fn(env, p, cells, top)
    except (model.ModelError, blocks.BlockError, measure.MeasureError, RawError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    with open(Path(work) / "model.json", "w") as f:
        json.dump({"corner": env["corner"], "params": p, "figures": figs, **record}, f, indent=1)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "seconds_per_4096_conversions" in record:
        print(f"model: {record['seconds_per_4096_conversions']:.2f} s for 4096 conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
