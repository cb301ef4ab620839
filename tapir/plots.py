"""Plots for the README and datasheet, from a whole sign-off run (PNG, doc/plots/).

    python3 -m tapir.plots [--spec build/signoff/tapir/spec] [--out doc/plots]

convert_tt.png: the eight conversions of the convert bench at tt: REFOUT over the
run (the DAC's trials kick it and it settles within each half clock), and each
code, with its distance from the ideal code for the buffered reference.
Generated files: rerun this after a full run to renew them. Needs matplotlib.
"""

import argparse
import sys
from pathlib import Path

from tapir import measure, results
from tapir.raw import RawError, read_raw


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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.plots")
    ap.add_argument("--spec", default="build/signoff/tapir/spec")
    ap.add_argument("--out", default="doc/plots")
    ap.add_argument("--label", help="title after the bench's name (default: tt and the netlists, "
                    "with the DAC core's view read from the run)")
    args = ap.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        label = args.label
        if label is None:
            view = results.dac_core_view(args.spec, "convert")
            label = "tt, " + results.source_label("schematic", view)
        convert_plot(Path(args.spec) / "convert/tt/convert.raw",
                     Path(args.out) / "convert_tt.png", label)
    except (RawError, measure.MeasureError, results.ResultsError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
