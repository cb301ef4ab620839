"""Measurements of the whole-circuit benches, from the raw files they write.

    python3 -m tapir.measure convert       [--raw FILE]   err_lsb, idd_ua, one line per code
    python3 -m tapir.measure convert16     [--raw FILE]   the same for the 16-channel channel
    python3 -m tapir.measure ratiometric   [--raw FILE]   shift_lsb
    python3 -m tapir.measure powerup       [--raw FILE]   first_err_lsb
    python3 -m tapir.measure brownout      [--raw FILE]   codes at the low level, high_count, high_err_lsb
    python3 -m tapir.measure ratio_search  [--raw FILE]   x_kK for each code transition K bracketed

Run by signoff as a bench's post script: the raw file is $SIGNOFF_DIR/BENCH.raw, and
every figure is printed as 'name = number'. A missing or garbled input raises an error
and exits non-zero; it never reads as zero.

Definitions (architecture 3):
  code        the logic's DATA[9:0], read at the middle of each VALID pulse;
              its channel is the enable EN[k] high at its sampling instant, or with
              sixteen channels the address MSEL[3:0] there, while MEN is high
  VREFB       REFOUT at the conversion's sampling instant, the fall of RST_TOP
  ideal code  floor(1024 * VIN / VREFB), clipped to 0..1023
  error       |code - ideal code| in LSB
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tapir.raw import RawError, read_raw

BITS = 10
FULL = 1 << BITS


class MeasureError(Exception):
    """A run that can't be measured: a missing vector, no conversion, a bad level."""


@dataclass
class Conversion:
    t_valid: float    # rise of VALID
    t_sample: float   # the fall of RST_TOP that began it
    chan: int
    code: int
    vrefb: float      # REFOUT at the sampling instant


def ideal_code(vin, vrefb):
    """floor(1024 * VIN / VREFB), clipped to the code range."""
    if not vrefb > 0:
        raise MeasureError(f"reference {vrefb} V is not positive")
    return int(min(FULL - 1, max(0, math.floor(FULL * vin / vrefb))))


def _vec(run, name):
    try:
        return run[name.lower()]
    except KeyError:
        raise MeasureError(f"the run has no vector {name}") from None


def _crossings(t, v, level, rising):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        frac = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return out


def _at(t, v, when):
    return float(np.interp(when, t, v))


def _channel_8(lines, t, ts, level):
    """The one enable EN[k] high at the sampling instant ts; lines = [EN0..EN7]."""
    on = [k for k, e in enumerate(lines) if _at(t, e, ts) > level]
    if len(on) != 1:
        raise MeasureError(f"{len(on)} enables high at the sampling instant {ts:.3e} s")
    return on[0]


def _channel_16(lines, t, ts, level):
    """The address MSEL[3:0] at the sampling instant ts, where MEN must be high;
    lines = [MEN, MSEL3..MSEL0]."""
    if not _at(t, lines[0], ts) > level:
        raise MeasureError(f"MEN low at the sampling instant {ts:.3e} s: no channel on")
    chan = 0
    for m in lines[1:]:
        chan = (chan << 1) | int(_at(t, m, ts) > level)
    return chan


def conversions(run, prefix="", nch=8):
    """Every conversion of a run: code, channel, sampling instant and VREFB.

    run maps lower-cased vector names to arrays; the bench saves time, v(vdd),
    v(refout), v(valid), v(d9)..v(d0), and under the instance path prefix (e.g.
    'xtop.') v(rst_top) and the multiplexer's lines: v(en0)..v(en7) with nch = 8,
    v(men) and v(msel3)..v(msel0) with nch = 16. The channel is the one enable that
    is high at the sampling instant, or the address there while MEN is high.
    """
    if nch not in (8, 16):
        raise ValueError(f"nch must be 8 or 16, not {nch!r}")
    t = _vec(run, "time")
    if len(t) < 2 or not np.all(np.diff(t) >= 0):
        raise MeasureError("the time vector is too short or not increasing")
    vdd = _vec(run, "v(vdd)")
    level = lambda when: 0.5 * _at(t, vdd, when)
    valid = _vec(run, "v(valid)")
    rst_top = _vec(run, f"v({prefix}rst_top)")
    refout = _vec(run, "v(refout)")
    bits = [_vec(run, f"v(d{k})") for k in range(BITS - 1, -1, -1)]
    if nch == 16:
        channel = _channel_16
        lines = [_vec(run, f"v({prefix}{n})") for n in ("men", "msel3", "msel2", "msel1", "msel0")]
    else:
        channel = _channel_8
        lines = [_vec(run, f"v({prefix}en{k})") for k in range(8)]
    half = 0.5 * float(np.max(vdd))
    rises = _crossings(t, valid, half, True)
    falls = _crossings(t, valid, half, False)
    samples = _crossings(t, rst_top, half, False)
    out = []
    for r in rises:
        after = [f for f in falls if f > r]
        if not after:
            break                     # the run ended inside this pulse
        mid = 0.5 * (r + after[0])
        before = [s for s in samples if s < r]
        if not before:
            raise MeasureError(f"VALID at {r:.3e} s has no sampling instant before it")
        lv = level(mid)
        code = 0
        for b in bits:
            code = (code << 1) | int(_at(t, b, mid) > lv)
        ts = before[-1]
        chan = channel(lines, t, ts, level(ts))
        out.append(Conversion(r, before[-1], chan, code, _at(t, refout, before[-1])))
    return out


def convert_errors(convs, vin_of_chan):
    """(chan, code, ideal, error) for each conversion; vin_of_chan maps channel to VIN."""
    rows = []
    for c in convs:
        if c.chan not in vin_of_chan:
            raise MeasureError(f"a conversion of channel {c.chan}, which has no input")
        ideal = ideal_code(vin_of_chan[c.chan], c.vrefb)
        rows.append((c.chan, c.code, ideal, abs(c.code - ideal)))
    return rows


def worst(values, sense):
    """The worst of several results (corners, samples): 'max' for a figure bounded
    above, 'min' for one bounded below. The order given does not matter."""
    vals = [float(v) for v in values]
    if not vals:
        raise MeasureError("no values to take the worst of")
    if any(math.isnan(v) for v in vals):
        raise MeasureError("a value is NaN")
    if sense == "max":
        return max(vals)
    if sense == "min":
        return min(vals)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


def supply_current_ua(run, t0, t1, source="i(vvdd)"):
    """Average current drawn from the supply source between t0 and t1, in uA."""
    t = _vec(run, "time")
    i = -_vec(run, source)                # a source's current is into its + node
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.3e}..{t1:.3e} s is outside the run")
    sel = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    ii = np.concatenate(([_at(t, i, t0)], i[sel], [_at(t, i, t1)]))
    return float(np.trapezoid(ii, tt) / (t1 - t0) * 1e6)


def inputs(run, n=8):
    """VIN of each channel: the DC source node sK behind its 10 kohm."""
    return {k: float(np.median(_vec(run, f"v(s{k})"))) for k in range(n) if f"v(s{k})" in run}


def measure_convert(run, nch=8):
    """The first conversion of each channel against floor(1024 VIN / VREFB), VREFB the
    buffered reference at its sampling instant: each code and ideal code, err_lsb (the
    largest distance), idd_ua (the supply current over the conversions) and vrefb_v.
    Every channel with an input must have converted."""
    convs = conversions(run, prefix="xtop.", nch=nch)
    vins = inputs(run, n=nch)
    seen = {}
    for c in convs:                       # the first conversion of each channel
        seen.setdefault(c.chan, c)
    if sorted(seen) != sorted(vins):
        raise MeasureError(f"converted channels {sorted(seen)}, inputs {sorted(vins)}")
    rows = convert_errors([seen[k] for k in sorted(seen)], vins)
    first = min(c.t_sample for c in seen.values())
    last = max(c.t_valid for c in seen.values())
    lines = {}
    for chan, code, ideal, _ in rows:
        lines[f"code_ch{chan}"] = code
        lines[f"ideal_ch{chan}"] = ideal
    lines["err_lsb"] = max(r[3] for r in rows)
    lines["idd_ua"] = supply_current_ua(run, first, last)
    lines["vrefb_v"] = float(np.mean([c.vrefb for c in seen.values()]))
    return lines


def measure_ratiometric(run, tol=1e-3):
    """Code of the held channel at each level of the bench reference, each taken
    from the last conversion whose whole span saw that level settled. The first
    settled level is the nominal one; the bench steps to two others."""
    convs = conversions(run, prefix="xtop.")
    t = _vec(run, "time")
    vref = _vec(run, "v(vrefsrc)")
    by_level = {}
    nominal = None
    for c in convs:
        span = (t >= c.t_sample - 2e-6) & (t <= c.t_valid)
        lo, hi = float(np.min(vref[span])), float(np.max(vref[span]))
        if hi - lo > tol:
            continue
        level = round(0.5 * (lo + hi), 3)
        by_level[level] = c
        if nominal is None:
            nominal = level
    if len(by_level) != 3:
        raise MeasureError(f"settled conversions at {sorted(by_level)} V, three levels needed")
    levels = sorted(by_level)
    out = {f"code_{lv * 1000:.0f}mv": by_level[lv].code for lv in levels}
    out["shift_lsb"] = max(abs(by_level[lv].code - by_level[nominal].code) for lv in levels)
    return out


def measure_powerup(run):
    convs = conversions(run, prefix="xtop.")
    if not convs:
        raise MeasureError("no conversion finished in the run")
    c = convs[0]
    vins = inputs(run)
    if c.chan not in vins:
        raise MeasureError(f"the first conversion is of channel {c.chan}, which has no input")
    ideal = ideal_code(vins[c.chan], c.vrefb)
    return {"first_code": c.code, "first_ideal": ideal,
            "first_err_lsb": abs(c.code - ideal), "first_valid_us": c.t_valid * 1e6}


def _por_rises(run):
    """Times and supply levels at which POR_N rises through VDD/2, once VDD > 0.3 V."""
    t = _vec(run, "time")
    vdd = _vec(run, "v(vdd)")
    d = _vec(run, "v(por_n)") - 0.5 * vdd
    rises = [(tr, _at(t, vdd, tr)) for tr in _crossings(t, d, 0.0, True)]
    return [(tr, v) for tr, v in rises if v > 0.3]


def measure_brownout(run, settle=2.5e-6, tol=0.01):
    """The brownout bench: the held channel's codes while VDD stays at the deck's static
    level (v(plow)) and after it has reached its final level (the largest VDD of the run).

    A conversion counts at a level when VDD is within tol of it from settle before its
    sampling instant to its VALID; conversions that span the step are counted apart.
    The codes at the low level are printed, not judged; after the step the run must hold
    at least one result, each compared with floor(1024 * VIN / VREFB)."""
    t = _vec(run, "time")
    vdd = _vec(run, "v(vdd)")
    vlow = float(np.median(_vec(run, "v(plow)")))
    vhigh = float(np.max(vdd))
    if not 0.3 < vlow < vhigh - tol:
        raise MeasureError(f"static level {vlow} V is not below the final level {vhigh} V")
    convs = conversions(run, prefix="xtop.")
    vins = inputs(run)

    def at_level(c, level):
        span = (t >= c.t_sample - settle) & (t <= c.t_valid)
        return bool(np.any(span)) and float(np.max(np.abs(vdd[span] - level))) <= tol

    low = [c for c in convs if at_level(c, vlow)]
    high = [c for c in convs if at_level(c, vhigh)]
    step = [c for c in convs if c not in low and c not in high]
    out = {"vlow_v": vlow, "vhigh_v": vhigh}
    rises = _por_rises(run)
    out["releases"] = len(rises)
    if rises:
        out["release_v"] = rises[0][1]
    out["low_count"] = len(low)
    for i, c in enumerate(low, 1):
        out[f"low_code_{i}"] = c.code
    if low:
        out["low_vrefb_v"] = low[-1].vrefb
    out["step_count"] = len(step)
    for i, c in enumerate(step, 1):
        out[f"step_code_{i}"] = c.code
    out["high_count"] = len(high)
    if not high:
        raise MeasureError(f"no result after VDD reached {vhigh:.3f} V: the channel hangs")
    rows = convert_errors(high, vins)
    for i, (_, code, ideal, _) in enumerate(rows, 1):
        out[f"high_code_{i}"] = code
    out["high_ideal"] = rows[-1][2]
    out["high_err_lsb"] = max(r[3] for r in rows)
    out["high_first_valid_us"] = high[0].t_valid * 1e6
    return out


def loop_margins(freq, t):
    """DC gain, unity-gain frequency and phase margin of a loop gain T(f).

    freq rising (Hz), t complex, in the sense of the refbuf_loop bench: the loop closes
    as 1 + T, so T is positive and real at low frequency. The gain is |T| at the first
    frequency in dB; the unity-gain frequency is the first fall of |T| through 0 dB,
    interpolated in dB against log f; the phase margin is 180 + the phase of T there
    (degrees, unwrapped from the first frequency). Returns (dc_gain_db, ugf_hz, pm_deg)."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 2 or len(f) != len(t) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("the frequency vector is too short, not positive or not rising")
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 90:
        raise MeasureError(f"the loop gain's phase at {f[0]:.3g} Hz is {ph[0]:.0f} degrees: "
                           "not a negative-feedback loop gain (its sign is swapped)")
    if db[0] <= 0:
        raise MeasureError(f"the loop gain at {f[0]:.3g} Hz is {db[0]:.1f} dB, below unity")
    below = np.nonzero(db <= 0)[0]
    if not len(below):
        raise MeasureError("the loop gain stays above unity over the whole sweep")
    i = below[0]
    lf = np.log10(f)
    frac = db[i - 1] / (db[i - 1] - db[i])
    ugf = 10 ** (lf[i - 1] + frac * (lf[i] - lf[i - 1]))
    ph_u = ph[i - 1] + frac * (ph[i] - ph[i - 1])
    return float(db[0]), float(ugf), float(180 + ph_u)


def staircase_levels(t, voff, min_len=1e-6, tol=1e-7):
    """The plateaus of a staircase source's waveform: (t_start, t_end, value) of each
    stretch at least min_len long over which it stays within tol, in time order."""
    out = []
    i = 0
    n = len(t)
    while i < n:
        j = i
        while j + 1 < n and abs(voff[j + 1] - voff[i]) <= tol:
            j += 1
        if t[j] - t[i] >= min_len:
            out.append((float(t[i]), float(t[j]), float(np.median(voff[i:j + 1]))))
        i = j + 1
    return out


@dataclass
class SearchPoint:
    voff: float       # the staircase offset at the sampling instant (V)
    lsb: float        # REFOUT / 1024 at the sampling instant (V)
    code: int
    x_ideal: float    # 1024 * v(ntc) / REFOUT at the sampling instant: the undisturbed input


def search_points(run, settle=2.5e-6, tol=1e-7):
    """The ratio_search bench's conversions, one point a staircase level.

    The offset VOFF = v(in7s) - v(ntc) is read at each conversion's own sampling
    instant, and counts only when it stayed within tol from settle before that instant
    (the tracking window): a conversion that saw a step is left out. Every level of
    the staircase must hold at least one such conversion, or the run can't be read;
    where a level holds two (the deck's repeated first level), the later one is taken.
    Returns (points in level order, repeats that disagree with the point taken)."""
    convs = conversions(run, prefix="xtop.")
    if not convs:
        raise MeasureError("no conversion finished in the run")
    chans = {c.chan for c in convs}
    if len(chans) != 1:
        raise MeasureError(f"conversions of channels {sorted(chans)}, one held channel expected")
    t = _vec(run, "time")
    voff = _vec(run, "v(in7s)") - _vec(run, "v(ntc)")
    ntc = _vec(run, "v(ntc)")
    levels = staircase_levels(t, voff, tol=tol)
    if not levels:
        raise MeasureError("the offset source holds no level")
    by_level = {}
    for c in convs:
        span = (t >= c.t_sample - settle) & (t <= c.t_sample)
        if not np.any(span) or float(np.ptp(voff[span])) > tol:
            continue
        v = _at(t, voff, c.t_sample)
        k = int(np.argmin([abs(v - lv[2]) for lv in levels]))
        if abs(v - levels[k][2]) > tol:
            raise MeasureError(f"a settled offset of {v:.6e} V at {c.t_sample:.3e} s is no level")
        by_level.setdefault(k, []).append(c)
    missing = [k for k in range(len(levels)) if k not in by_level]
    if missing:
        raise MeasureError("staircase levels with no settled conversion: "
                           + ", ".join(f"{levels[k][2]:.6e} V from {levels[k][0]:.3e} s" for k in missing))
    points = []
    disagree = 0
    for k in range(len(levels)):
        cs = by_level[k]
        c = cs[-1]
        disagree += sum(1 for other in cs[:-1] if other.code != c.code)
        if not c.vrefb > 0:
            raise MeasureError(f"REFOUT {c.vrefb} V at {c.t_sample:.3e} s is not positive")
        points.append(SearchPoint(levels[k][2], c.vrefb / FULL, c.code,
                                  FULL * _at(t, ntc, c.t_sample) / c.vrefb))
    return points, disagree


def transition(points, k):
    """The offset at which the code reaches k, and the input's fractional code.

    The points are sorted by offset; n of them read a code below k. The transition
    lies between the n-th and the (n+1)-th offset (their midpoint: half a step of
    resolution); a monotonic staircase has all n below it, and the points on the
    wrong side are counted. x = k - VOFF*/LSB, with LSB = REFOUT/1024 at those two
    conversions: where the undisturbed input sits between codes.
    Returns (voff_star in V, x, bracket (lo, hi) in V, points on the wrong side)."""
    pts = sorted(points, key=lambda p: p.voff)
    n = sum(1 for p in pts if p.code < k)
    if n == 0 or n == len(pts):
        raise MeasureError(f"the staircase does not bracket the transition to code {k} "
                           f"(codes {pts[0].code} to {pts[-1].code})")
    lo, hi = pts[n - 1], pts[n]
    wrong = sum(1 for p in pts[:n] if p.code >= k) + sum(1 for p in pts[n:] if p.code < k)
    vstar = 0.5 * (lo.voff + hi.voff)
    lsb = 0.5 * (lo.lsb + hi.lsb)
    return vstar, k - vstar / lsb, (lo.voff, hi.voff), wrong


def measure_ratio_search(run):
    points, disagree = search_points(run)
    pts = sorted(points, key=lambda p: p.voff)
    if pts[-1].code < pts[0].code:
        raise MeasureError(f"the code falls from {pts[0].code} to {pts[-1].code} as the offset "
                           "rises: the offset's sign or the comparator's sense is swapped")
    lsb = float(np.mean([p.lsb for p in points]))
    out = {"levels": len(points), "repeat_disagree": disagree,
           "refout_v": lsb * FULL, "x_ideal": float(np.mean([p.x_ideal for p in points])),
           "start_lsb": pts[0].voff / lsb, "step_lsb": (pts[-1].voff - pts[0].voff) / (len(pts) - 1) / lsb,
           "code_first": pts[0].code, "code_last": pts[-1].code}
    for k in range(pts[0].code + 1, pts[-1].code + 1):
        vstar, x, (lo, hi), wrong = transition(points, k)
        out[f"voff_lsb_k{k}"] = vstar / lsb
        out[f"bracket_lo_lsb_k{k}"] = lo / lsb
        out[f"bracket_hi_lsb_k{k}"] = hi / lsb
        out[f"wrong_side_k{k}"] = wrong
        out[f"x_k{k}"] = x
    return out


def measure_convert16(run):
    """The convert16 bench: sixteen inputs, the channel's 16-channel variant."""
    return measure_convert(run, nch=16)


BENCHES = {"convert": measure_convert, "convert16": measure_convert16,
           "ratiometric": measure_ratiometric,
           "powerup": measure_powerup, "brownout": measure_brownout,
           "ratio_search": measure_ratio_search}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.measure")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/BENCH.raw)")
    args = ap.parse_args(argv)
    raw = args.raw
    if raw is None:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("error: no --raw and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        raw = Path(d) / f"{args.bench}.raw"
    try:
        figures = BENCHES[args.bench](read_raw(raw))
    except (RawError, MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
