"""The whole channel in mismatch samples, untrimmed and trimmed (design review R18).

    python3 -m tapir.trim_record --search DIR --corner tt [-j 4] [--out runs/trim_channel_tt.md]

DIR is a run folder of `signoff sim signoff/tapir.toml trim_search` (its spec/trim_search/
CORNER_sample_K/ folders): each holds the sample's header (the corner's models, supply and
temperature, `.option seed=K`), the cells (the DAC core extracted) and the search's figures
tc and tg in command.log. For each sample the whole channel (benches/convert.sp, the logic
in d_cosim) converts its eight inputs twice with that header and those cells: with the trims
at mid code (trimc = 64, trimg = 32) and with the sample's codes. tapir_core holds the blocks
in the same order in both benches, so a seed draws the same mismatch in the search and here.

Each conversion is judged against floor(1024 VIN / VREF) of the bench's external
reference (0.9 V, v(vrefsrc)), not the buffered one: the gain trim is part of what is
judged. Prints one line a sample and writes the table (and a JSON beside it for the plot).
"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tapir import blocks, measure, model_bench
from tapir.raw import read_raw

ROOT = blocks.ROOT
FULL = 1024
_FIG = re.compile(r"^\s*(tc|tg)\s*=\s*(\S+)\s*$", re.M)


class RecordError(Exception):
    pass


def sample_dirs(search, corner):
    base = Path(search).resolve() / "spec" / "trim_search"
    dirs = {}
    for d in base.glob(f"{corner}_sample_*"):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", d.name)
        if m:
            dirs[int(m.group(1))] = d
    if not dirs:
        raise RecordError(f"no {corner}_sample_* folders under {base}")
    return dict(sorted(dirs.items()))


def codes(sample_dir):
    """(tc, tg) that the search printed for this sample."""
    log = sample_dir / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    found = {k: v for k, v in _FIG.findall(log.read_text())}
    if set(found) != {"tc", "tg"}:
        raise RecordError(f"{log} lacks tc or tg")
    tc, tg = int(float(found["tc"])), int(float(found["tg"]))
    if not (0 <= tc <= 127 and 0 <= tg <= 63):
        raise RecordError(f"{log}: tc {tc}, tg {tg} outside the ranges")
    return tc, tg


def netlist_of(sample_dir):
    for name in ("cells.spice", "netlist.spice"):
        if (sample_dir / name).is_file():
            return sample_dir / name
    raise RecordError(f"{sample_dir} holds no cells.spice")


def errors_vs_external(run):
    """(codes by channel, errors by channel) against floor(1024 VIN / VREF external)."""
    convs = measure.conversions(run, prefix="xtop.")
    vins = measure.inputs(run)
    vref = float(np.median(run["v(vrefsrc)"]))
    first = {}
    for c in convs:
        first.setdefault(c.chan, c)
    if sorted(first) != sorted(vins) or len(first) != 8:
        raise RecordError(f"converted channels {sorted(first)}, inputs {sorted(vins)}")
    out_codes, out_err = {}, {}
    for k in sorted(first):
        ideal = int(math.floor(FULL * vins[k] / vref))
        out_codes[k] = first[k].code
        out_err[k] = first[k].code - ideal
    return out_codes, out_err


def finished(work, sample_dir, trimc, trimg):
    """A run already in work/ with this sample's header and these codes, that ngspice
    finished (its raw file written): a record interrupted and started again reuses it."""
    sp, log, raw = work / "run.sp", work / "run.log", work / "convert.raw"
    if not (sp.is_file() and log.is_file() and raw.is_file()):
        return False
    text = sp.read_text()
    return (f".include {sample_dir / 'header.spice'}" in text
            and f".param trimc={trimc}" in text and f".param trimg={trimg}" in text
            and 'binary raw file "convert.raw"' in log.read_text())


def convert(sample_dir, work, trimc, trimg):
    """One whole-channel run in work/; returns (codes, errors)."""
    if finished(work, sample_dir, trimc, trimg):
        return errors_vs_external(read_raw(work / "convert.raw"))
    env = {"header": sample_dir / "header.spice", "netlist": netlist_of(sample_dir)}
    run = model_bench.run_convert(env, work.parent, {"trimc": trimc, "trimg": trimg})
    return errors_vs_external(run)


def one_sample(seed, sample_dir, work):
    tc, tg = codes(sample_dir)
    res = {"seed": seed, "tc": tc, "tg": tg}
    for key, (c, g) in (("untrimmed", (64, 32)), ("trimmed", (tc, tg))):
        codes_, errs = convert(sample_dir, work / f"s{seed}_{key}" / "convert", c, g)
        res[key] = {"codes": codes_, "errors": errs,
                    "worst_lsb": max(abs(e) for e in errs.values())}
    return res


def table(corner, results, command):
    lines = [f"# The whole channel in {len(results)} mismatch samples at {corner}, "
             "untrimmed and trimmed", "",
             f"Made by `{command}` (tapir/trim_record.py): the whole channel "
             "(spice/tapir_top.spice, the logic in d_cosim, the DAC core extracted), "
             "benches/convert.sp's eight inputs, each sample's seed and trim codes from "
             "the trim search's run folder. Errors are code - floor(1024 VIN / 0.9 V), "
             "the bench's external reference.", "",
             "| seed | tc | tg | untrimmed errors ch0..ch7 | worst | trimmed errors ch0..ch7 | worst |",
             "|---|---|---|---|---|---|---|"]
    for r in results:
        u, t = r["untrimmed"], r["trimmed"]
        ue = " ".join(f"{u['errors'][k]:+d}" for k in sorted(u["errors"]))
        te = " ".join(f"{t['errors'][k]:+d}" for k in sorted(t["errors"]))
        lines.append(f"| {r['seed']} | {r['tc']} | {r['tg']} | {ue} | {u['worst_lsb']} | "
                     f"{te} | {t['worst_lsb']} |")
    for key in ("untrimmed", "trimmed"):
        allerr = [e for r in results for e in r[key]["errors"].values()]
        worst = [r[key]["worst_lsb"] for r in results]
        over1 = sum(1 for w in worst if w > 1)
        lines.append("")
        lines.append(f"{key}: errors mean {np.mean(allerr):+.2f} LSB, sigma "
                     f"{np.std(allerr):.2f} LSB over {len(allerr)} conversions; worst "
                     f"{max(worst)} LSB; samples with an error over 1 LSB: {over1} of "
                     f"{len(worst)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--search", required=True, help="run folder of the trim search")
    ap.add_argument("--corner", required=True)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--work", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--done-only", action="store_true",
                    help="table only the samples whose two runs have finished in the work folder "
                         "(a record cut short); the table says how many of the search's samples that is")
    args = ap.parse_args(argv)
    dirs = sample_dirs(args.search, args.corner)
    work = Path(args.work or f"build/trim_record/{args.corner}").resolve()
    total = len(dirs)
    if args.done_only:
        done = {}
        for s, d in dirs.items():
            tc, tg = codes(d)
            if (finished(work / f"s{s}_untrimmed" / "convert", d, 64, 32)
                    and finished(work / f"s{s}_trimmed" / "convert", d, tc, tg)):
                done[s] = d
        dirs = done
        if not dirs:
            raise RecordError(f"no sample of {args.corner} has both runs finished in {work}")
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        futs = {s: pool.submit(one_sample, s, d, work) for s, d in dirs.items()}
        results = []
        for s, f in futs.items():
            r = f.result()
            results.append(r)
            print(f"seed {s}: tc {r['tc']} tg {r['tg']} untrimmed worst "
                  f"{r['untrimmed']['worst_lsb']} LSB, trimmed worst {r['trimmed']['worst_lsb']} LSB",
                  flush=True)
    command = " ".join(["python3 -m tapir.trim_record"] + (argv if argv is not None else sys.argv[1:]))
    text = table(args.corner, results, command)
    if len(results) < total:
        text = text.replace("\n\nMade by", f"\n\nOnly {len(results)} of the search's {total} samples "
                            "are here: the record was cut short, and the others did not run.\n\nMade by", 1)
    print(text)
    if args.out:
        Path(args.out).write_text(text)
        Path(args.out).with_suffix(".json").write_text(json.dumps(
            {"corner": args.corner, "command": command, "samples": results}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
