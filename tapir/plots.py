"""Plots for the README and datasheet (PNG, doc/plots/), each from the raw files of
the run that its make target makes.

    python3 -m tapir.plots [convert] [--spec build/signoff/tapir/spec] [--out doc/plots]
    python3 -m tapir.plots startup --runs DIR --made-by CMD [--out doc/plots/startup.png]
    python3 -m tapir.plots loop    --runs DIR --made-by CMD [--out doc/plots/refbuf_loop.png]
    python3 -m tapir.plots ratio   --results FILE[,FILE] [--out doc/plots/ratio_search.png]
    python3 -m tapir.plots trim    --records FILE[,FILE] [--out doc/plots/trim_spread.png]
    python3 -m tapir.plots rs      --values FILE[,FILE] --made-by CMD --rs 20k
                                   [--out doc/plots/mux16_source_impedance.png]

convert_tt.png: the eight conversions of the convert bench at tt: REFOUT over the
run (the DAC's trials kick it and it settles within each half clock), and each
code, with its distance from the ideal code for the buffered reference; from a
whole sign-off run.
startup.png (make startup-plot): the powerup bench at tt, one run a temperature
(DIR holds one folder a run): VDD, POR_N and REFOUT over the 10 us ramp and the
32-clock wait, REFOUT's distance from its value at the first sampling instant, and
the first code against its ideal code.
refbuf_loop.png (make loop-plot): the reference buffer's loop gain T (magnitude and
phase) from bench refbuf_loop's refbuf_loop_ac.raw at each corner in DIR, with the
unity-gain frequency and phase margin, checked against the pm_deg that the run printed.
ratio_search.png (make ratio-search): the thermistor input's fractional code x at
each bench reference, less x at 0.9 V, per corner, from tapir.ratio_search's results.
trim_spread.png (make trim-record): the whole channel's errors against the external
reference in each mismatch sample, untrimmed and trimmed, from tapir.trim_record's JSON
records (one a corner).
mux16_source_impedance.png (runs/mux16_source_impedance.md): the sixteen-channel
configuration's crosstalk and leakage rows against the source impedance, one line a
corner, from the spec/values.csv that `signoff sim ... --at rs=...` left, with the
rows' 0.25 LSB and the impedance that the datasheet states.
Each figure carries a footer naming the run (command, date, commit) and the netlists
(schematic, and the DAC core's view read from the run). Generated files: their make
targets write them; rerun those to renew them. Needs matplotlib.
"""

import argparse
import json
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from tapir import measure, results
from tapir.raw import RawError, read_ac_raw, read_raw

SIZE = (6.4, 4.0)     # inches, at DPI: 640 x 400 pixels
DPI = 100


def convert_plot(raw_path, out_path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = read_raw(raw_path)
    convs = measure.conversions(run, prefix="xtop.")
    vins = measure.inputs(run)
    rows = measure.convert_errors(convs, vins)
    t = run["time"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    a1.plot(t, run["v(refout)"] * 1e3, lw=0.8)
    a1.set_xlabel("time (us)")
    a1.set_ylabel("REFOUT (mV)")
    a1.set_ylim(880, 920)
    a1.set_title(f"convert bench, {label}")
    for c in convs:
        a1.axvline(c.t_sample * 1e6, color="0.8", lw=0.5)
    names = [f"IN{ch}\n{vins[ch] * 1e3:.0f} mV" for ch, _, _, _ in rows]
    a2.plot(names, [code - ideal for _, code, ideal, _ in rows], "o")
    for k, (_, code, _, _) in enumerate(rows):
        a2.annotate(str(code), (k, code - rows[k][2]), textcoords="offset points",
                    xytext=(0, 6), ha="center", fontsize=7)
    a2.axhline(2, color="r", lw=0.8, ls="--")
    a2.axhline(-2, color="r", lw=0.8, ls="--")
    a2.set_ylim(-2.5, 2.5)
    a2.set_ylabel("code - ideal (LSB)")
    fig.tight_layout()
    fig.savefig(out_path, dpi=80)
    plt.close(fig)


class PlotError(Exception):
    """A run that can't give its figure: no run folder, a disagreeing figure."""


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _run_date(paths):
    """The date of the newest of the run's files (UTC)."""
    t = max(Path(p).stat().st_mtime for p in paths)
    return datetime.fromtimestamp(t, timezone.utc).strftime("%Y-%m-%d")


def _footer(fig, made_by, date, commit, netlists):
    fig.text(0.01, 0.005, f"{made_by}\n{date}, commit {commit}; {netlists}",
             fontsize=6, color="0.35", va="bottom", ha="left")


def _run_dirs(runs, raw_name):
    """The run folders under runs (one a corner or parameter set) that hold raw_name."""
    dirs = sorted(d for d in Path(runs).iterdir() if (d / raw_name).is_file()) \
        if Path(runs).is_dir() else []
    if not dirs:
        raise PlotError(f"{runs}: no run folder holds {raw_name}")
    return dirs


def _netlists(runs):
    """'schematic' with the DAC core's view read from the cells of the runs."""
    spec = Path(runs).parent
    return results.source_label("schematic", results.dac_core_view(spec, Path(runs).name))


def _temp_of(run_dir):
    """The temperature of a run, from the .temp line of its deck."""
    m = re.search(r"^\.temp\s+(\S+)", (run_dir / "run.sp").read_text(), re.M)
    if not m:
        raise PlotError(f"{run_dir}/run.sp: no .temp line")
    return float(m.group(1))


def startup_plot(runs, out_path, made_by):
    """VDD, POR_N and REFOUT through the ramp and the wait, one run a temperature."""
    plt = _pyplot()
    dirs = sorted(_run_dirs(runs, "powerup.raw"), key=_temp_of)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                 gridspec_kw={"height_ratios": [3, 2]})
    colors = {-40.0: "tab:blue", 25.0: "tab:green", 85.0: "tab:red"}
    notes = []
    for d in dirs:
        temp = _temp_of(d)
        run = read_raw(d / "powerup.raw")
        first = measure.measure_powerup(run)
        c = measure.conversions(run, prefix="xtop.")[0]
        t = run["time"] * 1e6
        col = colors.get(temp, None)
        a1.plot(t, run["v(vdd)"], color=col, lw=0.9, label=f"VDD, {temp:.0f} C")
        a1.plot(t, run["v(por_n)"], color=col, lw=0.9, ls="--", label=f"POR_N, {temp:.0f} C")
        a1.plot(t, run["v(refout)"], color=col, lw=0.9, ls=":", label=f"REFOUT, {temp:.0f} C")
        lsb = c.vrefb / 1024
        a2.plot(t, (run["v(refout)"] - c.vrefb) / lsb, color=col, lw=0.8)
        a2.axvline(c.t_sample * 1e6, color=col, lw=0.6, ls="--")
        rel = measure._por_rises(run)
        rel_txt = f"release {rel[0][1]:.3f} V at {rel[0][0] * 1e6:.2f} us; " if rel else ""
        notes.append(f"{temp:.0f} C: {rel_txt}first code {first['first_code']}, "
                     f"ideal {first['first_ideal']} (VALID at {first['first_valid_us']:.1f} us)")
    a1.set_ylabel("V")
    a1.set_ylim(-0.05, 2.05)
    a1.legend(fontsize=5.5, ncol=3, loc="upper left", frameon=False)
    a1.set_title("powerup bench, tt process and supply: 10 us ramp, 32-clock wait, first conversion",
                 fontsize=8)
    a1.text(0.99, 0.03, "\n".join(notes), transform=a1.transAxes, fontsize=6, ha="right", va="bottom")
    a2.axhline(0.25, color="0.5", lw=0.6)
    a2.axhline(-0.25, color="0.5", lw=0.6)
    a2.set_ylim(-2, 2)
    a2.set_ylabel("REFOUT - VREFB\n(LSB of VREFB/1024)", fontsize=7)
    a2.set_xlabel("time (us); dashed: first sampling instant, VREFB = REFOUT there", fontsize=7)
    for a in (a1, a2):
        a.tick_params(labelsize=7)
    _footer(fig, made_by, _run_date([d / "powerup.raw" for d in dirs]), _commit(), _netlists(runs))
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out_path, dpi=DPI)
    plt.close(fig)


def _printed(run_dir, name):
    """A figure that the deck printed (name = number) in its run.log."""
    m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", (run_dir / "run.log").read_text(), re.M)
    if len(m) != 1:
        raise PlotError(f"{run_dir}/run.log: {len(m)} lines of {name}")
    return float(m[0])


def loop_plot(runs, out_path, made_by):
    """Loop gain magnitude and phase at each corner, UGF and phase margin marked."""
    plt = _pyplot()
    dirs = _run_dirs(runs, "refbuf_loop_ac.raw")
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    dirs.sort(key=lambda d: (order.get(d.name, 9), d.name))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for d in dirs:
        ac = read_ac_raw(d / "refbuf_loop_ac.raw")
        f, t = ac["frequency"], ac["tl"]
        gain, ugf, pm = measure.loop_margins(f, t)
        printed = _printed(d, "pm_deg")
        if abs(printed - pm) > 0.5:
            raise PlotError(f"{d}: phase margin {pm:.2f} deg from the raw file, {printed:.2f} printed")
        line, = a1.semilogx(f, 20 * np.log10(np.abs(t)), lw=0.9,
                            label=f"{d.name}: {gain:.1f} dB, UGF {ugf / 1e6:.2f} MHz, PM {pm:.1f} deg")
        ph = np.degrees(np.unwrap(np.angle(t)))
        a2.semilogx(f, ph, lw=0.9, color=line.get_color())
        a1.plot([ugf], [0], "o", ms=3, color=line.get_color())
        a2.plot([ugf], [pm - 180], "o", ms=3, color=line.get_color())
    a1.axhline(0, color="0.5", lw=0.6)
    a1.set_ylabel("|T| (dB)", fontsize=8)
    a1.set_ylim(-60, 110)
    a1.legend(fontsize=6, loc="lower left", frameon=False)
    a1.set_title("refbuf_loop: loop gain of tapir_refbuf with 20 pF, divider, DAC and comparator",
                 fontsize=8)
    a2.axhline(-180, color="0.5", lw=0.6)
    a2.set_ylabel("phase of T (deg)", fontsize=8)
    a2.set_ylim(-270, 10)
    a2.set_yticks([-270, -180, -90, 0])
    a2.set_xlabel("frequency (Hz)", fontsize=8)
    for a in (a1, a2):
        a.tick_params(labelsize=7)
        a.grid(True, which="major", lw=0.3, color="0.85")
    _footer(fig, made_by, _run_date([d / "refbuf_loop_ac.raw" for d in dirs]), _commit(),
            _netlists(runs))
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out_path, dpi=DPI)
    plt.close(fig)


def ratio_plot(results_path, out_path):
    """x(VREF) - x(0.9 V) at each corner, with the search's +-1/64 LSB resolution.
    results_path: one results.json, or several with commas between them (searches of
    other corners run side by side), whose corners are plotted together."""
    plt = _pyplot()
    parts = [json.loads(Path(f).read_text()) for f in results_path.split(",")]
    res = dict(parts[0], corners=[c for r in parts for c in r["corners"]])
    if len({r["commit"] for r in parts}) != 1:
        raise PlotError(f"{results_path}: the searches ran on different commits")
    res["command"] = "; ".join(r["command"] for r in parts)
    fig, ax = plt.subplots(figsize=SIZE)
    width = 0.0045
    for n, c in enumerate(res["corners"]):
        rows = sorted(c["rows"].values(), key=lambda r: r["vref"])
        if [r["vref"] for r in rows] != [0.855, 0.9, 0.945]:
            raise PlotError(f"{results_path}: corner {c.get('corner')} has references "
                            f"{[r['vref'] for r in rows]}, not 0.855, 0.9 and 0.945 V")
        v = np.array([r["vref"] for r in rows]) + (n - 1) * width
        sh = np.array([r["shift"] for r in rows])
        ax.errorbar(v, sh, yerr=2 / 64 * np.ones_like(sh), fmt="o-", ms=3, capsize=2, lw=0.8,
                    label=f"{c['corner']}: code {rows[1]['code_at_zero']}, transition {c['k']}, "
                          f"x(0.9 V) = {rows[1]['x']:.3f}; largest shift {c['shift_lsb']:.3f} LSB")
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_xticks([0.855, 0.9, 0.945])
    ax.set_xlabel("bench reference VREF (V)", fontsize=8)
    ax.set_ylabel("x(VREF) - x(0.9 V) (LSB of REFOUT/1024)", fontsize=8)
    lim = max(0.25, 1.3 * max(abs(r["shift"]) for c in res["corners"] for r in c["rows"].values()) + 2 / 64)
    ax.set_ylim(-lim, lim)
    ax.legend(fontsize=6, loc="upper left", frameon=False)
    ax.set_title("ratio_search: the thermistor input's fractional code against the reference "
                 "(bars: +-1/32 LSB, two readings of 1/64)", fontsize=7.5)
    ax.tick_params(labelsize=7)
    _footer(fig, "make ratio-search: " + res["command"], res["date"][:10], res["commit"],
            "schematic, extracted DAC core")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out_path, dpi=DPI)
    plt.close(fig)


def trim_plot(records, out_path):
    """Each sample's eight errors (code - floor(1024 VIN / VREF)), untrimmed and trimmed,
    one panel a corner, from tapir.trim_record's JSON records."""
    plt = _pyplot()
    recs = [json.loads(Path(f).read_text()) for f in records.split(",")]
    fig, axes = plt.subplots(1, len(recs), figsize=SIZE, sharey=True, squeeze=False)
    lim = 1
    for ax, rec in zip(axes[0], recs):
        samples = rec["samples"]
        if not samples:
            raise PlotError(f"{rec.get('corner')}: no samples")
        for n, (key, colour, dx) in enumerate((("untrimmed", "tab:red", -0.15),
                                               ("trimmed", "tab:blue", 0.15))):
            xs, ys = [], []
            for i, s in enumerate(samples):
                errs = list(s[key]["errors"].values())
                xs += [i + 1 + dx] * len(errs)
                ys += errs
            lim = max(lim, max(abs(y) for y in ys))
            worst = max(s[key]["worst_lsb"] for s in samples)
            ax.plot(xs, ys, "o", ms=2.2, color=colour, alpha=0.6,
                    label=f"{key}: sigma {np.std(ys):.2f} LSB, worst {worst} LSB")
        ax.axhline(0, color="0.5", lw=0.6)
        ax.set_title(f"{rec['corner']}: {len(samples)} samples, eight inputs each", fontsize=8)
        ax.set_xlabel("mismatch sample (seed)", fontsize=8)
        ax.legend(fontsize=6, loc="upper left", frameon=False)
        ax.tick_params(labelsize=7)
    axes[0][0].set_ylabel("code - floor(1024 VIN / VREF) (LSB)", fontsize=8)
    axes[0][0].set_ylim(-lim - 1, lim + 1.5)
    made = "; ".join(r["command"] for r in recs)
    _footer(fig, "make trim-record: " + made, datetime.now(timezone.utc).strftime("%Y-%m-%d"),
            _commit(), "whole channel: schematic blocks, extracted DAC core")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out_path, dpi=DPI)
    plt.close(fig)


def _ohms(text):
    """10k -> 10000.0, 1meg -> 1e6, 50 -> 50.0."""
    m = re.fullmatch(r"([0-9.]+)(meg|k)?", text.strip().lower())
    if not m:
        raise PlotError(f"{text!r} is not a resistance")
    return float(m.group(1)) * {"meg": 1e6, "k": 1e3, None: 1.0}[m.group(2)]


def rs_plot(values, out_path, made_by, rs_stated, commit=None):
    """Rows crosstalk and leakage against rs, one line a corner, from signoff's
    spec/values.csv files (where = 'CORNER rs=R')."""
    import csv
    plt = _pyplot()
    series = {}
    netlists = set()
    files = values.split(",")
    for f in files:
        with open(f, newline="") as fh:
            for r in csv.DictReader(fh):
                if r["row"] not in ("crosstalk", "leakage"):
                    continue
                m = re.fullmatch(r"(\S+) rs=(\S+)", r["where"])
                if not m:
                    raise PlotError(f"{f}: {r['where']!r} names no rs")
                series.setdefault(r["row"], {}).setdefault(m.group(1), []).append(
                    (_ohms(m.group(2)), float(r["value"])))
                netlists.add(r["netlist"])
    if set(series) != {"crosstalk", "leakage"}:
        raise PlotError(f"{values}: rows crosstalk and leakage are not both there")
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, row in zip(axes, ("crosstalk", "leakage")):
        for corner, pts in sorted(series[row].items()):
            pts.sort()
            ax.loglog([p[0] / 1e3 for p in pts], [max(p[1], 1e-4) for p in pts], "o-",
                      ms=3, lw=1, label=corner)
        ax.axhline(0.25, color="tab:red", lw=0.8, ls="--", label="row: 0.25 LSB")
        ax.axvline(_ohms(rs_stated) / 1e3, color="0.4", lw=0.8, ls=":",
                   label=f"stated: {rs_stated}ohm")
        ax.set_title({"crosstalk": "crosstalk: after a full-scale neighbour, 2.5 us tracking",
                      "leakage": "leakage of the off gates and the DAC, DC"}[row], fontsize=8)
        ax.set_xlabel("source impedance R_S (kohm)", fontsize=8)
        ax.legend(fontsize=6, frameon=False, loc="upper left")
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("|error| (LSB of 0.9 V/1024; 1e-4 where below)", fontsize=8)
    _footer(fig, made_by, _run_date(files), commit or _commit(), ", ".join(sorted(netlists)))
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out_path, dpi=DPI)
    plt.close(fig)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0].startswith("-"):
        argv.insert(0, "convert")
    ap = argparse.ArgumentParser(prog="python3 -m tapir.plots")
    sub = ap.add_subparsers(dest="plot", required=True)
    cv = sub.add_parser("convert", help="convert_tt.png from a whole sign-off run")
    cv.add_argument("--spec", default="build/signoff/tapir/spec")
    cv.add_argument("--out", default="doc/plots")
    cv.add_argument("--label", help="title after the bench's name (default: tt and the netlists, "
                    "with the DAC core's view read from the run)")
    for name, default in (("startup", "doc/plots/startup.png"), ("loop", "doc/plots/refbuf_loop.png")):
        sp = sub.add_parser(name)
        sp.add_argument("--runs", required=True, help="the bench's folder of run folders")
        sp.add_argument("--made-by", required=True, help="the command that made the runs")
        sp.add_argument("--out", default=default)
    rp = sub.add_parser("ratio")
    rp.add_argument("--results", default="build/ratio_search/results.json",
                    help="results.json of tapir.ratio_search; several with commas between them")
    rp.add_argument("--out", default="doc/plots/ratio_search.png")
    tp = sub.add_parser("trim")
    tp.add_argument("--records", default="runs/trim_channel_tt.json,runs/trim_channel_ff_hot.json",
                    help="tapir.trim_record's JSON records, with commas between them")
    tp.add_argument("--out", default="doc/plots/trim_spread.png")
    rs = sub.add_parser("rs")
    rs.add_argument("--values", required=True,
                    help="spec/values.csv of the sweeps, with commas between them")
    rs.add_argument("--made-by", required=True, help="the commands that made the runs")
    rs.add_argument("--rs", required=True, help="the source impedance that the datasheet states")
    rs.add_argument("--commit", help="the commit that the runs ran on (default: this one)")
    rs.add_argument("--out", default="doc/plots/mux16_source_impedance.png")
    args = ap.parse_args(argv)
    try:
        if args.plot == "convert":
            Path(args.out).mkdir(parents=True, exist_ok=True)
            label = args.label
            if label is None:
                view = results.dac_core_view(args.spec, "convert")
                label = "tt, " + results.source_label("schematic", view)
            convert_plot(Path(args.spec) / "convert/tt/convert.raw",
                         Path(args.out) / "convert_tt.png", label)
        elif args.plot == "startup":
            startup_plot(args.runs, args.out, args.made_by)
        elif args.plot == "loop":
            loop_plot(args.runs, args.out, args.made_by)
        elif args.plot == "trim":
            trim_plot(args.records, args.out)
        elif args.plot == "rs":
            rs_plot(args.values, args.out, args.made_by, args.rs, args.commit)
        else:
            ratio_plot(args.results, args.out)
    except (RawError, measure.MeasureError, results.ResultsError, PlotError, OSError,
            ValueError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
