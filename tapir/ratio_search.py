"""The ratiometric figure in fractional LSB: a search for the thermistor code's transition.

    python3 -m tapir.ratio_search [--corners tt,ss_cold,ff_hot] [--record runs/ratio_search.md]
                                  [--out build/ratio_search] [-j 2]
    python3 -m tapir.ratio_search --summary build/ratio_search/results.json

Bench ratio_search (benches/ratio_search.sp, in benches/extracted.toml: the cells of
signoff/tapir.toml, the DAC core extracted) converts IN7, the thermistor divider's
middle node, with a staircase offset VOFF in series, one bench reference a run. For
each corner, this runs it (one ngspice thread a run, at most -j runs at once):

  coarse   at each reference, VOFF from -1 to +1 LSB in 1/4 LSB steps;
  k        the code transition nearest zero offset in the 0.9 V run;
  fine     at each reference, VOFF over the coarse bracket of transition k in 1/32 LSB.

From each fine run (tapir.measure.transition), x = k - VOFF*/LSB with LSB = REFOUT/1024:
the fractional code of the undisturbed thermistor voltage as the converter reads it,
to 1/64 LSB. The figure of a corner is the largest |x(VREF) - x(0.9 V)| over the +5 %
and -5 % references, in fractional LSB. The record gives, per corner and reference,
the code at zero offset, the transition offset, x and the shift, with each run's wall
time; results.json in the out folder holds the same for the plot
(python3 -m tapir.plots ratio). A run that fails, a raw file that can't be read, a
transition that a pass does not bracket or a DAC core that is not the extraction
stops the search with an error: no figure is made up.
"""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from tapir import measure, results
from tapir.raw import RawError, read_raw

CONFIG = "benches/extracted.toml"
BENCH = "ratio_search"
NOMINAL = 0.9
VREFS = (0.855, 0.9, 0.945)
COARSE = (-1.0, 0.25)          # start_lsb, step_lsb: 2 LSB in 1/4 LSB
FINE_STEP = 1 / 32


class SearchError(Exception):
    """A search that can't give its figure: a failed run, no bracket, a wrong view."""


def shift_figure(xs, nominal=NOMINAL):
    """The largest |x(v) - x(nominal)| over the other references, and the reference
    where it is. xs maps each reference (V) to x; the nominal and at least one other
    must be there, and no value may be NaN. Equal shifts go to the lower reference,
    whatever the order given."""
    keys = sorted(xs)
    if nominal not in xs:
        raise SearchError(f"no x at the nominal reference {nominal} V (have {keys})")
    others = [v for v in keys if v != nominal]
    if not others:
        raise SearchError("no reference other than the nominal one")
    for v in keys:
        if xs[v] != xs[v]:
            raise SearchError(f"x at {v} V is NaN")
    best = max(others, key=lambda v: (abs(xs[v] - xs[nominal]), -v))
    return abs(xs[best] - xs[nominal]), best


def pick_transition(points):
    """The code transition nearest zero offset: the k whose VOFF* is smallest in size."""
    pts = sorted(points, key=lambda p: p.voff)
    ks = range(pts[0].code + 1, pts[-1].code + 1)
    if not ks:
        raise SearchError(f"the coarse pass brackets no transition (code {pts[0].code} throughout)")
    return min(ks, key=lambda k: (abs(measure.transition(points, k)[0]), k))


def _sim(corner, vref, start, step, out):
    """One run of the bench; returns (points, repeats that disagree, wall time in s, log)."""
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
           "--at", f"vref_v={vref:g}", "--at", f"start_lsb={start:.6f}",
           "--at", f"step_lsb={step:.6f}", "-j", "1", "--out", str(out)]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SearchError(f"{' '.join(cmd)} exited {proc.returncode}:\n{log}")
    spec = Path(out) / "spec"
    raws = sorted((spec / BENCH).glob(f"*/{BENCH}.raw"))
    if len(raws) != 1:
        raise SearchError(f"{spec / BENCH}: {len(raws)} raw files, one expected")
    view = results.dac_core_view(spec, BENCH)
    if view != "extracted":
        raise SearchError(f"{spec / BENCH}: the DAC core was the {view}, not the extraction")
    points, disagree = measure.search_points(read_raw(raws[0]))
    return {"cmd": " ".join(cmd), "raw": str(raws[0]), "wall_s": wall, "disagree": disagree,
            "points": [(p.voff, p.lsb, p.code, p.x_ideal) for p in points]}


def _points(run):
    return [measure.SearchPoint(*p) for p in run["points"]]


def search_corner(corner, out, jobs=2, vrefs=VREFS, log=print):
    """Coarse and fine passes at one corner; returns its part of results.json."""
    def units(v, vref):                       # a level in the deck's units, LSB of vref/1024
        return round(v / (vref / 1024), 6)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        coarse = dict(zip(vrefs, pool.map(
            lambda v: _sim(corner, v, COARSE[0], COARSE[1], out / corner / f"coarse_{v:g}"), vrefs)))
    for v in vrefs:
        log(f"  {corner} coarse {v:g} V: codes "
            + " ".join(str(p[2]) for p in coarse[v]["points"]) + f" ({coarse[v]['wall_s']:.0f} s)")
    k = pick_transition(_points(coarse[NOMINAL]))
    starts = {}
    for v in vrefs:
        try:
            _, _, (lo, hi), _ = measure.transition(_points(coarse[v]), k)
        except measure.MeasureError as exc:
            raise SearchError(f"{corner}, {v:g} V coarse pass: {exc}") from None
        starts[v] = units(lo, v)
        if abs(units(hi, v) - starts[v] - COARSE[1]) > 1e-4:
            raise SearchError(f"{corner}, {v:g} V: the bracket of code {k} is {units(lo, v)} to "
                              f"{units(hi, v)} LSB, not one coarse step")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fine = dict(zip(vrefs, pool.map(
            lambda v: _sim(corner, v, starts[v], FINE_STEP, out / corner / f"fine_{v:g}"), vrefs)))
    rows = {}
    for v in vrefs:
        pts = _points(fine[v])
        try:
            vstar, x, (lo, hi), wrong = measure.transition(pts, k)
        except measure.MeasureError as exc:
            raise SearchError(f"{corner}, {v:g} V fine pass: {exc}") from None
        lsb = sum(p.lsb for p in pts) / len(pts)
        zero = [p for p in _points(coarse[v]) if abs(p.voff) < 1e-9]
        if len(zero) != 1:
            raise SearchError(f"{corner}, {v:g} V: the coarse pass has no level at zero offset")
        rows[f"{v:g}"] = {
            "vref": v, "code_at_zero": zero[0].code, "k": k,
            "voff_lsb": vstar / lsb, "voff_uv": vstar * 1e6,
            "bracket_lsb": [lo / lsb, hi / lsb], "wrong_side": wrong,
            "x": x, "x_ideal": sum(p.x_ideal for p in pts) / len(pts),
            "refout_v": lsb * 1024, "fine_codes": [p.code for p in pts],
            "coarse_codes": [p[2] for p in coarse[v]["points"]],
            "repeat_disagree": coarse[v]["disagree"] + fine[v]["disagree"],
            "coarse": {key: coarse[v][key] for key in ("cmd", "raw", "wall_s")},
            "fine": {key: fine[v][key] for key in ("cmd", "raw", "wall_s")},
        }
        log(f"  {corner} fine {v:g} V: k = {k}, VOFF* = {vstar / lsb:+.4f} LSB, x = {x:.4f} "
            f"({fine[v]['wall_s']:.0f} s)")
    xs = {rows[key]["vref"]: rows[key]["x"] for key in rows}
    for key in rows:
        rows[key]["shift"] = rows[key]["x"] - xs[NOMINAL]
    figure, where = shift_figure(xs)
    return {"corner": corner, "k": k, "rows": rows, "shift_lsb": figure, "worst_vref": where}


def _git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def record_section(res):
    """The record's section of one search (markdown)."""
    lines = [f"## {res['date']}, commit {res['commit']}, extracted DAC core", "",
             f"    {res['command']}", ""]
    lines.append("| corner | VREF (V) | REFOUT (V) | code at zero offset | transition k | "
                 "VOFF* (LSB) | x | x_ideal | shift x - x(0.9 V) | points on the wrong side | "
                 "wall time coarse, fine (s) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for c in res["corners"]:
        for key in sorted(c["rows"], key=float):
            r = c["rows"][key]
            lines.append(
                f"| {c['corner']} | {r['vref']:.3f} | {r['refout_v']:.5f} | {r['code_at_zero']} | {r['k']} | "
                f"{r['voff_lsb']:+.4f} | {r['x']:.4f} | {r['x_ideal']:.4f} | {r['shift']:+.4f} | "
                f"{r['wrong_side']} | {r['coarse']['wall_s']:.0f}, {r['fine']['wall_s']:.0f} |")
    lines += ["", "| corner | largest shift (fractional LSB) | at VREF (V) |", "|---|---|---|"]
    for c in res["corners"]:
        lines.append(f"| {c['corner']} | {c['shift_lsb']:.4f} | {c['worst_vref']:.3f} |")
    lines += ["", f"Wall time of the whole search: {res['wall_s'] / 60:.1f} min, at most "
              f"{res['jobs']} runs at once (one ngspice thread a run).", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.ratio_search")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--out", default="build/ratio_search")
    ap.add_argument("--record", help="append the results' section to this markdown file")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--summary", help="print the figures of an earlier results.json and stop")
    args = ap.parse_args(argv)
    try:
        if args.summary:
            res = json.loads(Path(args.summary).read_text())
            print(record_section(res))
            return 0
        if not 1 <= args.jobs <= 2:
            raise SearchError("at most two runs at once (-j 1 or 2)")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        res = {"date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "commit": _git("describe", "--always", "--dirty", "--abbrev=7"),
               "command": "python3 -m tapir.ratio_search " + " ".join(argv if argv is not None else sys.argv[1:]),
               "jobs": args.jobs, "corners": []}
        for corner in args.corners.split(","):
            print(f"ratio_search {corner}:", flush=True)
            res["corners"].append(search_corner(corner, out, args.jobs,
                                                log=lambda s: print(s, flush=True)))
            c = res["corners"][-1]
            print(f"  {corner}: shift_lsb = {c['shift_lsb']:.4f} at {c['worst_vref']:g} V", flush=True)
        res["wall_s"] = time.monotonic() - t0
        (out / "results.json").write_text(json.dumps(res, indent=1))
        section = record_section(res)
        print(section)
        if args.record:
            with open(args.record, "a") as f:
                f.write("\n" + section)
    except (SearchError, measure.MeasureError, RawError, results.ResultsError, OSError,
            ValueError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
