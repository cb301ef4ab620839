"""tapir_mux16: the 16-to-1 input multiplexer and its decoder, drawn (gdstk).

Writes build/gds/tapir_mux16.gds, top cell tapir_mux16, against spice/tapir_mux16.spice.
Plan (x grows to the right, y upwards): at the left end the ten input inverters (A3..A0
and EN, each a pair) and the eight NOR2 of the predecoder, one column each; then the
sixteen channel slices side by side, channel k at the k-th pitch. Every column and slice
stacks, bottom up:
  A   IN_k's metal 2 line and pin: the slice's outer edge
  T   the TG: lvt nfet 2 x 4/0.35 and lvt pfet 2 x 6.5/0.35 in its own n-well, the outer
      sources down to IN_k, the shared middle drain up to OUT
  B   metal 2 lines: OUT (one straight bus along the TGs, a free track beside it), the
      slice's EN and ENB (the gates' outputs at the left end), VSS; a metal 3 riser takes
      each TG well's tap up to VDD in D
  N   n-row: the NAND3 stack and the inverter's nfet; sources and drains down to B,
      gates up into C
  C   metal 2 lines of the decoder: the inputs, their complements, H0..H3, L0..L3, ENI
  P   p-row in one n-well: sources and drains up to D, gates down into C, where one metal 1
      strip joins each n gate to its p gate and drops onto its line
  D   metal 2 lines: VDD, the gates' outputs
A gate's output leaves the n-row in B and the p-row in D: a metal 3 riser joins the two
and drops onto the output's line in C.
Run: python3 layout/tapir_mux16.py (from the project's root).
"""
import os
import gdstk

# ---- layers (sky130 GDS numbers, $PDK_ROOT/sky130A/libs.tech/klayout/tech) ----------
NWELL, DIFF, TAP, NSDM, PSDM, LVTN = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (125, 44)
POLY, LICON, NPC, LI, MCON = (66, 20), (66, 44), (95, 20), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}

lib = gdstk.Library("tapir_mux16", unit=1e-6, precision=1e-9)
top = lib.new_cell("tapir_mux16")


def g(v):
    return round(v / 0.005) * 0.005


def rect(lay, x0, y0, x1, y1):
    top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                            layer=lay[0], datatype=lay[1]))


def box(lay, x, y, hx, hy):
    rect(lay, x - hx, y - hy, x + hx, y + hy)


def port(lay, name, x, y):
    """A port: pin shape and text on drawn metal, in the top cell."""
    box(PIN[lay], x, y, 0.07, 0.07)
    top.add(gdstk.Label(name, (g(x), g(y)), layer=TEXT[lay][0], texttype=TEXT[lay][1]))


def label(lay, name, x, y):
    """A net's name: text on drawn metal, no pin."""
    top.add(gdstk.Label(name, (g(x), g(y)), layer=TEXT[lay][0], texttype=TEXT[lay][1]))


def via1(x, y):                      # met1 strip (vertical) onto a met2 line (horizontal)
    box(VIA1, x, y, 0.075, 0.075); box(M1, x, y, 0.13, 0.16); box(M2, x, y, 0.16, 0.13)


def via2(x, y):                      # met2 line up to a met3 riser
    box(VIA2, x, y, 0.1, 0.1); box(M3, x, y, 0.165, 0.165); box(M2, x, y, 0.185, 0.185)


def contacts(x, y0, y1):
    """licon + li + mcon column over y0..y1 (a source/drain or tap); returns the mcon span."""
    n = max(1, int((y1 - y0 - 0.29) / 0.36) + 1)
    c0 = (y0 + y1) / 2 - (0.17 + 0.36 * (n - 1)) / 2
    for i in range(n):
        box(LICON, x, c0 + 0.085 + 0.36 * i, 0.085, 0.085)
        box(MCON, x, c0 + 0.085 + 0.36 * i, 0.085, 0.085)
    c1 = c0 + 0.17 + 0.36 * (n - 1)
    rect(LI, x - 0.085, c0 - 0.08, x + 0.085, c1 + 0.08)
    return c0, c1


def strip(x, c0, c1, ty):
    """met1 strip from a contact column to the met2 line at ty, with its via1."""
    if ty > c1:
        rect(M1, x - 0.13, c0 - 0.06, x + 0.13, ty + 0.16)
    else:
        rect(M1, x - 0.13, ty - 0.16, x + 0.13, c1 + 0.06)
    via1(x, ty)


def gate_contact(x, y):
    """poly licon, li and mcon on a gate's pad or bar at (x, y); the caller draws NPC."""
    box(LICON, x, y, 0.085, 0.085); box(LI, x, y, 0.085, 0.175); box(MCON, x, y, 0.085, 0.085)


def tap(x, y, kind, ty):
    """substrate (kind p) or n-well (kind n) tap, tied by met1 to the line at ty."""
    rect(TAP, x, y, x + 0.41, y + 0.6)
    box(PSDM if kind == "p" else NSDM, x + 0.205, y + 0.3, 0.33, 0.425)
    c0, c1 = contacts(x + 0.205, y, y + 0.6)
    strip(x + 0.205, c0, c1, ty)


# ---- rows and lines (y of each metal 2 line's centre; lines 0.26 um wide, 0.5 um apart) ----
Y_IN = 0.5                                   # A: IN_k
# TG: the sources' outer ends 0.59 um long, not the 0.29 of the least diffusion: the IN
# strips 0.675 um from OUT's, not 0.375, took the extracted IN-OUT coupling over the 16
# gates from 49 to 38 fF (C_OUT, architecture 10.2); OUT's middle diffusion stays 0.28 um
ES = 0.59
TGW = 2 * ES + 0.28 + 2 * 0.35               # a TG half's diffusion, 2.16 um
Y_TP, Y_TT = 2.8, 9.3                        # T: pfet diff bottom, both diffs' top
# B: a free track beside OUT; VDDB holds only the TG wells' taps under their risers
B = {"OUT": 10.4, "VDDB": 11.4, "B2": 11.9, "B1": 12.4, "VSS": 12.9}
Y_N = 13.4                                   # N: diff bottoms
C0 = 15.9                                    # C: track i at C0 + 0.5 i
Y_P = 23.7                                   # P: diff bottoms
D = {"VDD": 26.2, "D1": 26.7}
# C tracks, shared by nets whose spans are apart along x (checked below)
TRACK = {"A3": 0, "ENB": 0, "H0": 0, "A2": 1, "H1": 1, "A1": 2, "H2": 2, "A0": 3, "H3": 3,
         "EN": 4, "L0": 4, "A3B": 5, "L1": 5, "A3I": 6, "L2": 6, "A2B": 7, "L3": 7,
         "A2I": 8, "ENBC": 8, "A1B": 9, "A1I": 10, "A0B": 11, "A0I": 12, "ENI": 13}


def yc(net):
    return C0 + 0.5 * TRACK[net]


spans = {}                                   # (y, net) -> x of every via on that line


def on(y, net, x):
    spans.setdefault((y, net), []).append(x)


def device(x, y, kind, w, ls, sd, side):
    """One diffusion of width w with a vertical gate of each length in ls, lower-left (x, y):
    ends 0.29 um and shared middles 0.28 um (licon 0.06/0.055 from the gates). sd: for each
    source/drain from the left, (line y, net) for its met1 strip, or None for an uncontacted
    series node. Gate pads on side +1 (above) or -1 (below), the odd gates' 0.555 um further
    out so that neighbouring pads keep poly spacing. Returns the pads (x, y)."""
    xs, gx, e = [x + 0.145], [], x + 0.29
    for i, l in enumerate(ls):
        gx.append(e + l / 2)
        e += l
        last = i == len(ls) - 1
        xs.append(e + (0.145 if last else 0.14))
        e += 0.29 if last else 0.28
    rect(DIFF, x, y, e, y + w)
    rect(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, e + 0.125, y + w + 0.125)
    for xx, t in zip(xs, sd):
        if t:
            c0, c1 = contacts(xx, y, y + w)
            strip(xx, c0, c1, t[0])
            on(t[0], t[1], xx)
    pads = []
    for i, (xg, l) in enumerate(zip(gx, ls)):
        py = y + w + 0.435 + 0.555 * (i % 2) if side > 0 else y - 0.435 - 0.555 * (i % 2)
        if side > 0:
            rect(POLY, xg - l / 2, y - 0.13, xg + l / 2, py)
        else:
            rect(POLY, xg - l / 2, py, xg + l / 2, y + w + 0.13)
        hw = max(0.135, l / 2)
        rect(POLY, xg - hw, py - 0.165, xg + hw, py + 0.165)
        gate_contact(xg, py)
        pads.append((xg, py))
    ys = [p[1] for p in pads]
    rect(NPC, gx[0] - 0.185, min(ys) - 0.185, gx[-1] + 0.185, max(ys) + 0.185)
    return pads


def gate_line(pn, pp, net):
    """met1 strip from an n gate's pad up to its p gate's pad, via1 onto the net's C line."""
    (x, yn), (_, yp) = pn, pp
    rect(M1, x - 0.13, yn - 0.145, x + 0.13, yp + 0.145)
    via1(x, yc(net))
    on(yc(net), net, x)


def riser(x, ys):
    """met3 riser at x through the lines at ys (y, net), via2 onto each."""
    rect(M3, x - 0.15, min(y for y, _ in ys), x + 0.15, max(y for y, _ in ys))
    for y, n in ys:
        via2(x, y)
        on(y, n, x)


def tg(x, y, w, kind, yg, gnet):
    """Half of a transmission gate: two fingers of L = 0.35 with the drain (OUT) on the
    shared middle diffusion, 0.28 um between the gates, ES at the outer ends (the
    schematic's ad/as/pd/ps). Sources down to IN_k, drain up to OUT; the gate bar above
    the diffusion, its contact over the first source, up to the gate's line at yg."""
    l = 0.35
    xs = [x + 0.145, x + ES + l + 0.14, x + TGW - 0.145]
    x1 = x + TGW
    rect(DIFF, x, y, x1, y + w)
    rect(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    for j, xx in enumerate(xs):
        c0, c1 = contacts(xx, y, y + w)
        strip(xx, c0, c1, B["OUT"] if j == 1 else Y_IN)
        if j == 1:
            on(B["OUT"], "OUT", xx)
    by = y + w + 0.435
    for i in range(2):
        fx = x + ES + i * (l + 0.28)
        rect(POLY, fx, y - 0.13, fx + l, by)
    rect(POLY, xs[0] - 0.135, by - 0.165, x1 - ES, by + 0.165)
    gate_contact(xs[0], by)
    box(NPC, xs[0], by, 0.185, 0.185)
    c = by - 0.085
    strip(xs[0], c, c + 0.17, yg)
    on(yg, gnet, xs[0])
    return xs


# ---- the left end: inverter pairs and predecoder, one column each ----------------------
# Column: p-tap (n-row) and n-tap (p-row) at x, the devices 0.71 um right of them, the
# output's riser beside. Widths as in spice/tapir_mux16.spice.
X0 = 1.0                                     # left of it: the input pins on the C lines
cols = []
for a in ("A3", "A2", "A1", "A0", "EN"):
    cols.append(("inv", a, a + "B", 0.42, 0.84))
    cols.append(("inv", a + "B", a + "I" if a != "EN" else "ENI", 1.0, 2.0))
NOR = {"H0": ("A3I", "A2I"), "H1": ("A3I", "A2B"), "H2": ("A3B", "A2I"), "H3": ("A3B", "A2B"),
       "L0": ("A1I", "A0I"), "L1": ("A1I", "A0B"), "L2": ("A1B", "A0I"), "L3": ("A1B", "A0B")}
for o, ins in NOR.items():
    cols.append(("nor", ins, o, 0.42, 1.0))

x = X0
for kind, ins, out, wn, wp in cols:
    tap(x, Y_N, "p", B["VSS"])
    tap(x, Y_P, "n", D["VDD"])
    xd = x + 0.71
    if kind == "inv":
        pn = device(xd, Y_N, "n", wn, [0.15], [(B["VSS"], "VSS"), (B["B1"], out)], +1)
        pp = device(xd, Y_P, "p", wp, [0.15], [(D["VDD"], "VDD"), (D["D1"], out)], -1)
        gate_line(pn[0], pp[0], ins)
        xr = x + 1.8
    else:
        # NOR2: nfets in parallel (output, VSS, output), pfets in series (VDD, -, output)
        pn = device(xd, Y_N, "n", wn, [0.15, 0.15],
                    [(B["B1"], out), (B["VSS"], "VSS"), (B["B1"], out)], +1)
        pp = device(xd, Y_P, "p", wp, [0.15, 0.15], [(D["VDD"], "VDD"), None, (D["D1"], out)], -1)
        for a, b, net in zip(pn, pp, ins):
            gate_line(a, b, net)
        xr = x + 2.2
    riser(xr, [(B["B1"], out), (yc(out), out), (D["D1"], out)])
    x = xr + 0.5
X_SL = x + 0.3                               # the first slice

# ---- the sixteen channel slices ----------------------------------------------------------
XP = TGW + 0.52                              # the pfet: n-well 0.34 off the nfet, 0.18 round it
XT = 2 * TGW + 1.02                          # the n-tap, 0.5 um off the pfet (and its LVTN)
SX = XT + 1.06                               # its nsdm 0.4 um short of the next nfet's: 6.4 um
for k in range(16):
    x0 = X_SL + SX * k
    h, l = "H%d" % (k // 4), "L%d" % (k % 4)
    enb, en = "ENB%d" % k, "EN%d" % k
    # T: the TG, both diffusions' tops at Y_TT; one LVTN over both, the pfet's own n-well
    # with its tap. The pfet's gate rises over its first source, 0.41 um clear of the
    # inverter's EN strip (B2), which comes down past the pfet's line (B1)
    xs_n = tg(x0, Y_TT - 4.0, 4.0, "n", B["B2"], en)
    xs_p = tg(x0 + XP, Y_TP, 6.5, "p", B["B1"], enb)
    rect(LVTN, x0 - 0.18, Y_TP - 0.18, x0 + XP + TGW + 0.18, Y_TT + 0.18)
    tap(x0 + XT, Y_TT - 0.6, "n", B["VDDB"])
    riser(x0 + XT + 0.205, [(B["VDDB"], "VDDT%d" % k), (D["VDD"], "VDD")])
    rect(NWELL, x0 + XP - 0.18, Y_TP - 0.18, x0 + XT + 0.59, Y_TT + 0.18)
    rect(M2, xs_n[0] - 0.16, Y_IN - 0.13, xs_p[2] + 0.16, Y_IN + 0.13)
    port(M2, "IN%d" % k, x0 + 1.8, Y_IN)
    # N: p-tap, NAND3 stack of 3 x 1/0.15 in one diffusion, its inner nodes uncontacted
    # (ENB, H, L, EN, VSS: the schematic's order), inverter nfet 1/0.15 (VSS, ENB, EN)
    tap(x0, Y_N, "p", B["VSS"])
    na = device(x0 + 0.71, Y_N, "n", 1.0, [0.15] * 3, [(B["B1"], enb), None, None, (B["VSS"], "VSS")], +1)
    ni = device(x0 + 2.65, Y_N, "n", 1.0, [0.15], [(B["VSS"], "VSS"), (B["B2"], en)], +1)
    rect(NSDM, x0 + 2.3, Y_N - 0.125, x0 + 2.65, Y_N + 1.125)     # one nsdm (0.38 um spacing)
    # P: n-tap, NAND3 pfets 3 x 0.84/0.15 in parallel (ENB, VDD, ENB, VDD), inverter pfet
    # 1/0.25 (long for its off leakage, as the schematic says), 0.05 um left so that its
    # gate lines up with the nfet's
    tap(x0, Y_P, "n", D["VDD"])
    pa = device(x0 + 0.71, Y_P, "p", 0.84, [0.15] * 3,
                [(D["D1"], enb), (D["VDD"], "VDD"), (D["D1"], enb), (D["VDD"], "VDD")], -1)
    pi = device(x0 + 2.60, Y_P, "p", 1.0, [0.25], [(D["VDD"], "VDD"), (D["D1"], en)], -1)
    rect(PSDM, x0 + 2.3, Y_P - 0.125, x0 + 2.6, Y_P + 0.965)      # one psdm
    for a, b, net in zip(na + ni, pa + pi, (h, l, "ENI", "ENBC%d" % k)):
        TRACK.setdefault(net, TRACK["ENBC"])
        gate_line(a, b, net)
    riser(x0 + 1.4, [(B["B1"], enb), (yc("ENBC%d" % k), "ENBC%d" % k), (D["D1"], enb)])
    riser(x0 + 3.9, [(B["B2"], en), (D["D1"], en)])
    # the gate lines named as the schematic's flattened nets (not ports), so that the
    # overlap bench finds them in the extraction under a drawn fault too
    label(M2, "xc%d_enb" % k, x0 + 1.4, B["B1"])
    label(M2, "xc%d_en" % k, x0 + 3.9, B["B2"])
X_END = X_SL + SX * 16

# ---- lines, the wells' supply, ports ----------------------------------------------------
rect(NWELL, X0 - 0.18, Y_P - 0.18, X_END, Y_P + 2.18)
on(B["VSS"], "VSS", 0.0); on(D["VDD"], "VDD", 0.0)
on(B["OUT"], "OUT", X_END + 0.2)
for a in ("A3", "A2", "A1", "A0", "EN"):
    on(yc(a), a, 0.0)
drawn = {}
for (y, net), xs in spans.items():
    x0, x1 = min(xs) - 0.185, max(xs) + 0.185
    for (x2, x3, n) in drawn.get(y, []):      # nets that share a track stay 0.14 um apart
        assert x1 + 0.14 <= x2 or x3 + 0.14 <= x0, (net, n, y)
    drawn.setdefault(y, []).append((x0, x1, net))
    rect(M2, x0, y - 0.13, x1, y + 0.13)
for a in ("A3", "A2", "A1", "A0", "EN"):
    port(M2, a, 0.2, yc(a))
port(M2, "VSS", 0.2, B["VSS"])
port(M2, "VDD", 0.2, D["VDD"])
port(M2, "OUT", X_END + 0.2, B["OUT"])

os.makedirs("build/gds", exist_ok=True)
lib.write_gds("build/gds/tapir_mux16.gds")
(bx0, by0), (bx1, by1) = top.bounding_box()
print("tapir_mux16: %d columns, 16 slices at %.1f um, %.1f x %.1f um" % (len(cols), SX, bx1 - bx0, by1 - by0))
