"""The datasheet's model plots, from the runs of `make model-long` (PNG, doc/plots/).

    python3 -m tapir.model_plots [--runs build/signoff] [--out doc/plots]

Writes, from the tt run's model_long.npz (first mismatch seed; the DNL and INL
envelopes over all 30 seeds) and its model.json:
  model_transfer.png   code against input on a ramp, and its distance from the
                       ideal code floor(1024 VIN / REFOUT)
  model_dnl_inl.png    DNL and INL of seed 1, with the envelope of 30 seeds
  model_spectrum.png   the 4096-point SNDR record's spectrum (seed 1)
Every plot is the model's (tapir/model.py), its parameters from block runs at tt
on the schematic blocks and the drawn DAC core's extraction. Generated files:
rerun after `make model-long`. Needs matplotlib.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from tapir import model


def load(runs, corner="tt"):
    d = Path(runs) / f"model_long.{corner}" / "spec" / "model_long" / corner
    npz, js = d / "model_long.npz", d / "model.json"
    if not (npz.is_file() and js.is_file()):
        raise FileNotFoundError(f"{d}: no model_long.npz or model.json (make model-long)")
    return np.load(npz), json.loads(js.read_text())


def plots(runs, out, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data, rec = load(runs, corner)
    out = Path(out)
    label = f"model, {corner}, block runs and extracted DAC core"
    r0 = float(data["r0"])

    v, codes = data["ramp"], data["ramp_codes"]
    ideal = np.clip(np.floor(model.FULL * v / r0), 0, model.FULL - 1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a1.plot(v * 1e3, codes, lw=0.8)
    a1.set_ylabel("code")
    a1.set_title(f"transfer ({label})", fontsize=9)
    a2.plot(v * 1e3, codes - ideal, ".", ms=1)
    a2.set_ylabel("code - ideal (LSB)")
    a2.set_xlabel("input (mV), REFOUT = 900 mV")
    fig.tight_layout()
    fig.savefig(out / "model_transfer.png", dpi=100)
    plt.close(fig)

    k = np.arange(1, model.FULL - 1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a1.plot(k, data["dnl"], lw=0.6, label="seed 1")
    a1.plot(k, data["dnl_env"], lw=0.6, color="0.6", label="|DNL|, worst of 30 seeds")
    a1.set_ylabel("DNL (LSB)")
    a1.legend(fontsize=7, loc="lower right")
    a1.set_title(f"code density, 256 samples a code ({label})", fontsize=9)
    a2.plot(k, data["inl"], lw=0.6, label="seed 1")
    a2.plot(k, data["inl_env"], lw=0.6, color="0.6", label="|INL|, worst of 30 seeds")
    a2.set_ylabel("INL (LSB, end points)")
    a2.set_xlabel("code")
    a2.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "model_dnl_inl.png", dpi=100)
    plt.close(fig)

    rec_codes = np.asarray(data["sine_codes"], dtype=float)
    n = rec_codes.size
    spec = np.abs(np.fft.rfft(rec_codes - rec_codes.mean())) ** 2
    db = 10 * np.log10(spec / spec.max() + 1e-20)
    f = np.arange(spec.size) * rec["params"]["fsample"] / n / 1e3
    sndr = model.sndr_db(rec_codes, model.CYCLES)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(f[1:], db[1:], lw=0.5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dB from the signal")
    ax.set_ylim(-130, 5)
    ax.set_title(f"4096-point record, -0.5 dBFS at {f[model.CYCLES]:.1f} kHz, 100 kS/s: SNDR {sndr:.1f} dB\n"
                 f"({label}, seed 1)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "model_spectrum.png", dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.model_plots")
    ap.add_argument("--runs", default="build/signoff")
    ap.add_argument("--out", default="doc/plots")
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    try:
        plots(args.runs, args.out, args.corner)
    except (OSError, KeyError, model.ModelError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
