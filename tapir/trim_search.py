"""The trim search (command bench trim_search, architecture 10.1): one mismatch sample.

    python3 -m tapir.trim_search            one sample (the command bench; signoff runs it)
    python3 -m tapir.trim_search --record runs/trim_search_tt.md --runs DIR --corner tt
                                            the record of a `signoff sim ... --out DIR`

signoff runs it once for each corner and seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (the
corner's models, .temp, .param vdd and .option seed) and $SIGNOFF_NETLIST (the cells, the
DAC core extracted). benches/trim_trip.sp holds tapir_core in a conversion's timing; it is
loaded into one ngspice process for each condition and driven through ngspice's pipe mode:

  test floor  the corner's process at 1.8 V and 25 C (the header's .temp and vdd replaced,
              the seed and models kept), as the chip's test would trim it:
    T0        the untrimmed trip point (TC = 64, TG = 32), the VIN where the MSB decision
              turns, by bisection on VIN within VREFB/2 +- 6.4 mV (the trim's range);
    TC        the code that the nominal step predicts, then single decisions at
              VIN = VREFB/2 stepping the code by one until the decision turns; the trip
              points of the last two codes, each to 0.01 mV, and the nearer one kept (R23);
    TG        REFOUT - VREF at TG = 32 (operating point), the predicted code, then codes
              stepped by one until the two that bracket zero, and the nearer one kept (R24);
  corner      the corner's own supply and temperature with (tc, tg): the offset
              (trip - VREFB/2 to 0.01 mV, in a window about the 25 C residue) and the gain
              error 1024 (REFOUT - VREF)/VREF. Where the corner's supply and temperature
              are the floor's (tt), the floor's process serves.

Figures, in LSB of VREFB/1024 (the offset) and of VREF/1024 (the gain error):
  tc, tg, offset_untrimmed_lsb, offset_residue_25c_lsb, gain_untrimmed_lsb,
  gain_residue_25c_lsb, offset_trimmed_lsb, gain_trimmed_lsb, trim_out_of_range (0/1),
  offset_drift_lsb and gain_drift_lsb (trimmed less the 25 C residue, R23), decisions
  (transients run), seconds (the sample's wall time), spice_cpu_seconds (ngspice's CPU
  time). The TC search runs at TG = 32 and the TG search at the code that TC found: the
  offset's 25 C residue is at (tc, 32).
A code needed outside its range is a miss: the end code is kept, its residue printed, and
trim_out_of_range = 1, which the row trim_in_range fails on. A simulation that fails, a
latch that has not decided, or a search that does not converge exits non-zero.

The searches (find_trip, search_tc, search_tg) are pure functions over an injected
measurement (tests/test_trim_search.py); the ngspice layer below them is thin.
"""

import argparse
import math
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from tapir import blocks, model, model_bench, results

ROOT = blocks.ROOT
DECK = "benches/trim_trip.sp"

# the trims' interfaces (architecture 10.1)
TC_BITS, TC_MID = 7, 64          # TC6..TC0; 64 is no trim
TG_BITS, TG_MID = 6, 32          # TG5..TG0; 32 is no trim
TC_STEP_V = 0.088e-3             # nominal trip-point step at VIN (0.080 to 0.100 mV by design)
TG_STEP_V = 0.08e-3              # nominal REFOUT - VREF step (at most 0.1 mV)
MAX_WALK = 16                    # code steps after the predicted code before a search fails:
                                 # 64 steps at a slope 14 % off the nominal (0.1 for 0.088) is 9

# the test floor
FLOOR_VDD, FLOOR_TEMP = 1.8, 25.0

# VIN windows and resolutions of the trip searches (about VREFB/2)
T0_HALF_WINDOW = 6.4e-3          # the trim's range, -5.6 to +5.5 mV, at the steepest step
T0_RESOLUTION = 0.05e-3          # 8 decisions; enough to predict the code (half a step)
NARROW_WINDOW = 0.08e-3          # one side of VREFB/2, 3 decisions; the last two codes' trip
                                 # points lie a step (0.08 to 0.11 mV) apart about it, so the
                                 # nearer is inside and the other mostly: beyond, the window
                                 # moves on (1 + 3 decisions)
NARROW_RESOLUTION = 0.01e-3      # R23: the nearer of two codes to 0.01 mV
CORNER_HALF_WINDOW = 0.32e-3     # about the 25 C residue: +-0.36 LSB, twice the drift budget;
CORNER_RESOLUTION = 0.01e-3      # 6 decisions
SAME_HALF_WINDOW = 0.16e-3       # at the floor's own supply and temperature only TG has moved
                                 # since the 25 C residue: 5 decisions
MAX_SPAN = 50e-3                 # a trip point farther than this from VREFB/2 is a fault

# the deck's timing: a conversion's clock (625 ns at 100 kS/s); the transient starts ts
# before the sampling instant (the operating point is the tracking state)
TCLK = 625e-9
TS = 20e-9
TSTEP = 5e-9                     # the trip point as with 1 ns (tt, seed 1, TC = 64: within
                                 # 0.001 mV); a 20 or 50 ns largest step moved it 0.011, 0.007


class SearchError(Exception):
    """A search that did not converge, or a measurement that can't be made."""


class SpiceError(SearchError):
    """An ngspice run that failed or printed an error."""


# ------------------------------------------------------------------ the searches


@dataclass
class Trip:
    """A trip point: the VIN offset where the decision turns, bracketed by [lo, hi]."""
    lo: float
    hi: float

    @property
    def value(self):
        return (self.lo + self.hi) / 2


def find_trip(below, lo, hi, resolution, below_lo=None, below_hi=None, max_span=MAX_SPAN):
    """Bisection for the trip point of a decision that is monotonic in x.

    below(x) is True while x is below the trip point (CMP = 1: the MSB trial above VIN).
    The window [lo, hi] is assumed to hold the trip point; below_lo and below_hi are the
    decisions at its ends where they are already known (True at lo, False at hi for a
    window that holds it). An end that the bisection leans on and that was not known is
    checked at the end; if the trip point lies beyond it, the window moves by its width
    that way, up to max_span from zero. Returns a Trip whose width is <= resolution."""
    if not hi > lo or not resolution > 0:
        raise SearchError(f"bad window [{lo}, {hi}] or resolution {resolution}")
    if below_lo is False and below_hi is True:
        raise SearchError("the decision rises with x: not the comparator's sense")
    width = hi - lo
    while True:
        if below_lo is False:          # the trip point is below lo
            lo, hi, below_lo, below_hi = lo - width, lo, None, False
        elif below_hi is True:         # the trip point is above hi
            lo, hi, below_lo, below_hi = hi, hi + width, True, None
        if max(abs(lo), abs(hi)) > max_span + width:
            raise SearchError(f"no trip point within {max_span * 1e3:.1f} mV")
        a, b = lo, hi
        while b - a > resolution * (1 + 1e-9):
            mid = (a + b) / 2
            if below(mid):
                a = mid
            else:
                b = mid
        if a == lo and below_lo is None:
            below_lo = below(lo)
            if not below_lo:
                continue
        if b == hi and below_hi is None:
            below_hi = below(hi)
            if below_hi:
                continue
        return Trip(a, b)


@dataclass
class TrimResult:
    """The code kept, its residue, the codes tried and whether the range fell short."""
    code: int
    residue: float
    miss: bool = False
    steps: int = 0
    measured: dict = field(default_factory=dict)    # code -> residue (trip or gain)


def predict(untrimmed, step, mid, top):
    """The code that the nominal step predicts; None where it is outside 0..top."""
    c = mid - round(untrimmed / step)
    return c if 0 <= c <= top else None


def search_tc(t0, above, trip, step=TC_STEP_V, top=(1 << TC_BITS) - 1, mid=TC_MID,
              max_walk=MAX_WALK):
    """The offset trim's code.

    t0        the untrimmed trip point, VIN - VREFB/2 (V) at code mid;
    above(c)  the decision at VIN = VREFB/2 with code c: True when the trip point is
              above VREFB/2 (each step raises it);
    trip(c, is_above, miss=False) the trip point (V about VREFB/2) at code c, given the
              side that the decisions put it on; miss: an end code that the decisions
              left on that side, maybe far from VREFB/2.
    From the predicted code, the code steps by one until the decision turns; of the two
    codes on either side the one whose trip point is nearer VREFB/2 is kept (the lower on
    a tie). Reaching an end code with no turn is a miss: the end code and its residue.
    More than max_walk steps raises SearchError."""
    c = mid - round(t0 / step)
    c = min(max(c, 0), top)
    a = above(c)
    steps = 0
    while True:
        nxt = c - 1 if a else c + 1
        if not 0 <= nxt <= top:
            res = trip(c, a, miss=True)
            return TrimResult(c, res, miss=True, steps=steps, measured={c: res})
        steps += 1
        if steps > max_walk:
            raise SearchError(f"TC: the decision does not turn within {max_walk} codes "
                              f"of the predicted code")
        if above(nxt) != a:
            break
        c = nxt
    lo, hi = (nxt, c) if a else (c, nxt)
    r_lo, r_hi = trip(lo, False), trip(hi, True)
    code = lo if abs(r_lo) <= abs(r_hi) else hi
    return TrimResult(code, r_lo if code == lo else r_hi, steps=steps,
                      measured={lo: r_lo, hi: r_hi})


def search_tg(d0, gain, step=TG_STEP_V, top=(1 << TG_BITS) - 1, mid=TG_MID,
              max_walk=MAX_WALK):
    """The gain trim's code.

    d0        REFOUT - VREF (V) at code mid;
    gain(g)   REFOUT - VREF at code g (each step raises it).
    From the predicted code, the code steps by one until REFOUT - VREF changes sign; of
    the two codes that bracket zero the one nearer zero is kept (the lower on a tie). An
    end code with no change of sign is a miss. More than max_walk steps raises."""
    seen = {}

    def d(g):
        if g not in seen:
            seen[g] = gain(g)
        return seen[g]

    g = min(max(mid - round(d0 / step), 0), top)
    pos = d(g) > 0
    steps = 0
    while True:
        nxt = g - 1 if pos else g + 1
        if not 0 <= nxt <= top:
            return TrimResult(g, d(g), miss=True, steps=steps, measured=dict(seen))
        steps += 1
        if steps > max_walk:
            raise SearchError(f"TG: REFOUT - VREF keeps its sign over {max_walk} codes")
        if (d(nxt) > 0) != pos:
            break
        g = nxt
    lo, hi = (nxt, g) if pos else (g, nxt)
    code = lo if abs(d(lo)) <= abs(d(hi)) else hi
    return TrimResult(code, d(code), steps=steps, measured=dict(seen))


def bits(code, n):
    """The levels of a code's lines, MSB first."""
    if not 0 <= code < (1 << n):
        raise SearchError(f"code {code} is outside 0..{(1 << n) - 1}")
    return [(code >> k) & 1 for k in range(n - 1, -1, -1)]


# ------------------------------------------------------------------ ngspice


_PROMPT = re.compile(r"^ngspice \d+ -> (.*)$")
_VALUE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERRORS = ("error", "aborted", "simulation interrupted", "failed!", "timestep too small",
           "singular matrix", "no convergence")


def check_answer(text, lines, log="run.log"):
    """Raise SpiceError on any line of ngspice's answer to the command text that reads as
    an error; the prompt's echo of the command's own lines is not judged."""
    sent = {t.strip().lower() for t in text.splitlines()}
    before = ""
    for line in lines:
        m = _PROMPT.match(line)
        body = (m.group(1) if m else line).strip().lower()
        if m and body in sent:
            continue
        if any(e in body for e in _ERRORS):
            # the line before often names the cause ("Too many parameters for ...")
            cause = f"{before.strip()} / " if before.strip() else ""
            raise SpiceError(f"{cause}{line.strip()} (after {text!r}; see {log})")
        if body:
            before = line


def parse_values(lines):
    """{name: value} from the 'name = number' lines of an answer (meas, print)."""
    vals = {}
    for line in lines:
        m = _PROMPT.match(line)
        m = _VALUE.match(m.group(1) if m else line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


class Ngspice:
    """One ngspice process in pipe mode on a composed deck; cmd() sends a command and
    returns its output up to the echo of a sentinel. Any line that reads as an error
    raises SpiceError; so does an exit, or no answer within timeout seconds."""

    def __init__(self, folder, deck_file="run.sp", timeout=600):
        self.folder = Path(folder)
        self.log = open(self.folder / "run.log", "w")
        self.timeout = timeout
        self.count = 0
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck_file], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.cmd("echo loaded")
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def cmd(self, text):
        self.count += 1
        tag = f"@@done{self.count}"
        self.log.write(f"> {text}\n")
        try:
            self.proc.stdin.write(f"{text}\necho {tag}\n")
            self.proc.stdin.flush()
        except OSError as exc:
            raise SpiceError(f"ngspice is gone ({exc}; see {self.folder / 'run.log'})") from None
        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.01))
            except queue.Empty:
                raise SpiceError(f"no answer to {text!r} in {self.timeout} s") from None
            if line is None:
                raise SpiceError(f"ngspice exited during {text!r} (see {self.folder / 'run.log'})")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == tag:
                break
            out.append(line)
        self.log.flush()
        check_answer(text, out, self.folder / "run.log")
        return out

    def values(self, text):
        """The 'name = number' values that a command prints."""
        return parse_values(self.cmd(text))

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.stdin.close()
        except OSError:
            pass
        try:
            self.proc.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.proc.kill()
            self.proc.wait()
        self.log.close()


def condition_header(header_text, vdd=None, temp=None):
    """The corner's header with its .temp and .param vdd replaced (None keeps them)."""
    out = header_text
    for key, pat, val in (("temp", r"(?im)^\.temp[ \t]+\S+[ \t]*$", temp),
                          ("vdd", r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", vdd)):
        if len(re.findall(pat, out)) != 1:
            raise SearchError(f"the header has not exactly one {key} line")
        if val is not None:
            line = f".temp {val:g}" if key == "temp" else f".param vdd={val:g}"
            out = re.sub(pat, line, out)
    return out


class Bench:
    """tapir_core in benches/trim_trip.sp at one condition: decisions and operating
    points with the trim codes set."""

    def __init__(self, folder, header_text, netlist, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        (self.folder / "header.spice").write_text(header_text)
        (self.folder / ".spiceinit").write_text(blocks.SPICEINIT)
        deck = (ROOT / DECK).read_text()
        text = blocks.compose(deck, "header.spice", netlist, {"ts": TS, "tclk": TCLK})
        (self.folder / "run.sp").write_text(text)
        self.spice = Ngspice(self.folder)
        self.levels = {}
        self.decisions = 0
        self.vrefb = None
        self.tc = self.tg = None

    def set_codes(self, tc, tg):
        for name, code, n in (("vtc", tc, TC_BITS), ("vtg", tg, TG_BITS)):
            for k, b in zip(range(n - 1, -1, -1), bits(code, n)):
                src, level = f"{name}{k}", b * self.vdd
                if self.levels.get(src) != level:
                    self.spice.cmd(f"alter {src} dc = {level:.6g}")
                    self.levels[src] = level
        self.tc, self.tg = tc, tg

    def op(self):
        """(REFOUT, VREF) at the operating point, the tracking state."""
        v = self.spice.values("op\nprint v(refout) v(vref)")
        self.spice.cmd("destroy all")
        if "v(refout)" not in v or "v(vref)" not in v:
            raise SpiceError(f"op printed no REFOUT or VREF (see {self.folder / 'run.log'})")
        self.vrefb = v["v(refout)"]
        return v["v(refout)"], v["v(vref)"]

    def decide(self, vin):
        """One MSB decision at VIN: True for CMP = 1 (the trip point is above VIN).
        VREFB is read at the sampling instant; a latch output between 20 % and 80 % of
        VDD at the logic's read is a failure."""
        tread, tstop = TS + 2 * TCLK - 1e-9, TS + 2 * TCLK
        v = self.spice.values(
            f"alter vin dc = {vin:.9g}\n"
            f"tran {TSTEP:.6g} {tstop:.6g}\n"
            f"meas tran vo find v(cmp) at={tread:.6g}\n"
            f"meas tran vd find v(vdd) at={tread:.6g}\n"
            f"meas tran vb find v(refout) at={TS:.6g}")
        self.spice.cmd("destroy all")
        for k in ("vo", "vd", "vb"):
            if k not in v or not math.isfinite(v[k]):
                raise SpiceError(f"no {k} from the transient at VIN = {vin} "
                                 f"(see {self.folder / 'run.log'})")
        self.decisions += 1
        self.vrefb = v["vb"]
        frac = v["vo"] / v["vd"]
        if 0.2 < frac < 0.8:
            raise SearchError(f"the latch has not decided at VIN = {vin}: CMP at "
                              f"{frac:.2f} VDD at the logic's read")
        return frac >= 0.8

    def below(self, center):
        """decide() as a function of the offset x about a fixed VREFB/2."""
        return lambda x: self.decide(center + x)

    def trip(self, tc, tg, half_window=None, side=None, window=NARROW_WINDOW,
             resolution=NARROW_RESOLUTION, guess=0.0):
        """The trip point, VIN - VREFB/2 (V), at codes (tc, tg). side None: a window of
        +-half_window about guess; side True/False: the window [0, window] above or
        [-window, 0] below, with the decision at VREFB/2 known."""
        self.set_codes(tc, tg)
        if self.vrefb is None:
            self.op()
        center = self.vrefb / 2
        f = self.below(center)
        if side is None:
            t = find_trip(f, guess - half_window, guess + half_window, resolution)
        elif side:
            t = find_trip(f, 0.0, window, resolution, below_lo=True)
        else:
            t = find_trip(f, -window, 0.0, resolution, below_hi=False)
        # referred to VREFB as the last transient read it at the sampling instant
        return t.value + center - self.vrefb / 2

    def close(self):
        if self.spice is not None:
            self.spice.close()
            self.spice = None


# ------------------------------------------------------------------ one sample


def environment():
    """signoff's settings for this run, as model_bench reads them, with the sample's seed;
    the header and the cells must be there."""
    try:
        env = model_bench.environment()
    except model.ModelError as exc:
        raise SearchError(str(exc)) from None
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for f in (env["header"], env["netlist"]):
        if not Path(f).is_file():
            raise SearchError(f"no file {f}")
    return env


def lsb(v, ref):
    return v / (ref / 1024)


class Phases:
    """Wall time and decisions of each phase of a sample, for its log."""

    def __init__(self):
        self.rows, self.t, self.n = [], time.monotonic(), {}

    def mark(self, name, bench):
        now = time.monotonic()
        n = bench.decisions - self.n.get(id(bench), 0)
        self.rows.append((name, now - self.t, n))
        self.t, self.n[id(bench)] = now, bench.decisions

    def lines(self):
        return [f"  {name}: {sec:.1f} s, {n} decisions" for name, sec, n in self.rows]


def run_sample(env):
    t_start = time.monotonic()
    header = Path(env["header"]).read_text()
    netlist = str(Path(env["netlist"]).resolve())
    work = Path(env["dir"])
    figs, notes = {}, []
    floor_header = condition_header(header, FLOOR_VDD, FLOOR_TEMP)
    corner_header = condition_header(header)
    # where the corner's supply and temperature are the test floor's (tt), one process
    # serves both: the same condition
    same = corner_header == floor_header
    phases = Phases()

    # ---- the test floor
    floor = Bench(work / "floor", floor_header, netlist, FLOOR_VDD)
    corner = None
    try:
        phases.mark("floor: load", floor)
        floor.set_codes(TC_MID, TG_MID)
        refout0, vref0 = floor.op()
        d0 = refout0 - vref0
        t0 = floor.trip(TC_MID, TG_MID, half_window=T0_HALF_WINDOW, resolution=T0_RESOLUTION)
        vrefb0 = floor.vrefb
        phases.mark("floor: untrimmed trip point", floor)

        def trip_tc(c, is_above, miss=False):
            # the end code of a miss: a window about the trip point that the nominal step
            # predicts; the last two codes: the narrow window on their side of VREFB/2
            if miss:
                return floor.trip(c, TG_MID, half_window=CORNER_HALF_WINDOW,
                                  resolution=NARROW_RESOLUTION,
                                  guess=t0 + (c - TC_MID) * TC_STEP_V)
            return floor.trip(c, TG_MID, side=is_above)
        tc_res = search_tc(
            t0,
            above=lambda c: (floor.set_codes(c, TG_MID), floor.decide(floor.vrefb / 2))[1],
            trip=trip_tc)
        phases.mark("floor: TC", floor)

        def gain(g):
            floor.set_codes(tc_res.code, g)
            r, v = floor.op()
            return r - v
        tg_res = search_tg(d0, gain)
        phases.mark("floor: TG", floor)
        tc, tg = tc_res.code, tg_res.code

        # ---- the corner's own supply and temperature
        if same:
            corner = floor
        else:
            floor.close()
            corner = Bench(work / "corner", corner_header, netlist, env["vdd"])
            phases.mark("corner: load", corner)
        corner.set_codes(tc, tg)
        refout_c, vref_c = corner.op()
        off_c = corner.trip(tc, tg, half_window=SAME_HALF_WINDOW if same else CORNER_HALF_WINDOW,
                            resolution=CORNER_RESOLUTION, guess=tc_res.residue)
        vrefb_c = corner.vrefb
        phases.mark("corner: trimmed trip point" + (" (the floor's process)" if same else ""),
                    corner)
        decisions = floor.decisions + (0 if same else corner.decisions)
    finally:
        floor.close()
        if corner is not None and corner is not floor:
            corner.close()

    miss = tc_res.miss or tg_res.miss
    if tc_res.miss:
        notes.append(f"TC out of range: end code {tc} leaves {tc_res.residue * 1e3:+.4f} mV")
    if tg_res.miss:
        notes.append(f"TG out of range: end code {tg} leaves {tg_res.residue * 1e3:+.4f} mV")
    notes += phases.lines()
    figs.update({
        "tc": tc, "tg": tg,
        "offset_untrimmed_lsb": lsb(t0, vrefb0),
        "offset_residue_25c_lsb": lsb(tc_res.residue, vrefb0),
        "gain_untrimmed_lsb": lsb(d0, vref0),
        "gain_residue_25c_lsb": lsb(tg_res.residue, vref0),
        "offset_trimmed_lsb": lsb(off_c, vrefb_c),
        "gain_trimmed_lsb": lsb(refout_c - vref_c, vref_c),
        "trim_out_of_range": int(miss),
        # R23: what the trimmed figures moved from 25 C and 1.8 V to the corner
        "offset_drift_lsb": lsb(off_c, vrefb_c) - lsb(tc_res.residue, vrefb0),
        "gain_drift_lsb": lsb(refout_c - vref_c, vref_c) - lsb(tg_res.residue, vref0),
        "decisions": decisions,
        "tc_walk_steps": tc_res.steps,
        "tg_walk_steps": tg_res.steps,
    })
    figs["seconds"] = time.monotonic() - t_start
    # the ngspice processes' own CPU time, which the machine's load does not stretch
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["spice_cpu_seconds"] = ru.ru_utime + ru.ru_stime
    return figs, notes, tc_res, tg_res


# ------------------------------------------------------------------ the record

RECORD_FIGURES = ("tc", "tg", "offset_untrimmed_lsb", "offset_residue_25c_lsb",
                  "gain_untrimmed_lsb", "gain_residue_25c_lsb", "offset_trimmed_lsb",
                  "gain_trimmed_lsb", "trim_out_of_range", "decisions", "seconds")
ROW_LIMIT_LSB = 0.5


def read_samples(runs, corner):
    """[(seed, figures or None)] from each sample's command.log under
    RUNS/spec/trim_search/CORNER_sample_N/; a sample with no figures is None."""
    folder = Path(runs) / "spec" / "trim_search"
    found = []
    for d in folder.glob(f"{corner}_sample_*"):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", d.name)
        if not m:
            continue
        log = d / "command.log"
        figs = blocks.parse_figures(log.read_text()) if log.is_file() else {}
        ok = all(k in figs for k in RECORD_FIGURES)
        found.append((int(m.group(1)), figs if ok else None))
    if not found:
        raise SearchError(f"no samples of trim_search at {corner} under {folder}")
    return sorted(found)


def spread(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) of a list, sigma with n - 1."""
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def record(runs, corner, made_by, commit, date, view):
    """The markdown record of one corner's samples, and whether every sample ran."""
    samples = read_samples(runs, corner)
    good = [f for _, f in samples if f]
    lines = [f"# trim_search at {corner}", "",
             f"Made by `{made_by}` on {date}, commit {commit}; schematic blocks, "
             f"{view} DAC core (architecture 10.1). Test floor: the corner's process at "
             f"{FLOOR_VDD} V, {FLOOR_TEMP:g} C; trimmed figures at the corner's own supply and "
             "temperature. Offsets in LSB of VREFB/1024, gain errors in LSB of VREF/1024; "
             "seconds of wall time a sample on one ngspice thread.", "",
             "| seed | tc | tg | offset untrimmed | offset 25 C | gain untrimmed | gain 25 C "
             "| offset trimmed | gain trimmed | out of range | decisions | seconds |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for seed, f in samples:
        if f is None:
            lines.append(f"| {seed} | failed: no figures (see its command.log) |" + " |" * 10)
            continue
        lines.append("| " + " | ".join([str(seed), f"{f['tc']:.0f}", f"{f['tg']:.0f}"] +
                     [f"{f[k]:+.3f}" for k in RECORD_FIGURES[2:8]] +
                     [f"{f['trim_out_of_range']:.0f}", f"{f['decisions']:.0f}",
                      f"{f['seconds']:.1f}"]) + " |")
    lines += ["", f"{len(good)} of {len(samples)} samples ran."]
    if len(good) >= 2:
        lines += ["", "| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | row |",
                  "|---|---:|---:|---:|---:|---|"]
        for k in RECORD_FIGURES[2:8] + ("offset_drift_lsb", "gain_drift_lsb"):
            if not all(k in f for f in good):
                continue
            m, sg, lo, hi = spread([f[k] for f in good])
            row = ""
            if k in ("offset_trimmed_lsb", "gain_trimmed_lsb"):
                ok = -ROW_LIMIT_LSB <= lo and hi <= ROW_LIMIT_LSB
                row = f"+-{ROW_LIMIT_LSB} LSB: {'met' if ok else 'not met'}"
            lines.append(f"| {k} | {m:+.3f} | {sg:.3f} | {lo:+.3f} | {hi:+.3f} | {row} |")
        miss = sum(int(f["trim_out_of_range"]) for f in good)
        secs = [f["seconds"] for f in good]
        lines += ["", f"Samples out of the trims' range: {miss} (row trim_in_range: "
                  f"{'met' if miss == 0 else 'not met'}). Seconds a sample: mean "
                  f"{sum(secs) / len(secs):.1f}, largest {max(secs):.1f}; decisions a sample: "
                  f"mean {sum(f['decisions'] for f in good) / len(good):.1f}."]
    return "\n".join(lines) + "\n", len(good) == len(samples)


def _git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main_record(args):
    try:
        view = results.dac_core_view(Path(args.runs) / "spec", "trim_search")
        text, complete = record(args.runs, args.corner, args.made_by,
                                _git("describe", "--always", "--dirty", "--abbrev=7"),
                                datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), view)
    except (SearchError, results.ResultsError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(args.record).write_text(text)
    print(text)
    return 0 if complete else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tapir.trim_search")
    ap.add_argument("--record", help="write the record of a signoff sim run to this file")
    ap.add_argument("--runs", help="the run's --out folder")
    ap.add_argument("--corner")
    ap.add_argument("--made-by", default="")
    args = ap.parse_args(argv)
    if args.record:
        if not (args.runs and args.corner):
            ap.error("--record needs --runs and --corner")
        return main_record(args)
    try:
        env = environment()
        figs, notes, tc_res, tg_res = run_sample(env)
    except (SearchError, blocks.BlockError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"trim_search: corner {env['corner']}, seed {env['seed']}; test floor "
          f"{FLOOR_VDD} V, {FLOOR_TEMP:g} C")
    for c, r in sorted(tc_res.measured.items()):
        print(f"  TC {c}: trip {r * 1e3:+.4f} mV from VREFB/2")
    for g, r in sorted(tg_res.measured.items()):
        print(f"  TG {g}: REFOUT - VREF {r * 1e3:+.4f} mV")
    for n in notes:
        print(f"  {n}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
