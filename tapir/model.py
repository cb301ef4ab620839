"""Behavioural model of the tapir-monitor channel: a SAR loop on the DAC's own
capacitances.

The DAC is the capacitive network of the drawn core, read from its extraction
(MIM units, the bridge and every coupling capacitor), around its three floating
nodes TOP, LTOP and TOPR (TOP's replica at the comparator's other input). Every
other net is driven: the bottom plates p9..p0 and pt, VIN, VREFB, VDD, VSS and
the switches' gate lines. With the floating nodes' Maxwell matrix Cf (3 x 3) and
their couplings to the driven nets Cfd (3 x M),
charge conservation from the sampling instant gives

    Vf(trial) = Vf(sample) + G (Vd(trial) - Vd(sample)),   G = Cf^-1 Cfd      (1)

so a bit's weight is its plates' column of G, the gate lines' feedthrough (R14)
is theirs, and the LSB side reaches TOP through Cb and LTOP's parasitics.

A conversion (architecture 3), for an input VIN and the reference R0 = REFOUT
at the sampling instant (c4, RST_TOP falls):

    TOP(sample) = R0 + Vped + vn_kTC,  LTOP(sample) = TOPR(sample) = R0        (2)
        Vped: the top-plate reset pedestal, TOP - TOPR (block run cdac_comp);
        vn_kTC the sampled noise of TOP - TOPR, variance
        kT ([Cf^-1]_TOP,TOP + [Cf^-1]_TOPR,TOPR - 2 [Cf^-1]_TOP,TOPR) at the
        corner's temperature
    trial k (k = 0..9, bit 9 - k): plates of bits 1 at R_k, of bits 0 at VSS,
        pt at VSS, gate lines at their conversion levels (0 or VDD), and
    R_k = R0 + sum_{j<=k} Q_j h_{k-j}                                         (3)
        Q_j: the charge that REFOUT supplies to the plates and nets on it at
        trial j (from the same network); h_n: REFOUT's response to a charge
        drawn, n + 1/2 clocks later (block run refbuf_kick)
    decision: cmp_k = [TOP_k - TOPR_k - Vos + vn_k > 0]  -> bit dropped       (4)
        (TOPR moves only by its couplings to driven nets, eq. (1); REFOUT's
        residual R_k - R0 reaches the comparator through the plates on it)
        Vos: the comparator's offset at TOP (block run comp_offset), vn_k its
        input noise, an estimate from .noise (same run), independent a decision
    VIN seen by the plates at c4: the source through the tracking RC (R8),
        tau = Rs (Cpin + Ca) + Ron,mux Ca + tau_plate, for 4 clocks from the
        charge-shared start at c0                                             (5)

Each MIM unit's capacitance is ca (w + dw)(l + dw) from the kit at the corner
(block run mim), times (1 + sigma N(0,1)) with sigma = A_C / sqrt((w+dw)(l+dw)),
the kit's mismatch coefficient A_C (sw_mm_cmim), drawn from a fixed seed.

Not in the model: the comparator's kickback after its decision, the hold node's
leakage, the reset switches' junction capacitance on TOP (a few fF), and the
buffer's noise. The model's figures say 'model'.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
BITS = 10
FULL = 1 << BITS

FLOATING = ("TOP", "LTOP", "TOPR")
TOP, LTOP, TOPR = range(3)
PLATES = tuple(f"P{b}" for b in range(BITS)) + ("PT",)


class ModelError(Exception):
    """A parameter or netlist that the model can't use: missing, garbled, non-physical."""


# --- the DAC's netlist ------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number: 2.5e-15, 8f, 4.105, 1meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                     text.strip().lower())
    if not m:
        raise ModelError(f"not a number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def subckt_lines(text, name):
    """The element lines of subcircuit NAME, continuations joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == name.lower()
            found = found or inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not found:
        raise ModelError(f"no subcircuit {name}")
    return lines


@dataclass
class Branch:
    a: str
    b: str
    c: float                  # farad
    mim: tuple | None = None  # (w, l) in um for a MIM unit


def dac_branches(text, cell="tapir_cdac"):
    """Capacitive branches of the DAC core: its MIM units (w, l) and its C elements."""
    out = []
    for line in subckt_lines(text, cell):
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "C":
            if len(tok) < 4:
                raise ModelError(f"garbled capacitor: {line}")
            out.append(Branch(tok[1].upper(), tok[2].upper(), spice_number(tok[3])))
        elif kind == "X" and any(t.lower() == "sky130_fd_pr__cap_mim_m3_1" for t in tok):
            kv = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            if "w" not in kv or "l" not in kv:
                raise ModelError(f"MIM without w and l: {line}")
            out.append(Branch(tok[1].upper(), tok[2].upper(), 0.0,
                              (spice_number(kv["w"]), spice_number(kv["l"]))))
    if not any(b.mim for b in out):
        raise ModelError(f"{cell} holds no MIM unit")
    return out


def top_loads(text, cell="tapir_core"):
    """C elements on TOP or TOPR in tapir_core, the level above the DAC core (wire estimates, R16)."""
    out = []
    for line in subckt_lines(text, cell):
        tok = line.split()
        if tok[0][0].upper() == "C" and len(tok) >= 4:
            a, b = tok[1].upper(), tok[2].upper()
            if {"TOP", "TOPR"} & {a, b}:
                out.append(Branch(a, b, spice_number(tok[3])))
    return out


@dataclass
class Mim:
    """The kit's MIM at the corner: C = ca (w + dw)(l + dw); mismatch A_C / sqrt(area)."""
    ca: float     # F/um^2
    dw: float     # um
    a_c: float    # relative sigma times sqrt(um^2)

    @classmethod
    def from_runs(cls, cu_ff, c8_ff, a_c, w_u=4.0, w_8=8.0):
        """Two square sizes, two unknowns: (w8 + dw)/(wu + dw) = sqrt(c8/cu)."""
        if not (cu_ff > 0 and c8_ff > cu_ff and a_c > 0):
            raise ModelError(f"MIM runs not physical: cu {cu_ff} fF, c8 {c8_ff} fF, A_C {a_c}")
        r = math.sqrt(c8_ff / cu_ff)
        dw = (w_8 - r * w_u) / (r - 1.0)
        ca = cu_ff * 1e-15 / (w_u + dw) ** 2
        return cls(ca, dw, a_c)

    def cap(self, w, l):
        return self.ca * (w + self.dw) * (l + self.dw)

    def sigma(self, w, l):
        return self.a_c / math.sqrt((w + self.dw) * (l + self.dw))


class Network:
    """The capacitive network around TOP, LTOP and TOPR: eq. (1)."""

    def __init__(self, branches):
        nets = set()
        for br in branches:
            nets.update((br.a, br.b))
        for f in FLOATING:
            if f not in nets:
                raise ModelError(f"the DAC network has no node {f}")
        self.driven = sorted(nets - set(FLOATING))
        idx = {n: i for i, n in enumerate(list(FLOATING) + self.driven)}
        n = len(idx)
        cmat = np.zeros((n, n))
        for br in branches:
            if br.a == br.b or br.c == 0:
                continue
            i, j = idx[br.a], idx[br.b]
            cmat[i, j] += br.c
            cmat[j, i] += br.c
        self.cmat = cmat                       # symmetric couplings, zero diagonal
        self.ctot = cmat.sum(axis=1)           # each net's total capacitance
        nf = len(FLOATING)
        self.cf = np.diag(self.ctot[:nf]) - cmat[:nf, :nf]   # Maxwell matrix, floating
        self.cfd = cmat[:nf, nf:]
        self.g = np.linalg.solve(self.cf, self.cfd)       # eq. (1)
        self.col = {name: i for i, name in enumerate(self.driven)}

    def index(self, name):
        if name not in self.col:
            raise ModelError(f"the DAC network has no net {name}")
        return self.col[name]

    def weight(self, net):
        """TOP - TOPR's change per volt on a driven net (what the comparator sees)."""
        i = self.index(net)
        return self.g[TOP, i] - self.g[TOPR, i]

    def input_gain(self):
        """TOP - TOPR's change per volt on all plates together: the input's gain."""
        return sum(self.weight(p) for p in PLATES if p in self.col)

    def charges(self, vd, vf):
        """Charge on each driven net's capacitances (N x M)."""
        nf = len(FLOATING)
        cdd = self.cmat[nf:, nf:]
        return vd * self.ctot[nf:] - vd @ cdd - vf @ self.cfd


def plate_cap(net):
    """The bottom plates' capacitance to TOP and LTOP (F)."""
    return sum(net.cfd[:, net.index(q)].sum() for q in PLATES if q in net.col)


def build_network(cells_text, top_text, mim, cmp_cin, cmp_cx=0.0, rng=None, cmp_cinn=None):
    """The DAC's network from the extracted core, TOP's and TOPR's wire loads and
    the comparator's input capacitance on each (cmp_cin at INP on TOP, cmp_cinn at
    INN on TOPR, which holds the offset trim's capacitors; cmp_cinn = cmp_cin if not
    given): cmp_cx of each between the two inputs, the rest to VSS; MIM units drawn
    with mismatch if rng is given."""
    branches = []
    core = dac_branches(cells_text)
    for f in FLOATING:
        if not any(f in (br.a, br.b) for br in core):
            raise ModelError(f"the DAC core has no node {f}")
    for br in core:
        if br.mim:
            w, l = br.mim
            c = mim.cap(w, l)
            if rng is not None:
                c *= 1.0 + mim.sigma(w, l) * rng.standard_normal()
            br = Branch(br.a, br.b, c, br.mim)
        branches.append(br)
    branches += top_loads(top_text)
    cmp_cinn = cmp_cin if cmp_cinn is None else cmp_cinn
    if not (cmp_cin > 0 and 0 <= cmp_cx < min(cmp_cin, cmp_cinn)):
        raise ModelError(f"comparator input capacitance {cmp_cin} (INP), {cmp_cinn} (INN), "
                         f"coupling {cmp_cx}: need 0 <= coupling < each capacitance")
    branches.append(Branch("TOP", "VSS", cmp_cin - cmp_cx))
    branches.append(Branch("TOPR", "VSS", cmp_cinn - cmp_cx))
    branches.append(Branch("TOP", "TOPR", cmp_cx))
    return Network(branches)


# --- the channel --------------------------------------------------------------------

PARAMS = ("vdd", "temp_c", "fsample", "cu_ff", "c8_ff", "a_c", "cmp_cin_ff", "cmp_cx_ff",
          "cmp_cinn_ff",
          "ped_v", "offset_v", "noise_v", "h_v_per_c", "ron_mux_ohm", "tau_plate_s",
          "rs_ohm", "cpin_f")


def check_params(p):
    """Every parameter there and finite: a missing or garbled one is an error."""
    for k in PARAMS:
        if k not in p:
            raise ModelError(f"missing parameter {k}")
        vals = np.atleast_1d(np.asarray(p[k], dtype=float))
        if vals.size == 0 or not np.all(np.isfinite(vals)):
            raise ModelError(f"parameter {k} is not a finite number: {p[k]!r}")
    for k in ("vdd", "fsample", "cu_ff", "c8_ff", "a_c", "cmp_cin_ff", "cmp_cinn_ff", "rs_ohm", "cpin_f"):
        if not float(p[k]) > 0:
            raise ModelError(f"parameter {k} = {p[k]} must be positive")
    if float(p["noise_v"]) < 0 or float(p["ron_mux_ohm"]) < 0 or float(p["tau_plate_s"]) < 0:
        raise ModelError("noise, Ron and tau must not be negative")
    return p


@dataclass
class Channel:
    net: Network
    vdd: float
    temp_c: float
    fsample: float
    ped_v: float
    offset_v: float
    noise_v: float
    h_v_per_c: np.ndarray
    tau_track_s: float
    cpin_f: float
    noise: bool = True
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(1))

    @property
    def tclk(self):
        return 1.0 / (16 * self.fsample)

    def plate_cap(self):
        """The plates' capacitance to TOP and LTOP: what the input charges in tracking."""
        return plate_cap(self.net)

    def ktc_sigma(self):
        """Sampled noise of TOP - TOPR, eq. (2), at the corner's temperature."""
        s = np.linalg.inv(self.net.cf)
        var = s[TOP, TOP] + s[TOPR, TOPR] - 2 * s[TOP, TOPR]
        return math.sqrt(K_BOLTZMANN * (self.temp_c + 273.15) * var)

    def input_noise(self):
        """Comparator noise and kT/C referred to the input (V rms), each."""
        gin = self.net.input_gain()
        return self.noise_v / gin, self.ktc_sigma() / gin

    # driven nets' levels (architecture 7: the drivers' truth table)
    def _levels(self, n, vin, r, bits=None):
        net = self.net
        vd = np.zeros((n, len(net.driven)))

        def put(name, value):
            if name in net.col:
                vd[:, net.col[name]] = value

        put("VDD", self.vdd)
        put("VREFB", r)
        put("VIN", vin)
        put("RSTB", self.vdd)            # reset gates off after c4
        put("RSTI", 0.0)
        if bits is None:                 # tracking: plates on VIN, drivers off
            put("INON", self.vdd)
            put("INONB", 0.0)
            for b in range(BITS):
                put(f"P{b}", vin)
                put(f"RONB{b}", self.vdd)
            put("PT", vin)
        else:                            # converting: plates on VREFB or VSS
            put("INON", 0.0)
            put("INONB", self.vdd)
            put("GONT", self.vdd)
            for b in range(BITS):
                on = bits[:, b]
                put(f"P{b}", on * r)
                put(f"RON{b}", on * self.vdd)
                put(f"RONB{b}", (1 - on) * self.vdd)
                put(f"GON{b}", (1 - on) * self.vdd)
        return vd

    def _on_ref(self, n, bits):
        """Mask (N x M) of the driven nets that REFOUT drives."""
        net = self.net
        m = np.zeros((n, len(net.driven)))
        if "VREFB" in net.col:
            m[:, net.col["VREFB"]] = 1
        if bits is not None:
            for b in range(BITS):
                if f"P{b}" in net.col:
                    m[:, net.col[f"P{b}"]] = bits[:, b]
        return m

    def tracked(self, vin, vprev):
        """VIN on the plates at c4, eq. (5): from the charge-shared start at c0."""
        ca = self.plate_cap()
        v0 = (self.cpin_f * vin + ca * vprev) / (self.cpin_f + ca)
        return vin + (v0 - vin) * math.exp(-4 * self.tclk / self.tau_track_s)

    def _sampled(self, vin, r0):
        """Driven and floating levels at the sampling instant, eq. (2) without noise."""
        return self._levels(vin.size, vin, r0), np.stack([r0 + self.ped_v, r0, r0], axis=1)

    def trial_top(self, vin, r0, bits):
        """TOP - TOPR (V) at a trial, noise off and REFOUT held at r0: eqs. (1), (2)."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        r0 = np.broadcast_to(np.asarray(r0, dtype=float), vin.shape).astype(float)
        bits = np.atleast_2d(np.asarray(bits, dtype=float))
        vd0, vf0 = self._sampled(vin, r0)
        vf = vf0 + (self._levels(vin.size, vin, r0, bits) - vd0) @ self.net.g.T
        return vf[:, TOP] - vf[:, TOPR]

    def convert(self, vin, r0, vprev=None):
        """Codes for the inputs vin (V, at the sampling instants) against REFOUT r0."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        n = vin.size
        r0 = np.broadcast_to(np.asarray(r0, dtype=float), (n,)).astype(float)
        if vprev is not None:
            vin = self.tracked(vin, np.broadcast_to(vprev, (n,)))
        net, h = self.net, self.h_v_per_c
        vd0, vf0 = self._sampled(vin, r0)
        if self.noise:
            vf0[:, TOP] += self.ktc_sigma() * self.rng.standard_normal(n)
        q_before = net.charges(vd0, vf0)
        bits = np.zeros((n, BITS))
        drawn = []
        for k in range(BITS):
            b = BITS - 1 - k
            bits[:, b] = 1
            # charge that REFOUT supplies at this trial, eq. (3), at R = R0
            vd = self._levels(n, vin, r0, bits)
            vf = vf0 + (vd - vd0) @ net.g.T
            q_after = net.charges(vd, vf)
            drawn.append(((q_after - q_before) * self._on_ref(n, bits)).sum(axis=1))
            r = r0 + sum(drawn[j] * h[k - j] for j in range(k + 1) if k - j < len(h))
            vd = self._levels(n, vin, r, bits)
            vf = vf0 + (vd - vd0) @ net.g.T
            q_before = net.charges(vd, vf)
            x = vf[:, TOP] - vf[:, TOPR] - self.offset_v
            if self.noise:
                x = x + self.noise_v * self.rng.standard_normal(n)
            bits[x > 0, b] = 0                 # eq. (4): DAC above VIN, drop
        return (bits @ (1 << np.arange(BITS))).astype(int)


def channel(p, cells_text, top_text, mismatch_seed=None, noise=True, noise_seed=1):
    """A Channel from block-run parameters (dict, PARAMS) and the netlists."""
    check_params(p)
    mim = Mim.from_runs(float(p["cu_ff"]), float(p["c8_ff"]), float(p["a_c"]))
    rng = None if mismatch_seed is None else np.random.default_rng(mismatch_seed)
    net = build_network(cells_text, top_text, mim, float(p["cmp_cin_ff"]) * 1e-15,
                        float(p["cmp_cx_ff"]) * 1e-15, rng, float(p["cmp_cinn_ff"]) * 1e-15)
    ca = plate_cap(net)
    tau = (float(p["rs_ohm"]) * (float(p["cpin_f"]) + ca) + float(p["ron_mux_ohm"]) * ca
           + float(p["tau_plate_s"]))
    return Channel(net=net, vdd=float(p["vdd"]), temp_c=float(p["temp_c"]),
                   fsample=float(p["fsample"]), ped_v=float(p["ped_v"]),
                   offset_v=float(p["offset_v"]), noise_v=float(p["noise_v"]),
                   h_v_per_c=np.atleast_1d(np.asarray(p["h_v_per_c"], dtype=float)),
                   tau_track_s=tau, cpin_f=float(p["cpin_f"]), noise=noise,
                   rng=np.random.default_rng(noise_seed))


# --- records --------------------------------------------------------------------------

# the SNDR record: 4096 samples holding 1663 periods (prime, so every sample falls on
# its own phase): 40.6 kHz at 100 kS/s
RECORD = 4096
CYCLES = 1663


def coherent_sine(r0, n=RECORD, cycles=CYCLES, backoff_db=0.5, fsample=100e3):
    """n samples of a sine of 'cycles' periods in the record (coherent, cycles prime),
    centred in 0..r0 at backoff_db below full scale."""
    if math.gcd(n, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {n} samples is not coherent")
    amp = 0.5 * r0 * 10 ** (-backoff_db / 20)
    t = np.arange(n) / fsample
    fin = cycles * fsample / n
    return 0.5 * r0 + amp * np.sin(2 * np.pi * fin * t), fin


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal's bin against all others but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not np.all(np.isfinite(codes)):
        raise ModelError("record too short or not finite")
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    sig = spec[cycles]
    rest = spec[1:].sum() - sig
    if not (sig > 0 and rest > 0):
        raise ModelError("no signal or no noise in the record")
    return 10 * math.log10(sig / rest)


def code_density(codes):
    """DNL and INL (LSB) of codes 1..1022 from a ramp's histogram (ends dropped)."""
    hist = np.bincount(np.asarray(codes, dtype=int), minlength=FULL)[1:FULL - 1].astype(float)
    if hist.sum() == 0 or np.any(hist == 0) and hist.mean() < 4:
        raise ModelError("too few samples a code for a code-density test")
    dnl = hist / hist.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)   # end-point line
    return dnl, inl
