"""tapir_cdac: the drawn core of the split-capacitor DAC (gdstk).

Writes build/gds/tapir_cdac.gds, top cell tapir_cdac, against spice/tapir_cdac.spice.
Plan (y grows upwards):
  top edge   TOP's and TOPR's ports (face the comparator), the three top-plate reset TGs
  array      13 columns x 12 rows of 4 x 4 um units: the MSB sub-array (8 x 4, on TOP) and
             the LSB sub-array (8 x 4, on LTOP) in a ring of dummies (both plates on VSS),
             which keeps every active unit's neighbours alike, in an outer ring that holds
             TOPR's 32 units (bottom plates on VSS) and dummies; the middle column holds Cb
             between the sub-arrays
  J band     metal 3 lines joining each bit's metal 2 tracks (under the columns)
  switches   nfet row, its gate lines, the VSS/VIN/VREFB/VDD rails, the pfet gate
             lines, the pfet row in one n-well; every gate line ends at the left edge
Run: python3 layout/tapir_cdac.py (from the project's root).
"""
import os
import gdstk

# ---- layers (sky130 GDS numbers, $PDK_ROOT/sky130A/libs.tech/klayout/tech) ----------
NWELL, DIFF, TAP, NSDM, PSDM, LVTN = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (125, 44)
POLY, LICON, NPC, LI, MCON = (66, 20), (66, 44), (95, 20), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# ---- Cb: (32 Cu + Cp,LTOP)/31, only W stretched (R15) ------------------------------
# One LSB-side unit must weigh 1/32 of an MSB-side one. With s, each unit's own stray
# from its top to its bottom plate (alike on both sides, so it belongs with Cu), and
# C_LT, wire capacitance from LTOP to TOP beside Cb, the bridge needs
#   Cb + C_LT = (32 (Cu + s) + Cp,LTOP) / 31.
# Cu and Cb are the kit's model at tt: C = camimc*(W+dw)(L+dw) + cpmimc*2*(W+L+2dw),
# camimc = 2.0 fF/um2, cpmimc = 0.19 fF/um, dw = m3_dw = -0.025 um.
# Extracted figures (fF), Magic, capacitance only: `signoff extract signoff/cdac.toml
# tapir_cdac` on this layout at W = 4.105 (at 4.100 they move by 0.001) and the one-unit
# cuts of layout/unit_extract.py,
# 2026-12-22 on the tree of commit faf9116 with this script (record:
# runs/cdac_unit_extraction.md). Magic's metal-4-over-capm terms (the pad-only cut: 0.119
# top to bottom plate and 0.068 to substrate a pad) are taken out (R15):
#   LTOP to VSS 12.403, VREFB 0.242, VDD 0.054, RSTI 0.059, RSTB 0.077, TOPR 0.053:
#   12.887 wire, less 33 pads (32 units and Cb) x 0.068 to substrate;
#   LTOP to the LSB plates 15.610 over 32 units, less 0.119 a unit: s = 0.369;
#   TOP to LTOP 1.163, less Cb's own pad 0.119: C_LT = 1.044.
# The reset TG on LTOP (off, LTOP at 0.9 V, tt, ngspice .ac on the kit's models with
# the extracted ad/pd: lvt nfet 1/0.35, standard pfet 1/0.5) adds 1.15 fF.
CA, CP, DW = 2.0, 0.19, -0.025
CP_LTOP = 12.887 - 33 * 0.068 + 1.15
S_UNIT, C_LT = 15.610 / 32 - 0.119, 1.163 - 0.119


def cmim(w, l=4.0):
    return CA * (w + DW) * (l + DW) + CP * 2 * (w + l + 2 * DW)


CU = cmim(4.0)
CB = (32 * (CU + S_UNIT) + CP_LTOP) / 31 - C_LT
# C is linear in W at fixed L: W = 4 + (Cb - Cu)/(dC/dW), on the 5 nm grid
W_CB = 4.0 + round((CB - CU) / (CA * (4.0 + DW) + 2 * CP) / 0.005) * 0.005

lib = gdstk.Library("tapir_cdac", unit=1e-6, precision=1e-9)
top = lib.new_cell("tapir_cdac")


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


# ---- vias ------------------------------------------------------------------------------
def via1(x, y):                      # met1 strip (vertical) onto a met2 line (horizontal)
    box(VIA1, x, y, 0.075, 0.075); box(M1, x, y, 0.13, 0.16); box(M2, x, y, 0.16, 0.13)


def via2(x, y, pad=True):
    """pad=False on a 0.28 um metal 2 track or stub, which encloses the via itself."""
    box(VIA2, x, y, 0.1, 0.1); box(M3, x, y, 0.165, 0.165)
    if pad:
        box(M2, x, y, 0.185, 0.185)


def via3(x, y):
    box(VIA3, x, y, 0.1, 0.1); box(M3, x, y, 0.25, 0.25); box(M4, x, y, 0.25, 0.25)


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


def mos(x, y, w, l, nf, kind, lvt, side, yd, ys, yg, impl=True):
    """MOS with nf vertical fingers; diff lower-left (x, y). Drains (odd S/D) run to the
    line at yd on side `side` (+1 up, -1 down); sources to ys and the gate to yg, on the
    other side. Returns (right edge, first drain x)."""
    wf, p = w / nf, l + 0.30
    x1 = x + 0.30 + nf * p
    rect(DIFF, x, y, x1, y + wf)
    if impl:                                           # else the row draws one per group
        box(NSDM if kind == "n" else PSDM, (x + x1) / 2, y + wf / 2, (x1 - x) / 2 + 0.125, wf / 2 + 0.125)
    if lvt and impl:
        box(LVTN, (x + x1) / 2, y + wf / 2, (x1 - x) / 2 + 0.18, wf / 2 + 0.18)
    for j in range(nf + 1):
        c0, c1 = contacts(x + 0.15 + j * p, y, y + wf)
        strip(x + 0.15 + j * p, c0, c1, yd if j % 2 else ys)
    gx = x + 0.15 + p                                  # gate contact under the first drain
    by = y - 0.435 if side > 0 else y + wf + 0.435     # poly bar, 0.27 um clear of diff
    for i in range(nf):
        fx = x + 0.30 + i * p
        rect(POLY, fx, by, fx + l, y + wf + 0.13 if side > 0 else y - 0.13)
    rect(POLY, x + 0.30, by - 0.165, max(gx + 0.165, x1 - 0.30), by + 0.165)
    box(LICON, gx, by, 0.085, 0.085); box(NPC, gx, by, 0.185, 0.185)
    box(LI, gx, by, 0.085, 0.175); box(MCON, gx, by, 0.085, 0.085)
    strip(gx, by - 0.085, by + 0.085, yg)
    return x1, gx


def tap(x, y, kind, ty):
    """substrate (kind p) or n-well (kind n) tap, tied by met1 to the line at ty."""
    rect(TAP, x, y, x + 0.41, y + 0.6)
    box(PSDM if kind == "p" else NSDM, x + 0.205, y + 0.3, 0.33, 0.425)
    c0, c1 = contacts(x + 0.205, y, y + 0.6)
    strip(x + 0.205, c0, c1, ty)


# ---- array geometry ----------------------------------------------------------------------
# capm to capm 2.0 um in x, 1.9 um in y: Magic's capm.11 wants 1.34 um from a capm to
# any other metal 3, and each plate carries a 0.3 um strip under its capm for via2.
PX, PY, X0, Y0 = 6.0, 5.9, 2.0, 48.0
NCOL, NROW = 13, 12
MSB_COLS, MID, LSB_COLS = [2, 3, 4, 5], 6, [7, 8, 9, 10]
CB_ROW = 5


def cx(c):
    return X0 + PX * c


def cy(r):
    return Y0 + PY * r


# Common centroid in each 8 x 4 sub-array: a quarter (rows a = 0..3 outer to centre,
# columns b = 0 outer, 1 inner) mirrored in both axes, so a linear gradient cancels in
# every bit. "C" is the orbit round the centre: the 2-unit bit on one diagonal, the
# 1-unit bit and the terminating unit (MSB: the spare dummy) on the other.
QUARTER = [[0, 1], [1, 0], [0, 2], [0, "C"]]          # 0: MSB/LSB16, 1: x8, 2: x4
MSB_BITS, LSB_BITS = [9, 8, 7, 6, 5], [4, 3, 2, 1, 0]


def bit_at(a, b, bits, centre):
    qa, qb = min(a, 7 - a), min(b, 3 - b)
    v = QUARTER[qa][qb]
    if v != "C":
        return bits[v]
    return centre[(a, b)]


CENTRE_MSB = {(3, 1): 6, (4, 2): 6, (4, 1): 5, (3, 2): "D"}
CENTRE_LSB = {(3, 1): 1, (4, 2): 1, (4, 1): 0, (3, 2): "T"}
TRACKS_MSB = ["VSS", 9, 8, 7, 6, 5]
TRACKS_LSB = ["VSS", 4, 3, 2, 1, 0, "T"]


def track_x(c, net):
    tr = TRACKS_MSB if c in MSB_COLS else TRACKS_LSB if c in LSB_COLS else ["VSS"]
    return cx(c) + 0.45 + 0.42 * tr.index(net)


site = {}                                              # (col, row) -> net of the plate
for c in range(NCOL):
    for r in range(NROW):
        site[(c, r)] = "D"
for i, c in enumerate(MSB_COLS):
    for a in range(8):
        site[(c, a + 2)] = bit_at(a, i, MSB_BITS, CENTRE_MSB)
for i, c in enumerate(LSB_COLS):
    for a in range(8):
        site[(c, a + 2)] = bit_at(a, i, LSB_BITS, CENTRE_LSB)
site[(MID, CB_ROW)] = "CB"
# Two rings round the sub-arrays. The inner ring and the middle column are dummies, so
# every active unit has dummies for neighbours and TOP's and LTOP's lines pass only
# dummies. TOPR's 32 units are in the outer ring (both outer columns and eight of the top
# row), a unit away from any bit plate or top-plate line and from the row gaps where the
# bit tracks show: on the inner ring Magic gave TOPR 0.68 fF to the bit plates, 1.4 fF to
# TOP and 0.85 fF to LTOP; on the bottom row 0.31 fF to the bit tracks.
TOPR_SITES = [(0, r) for r in range(NROW)] + [(NCOL - 1, r) for r in range(NROW)] + \
    [(c, NROW - 1) for c in (1, 2, 3, 4, 8, 9, 10, 11)]
for cr in TOPR_SITES:
    site[cr] = "R"


def unit(c, r, net):
    """One 4 x 4 um unit: capm on a metal 3 plate, via2 from the plate's strip to its
    bit's metal 2 track. Active: two via3 on the capm under a metal 4 pad, strapped left
    to the TOP/LTOP line in the gap (R15: no metal 4 over capm beyond the pad).
    Dummy: capm shorted to its plate, plate on the VSS track. TOPR's ("R"): plate on the
    VSS track, the pad strapped to TOPR's line beside it (right in the last column)."""
    x, y = cx(c), cy(r)
    rect(CAPM, x, y, x + 4, y + 4)
    rect(M3, x - 0.14, y - 0.44, x + 4.14, y + 4.14)
    if net == "R":
        via2(track_x(c, "VSS"), y - 0.25, pad=False)
        if c == NCOL - 1:
            for yy in (y + 1.8, y + 2.2):
                box(VIA3, x + 3.75, yy, 0.1, 0.1)
            rect(M4, x + 3.585, y + 1.635, x + 5.2, y + 2.365)
        else:
            for yy in (y + 1.8, y + 2.2):
                box(VIA3, x + 0.25, yy, 0.1, 0.1)
            rect(M4, x - 1.2, y + 1.635, x + 0.415, y + 2.365)
        return
    if net == "D":
        via2(track_x(c, "VSS"), y - 0.25, pad=False)
        for yy in (y + 0.25, y - 0.25):
            box(VIA3, x + 3.75, yy, 0.1, 0.1)
        rect(M4, x + 3.585, y - 0.415, x + 3.915, y + 0.415)
        return
    via2(track_x(c, net), y - 0.25, pad=False)
    for yy in (y + 1.8, y + 2.2):
        box(VIA3, x + 0.25, yy, 0.1, 0.1)
    rect(M4, x - 1.2, y + 1.635, x + 0.415, y + 2.365)


def bridge(c, r):
    """Cb: capm (top plate, LTOP) strapped right to the first LTOP line; its plate
    (TOP) widened to the left for two via3, strapped to the last TOP line."""
    x, y = cx(c), cy(r)
    rect(CAPM, x, y, x + W_CB, y + 4)
    rect(M3, x - 0.44, y - 0.44, x + W_CB + 0.14, y + 4.14)
    for yy in (y + 1.8, y + 2.2):
        box(VIA3, x + W_CB - 0.25, yy, 0.1, 0.1)
        box(VIA3, x - 0.25, yy, 0.1, 0.1)
    rect(M4, x + W_CB - 0.415, y + 1.635, cx(c + 1) - 0.8, y + 2.365)
    rect(M4, x - 1.2, y + 1.635, x - 0.085, y + 2.365)


for (c, r), net in site.items():
    bridge(c, r) if net == "CB" else unit(c, r, net)

# TOP and LTOP: metal 4 lines in the column gaps, a collector in the row gap under the
# inner ring's top row (only VSS tracks pass under it), a riser each beside the middle
# column.
YC = cy(NROW - 3) + 4.8
for cols, last in ((MSB_COLS, MID), (LSB_COLS, LSB_COLS[-1] + 1)):
    xs = [cx(c) - 1.0 for c in cols + [last]]
    for xl in xs:
        rect(M4, xl - 0.2, cy(2), xl + 0.2, YC)
    rect(M4, xs[0] - 0.2, YC - 0.2, xs[-1] + 0.2, YC + 0.2)
XT, XL = cx(MID) - 1.0, cx(MID + 1) - 1.0

# TOPR: metal 4 round the outside of the array: a line in the gap left of column 0 and
# one right of the last column, joined under the bottom row, and lines over the top row
# from each to its four units' pads (risen in the column gaps), the left one on to
# TOPR's riser beside TOP's. The bit tracks cross under the bottom line in metal 2: a
# metal 3 VSS shield lies between, the J band's VSS line widened up to the bottom row's
# plates (drawn down to it), so that no track shows, and the line is 8 um (Magic's side
# halo) from the J band's bit lines: 1.6 um from them it read 0.29 fF to the bit plates.
XR = cx(MID - 1) - 1.0                                 # TOPR's riser, one column left of TOP's
XRL, XRR = cx(0) - 1.0, cx(NCOL - 1) + 5.0             # left and right lines
YSH0, YSH1 = 30.4 + 0.7 * 11 + 0.05 - 0.165, Y0 - 1.34  # shield: the J band's VSS line, capm.11
YRB, YRT = YSH1 - 0.66, cy(NROW - 1) + 4.9            # bottom and top lines (centres)
rect(M3, XRL - 0.5, YSH0, cx(NCOL) + 0.5 + 0.165, YSH1)
for c in range(NCOL):
    via2(track_x(c, "VSS"), YRB, pad=False)
    rect(M3, cx(c) - 0.14, YSH1 - 0.1, cx(c) + 4.14, cy(0) - 0.44)
rect(M4, XRL - 0.2, YRB - 0.2, XRR + 0.2, YRB + 0.2)
rect(M4, XRL - 0.2, YRB - 0.2, XRL + 0.2, YRT + 0.2)
rect(M4, XRR - 0.2, YRB - 0.2, XRR + 0.2, YRT + 0.2)
rect(M4, XRL - 0.2, YRT - 0.2, XR + 0.2, YRT + 0.2)
rect(M4, cx(MID + 2) - 1.2, YRT - 0.2, XRR + 0.2, YRT + 0.2)
for c in (1, 2, 3, 4, 8, 9, 10, 11):
    rect(M4, cx(c) - 1.2, cy(NROW - 1) + 1.635, cx(c) - 0.8, YRT + 0.2)

# ---- switch rows -----------------------------------------------------------------------
# Below the array, behind the bottom dummy row and the J band: every gate line that
# switches after sampling stays over 20 um from TOP and LTOP, which cross no
# switching net at all (R14). Widths as in spice/tapir_cdac.spice, 4 um fingers at most.
W = {9: 8, 8: 4, 7: 2, 6: 1, 5: 0.5, 4: 8, 3: 4, 2: 2, 1: 1, 0: 0.5, "T": 0.5}
BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0, "T"]
Y_PP, Y_PR = 0.0, 0.8                                  # pfet drain lines, pfet diff bottom
PGATE = ["INONB", "RSTB"] + ["RONB%d" % k for k in range(9, -1, -1)]
RAILS = {"VDD": 11.2, "VREFB": 12.0, "VIN": 12.8, "VSS": 13.6}
NGATE = ["INON", "RSTI"] + ["RON%d" % k for k in range(9, -1, -1)] + \
        ["GON%d" % k for k in range(9, -1, -1)] + ["GONT"]
YLINE = dict(RAILS)
YLINE.update({n: 6.0 + 0.4 * i for i, n in enumerate(PGATE)})
YLINE.update({n: 14.4 + 0.4 * i for i, n in enumerate(NGATE)})
Y_NR, Y_P = 24.4, 29.4                                 # nfet diff bottom, nfet drain lines
JNETS = ["T", 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, "VSS"]
YJ = {n: 30.4 + 0.7 * i for i, n in enumerate(JNETS)}
YJ["VSS"] += 0.05                                      # 0.42 um from B9's: it is the shield's edge
# the risers of the supplies and of RSTI/RSTB at the right edge; RSTI/RSTB 8 um (Magic's side
# halo) from TOPR's right line, which read 0.05 fF to them at 3.7 um (against TOP's to them:
# the difference is a pedestal)
RISER = {n: cx(NCOL) + 0.5 + 0.8 * i for i, n in enumerate(("VSS", "VREFB", "VDD"))}
RISER.update({"RSTI": cx(NCOL) + 8.2, "RSTB": cx(NCOL) + 9.0})
XEND = {n: X0 for n in YLINE}                          # right end each bottom line needs


def use(net, x):
    XEND[net] = max(XEND[net], x)


def free_of_tracks(x):
    return all(abs(x - track_x(c, n)) >= 0.45
               for c in MSB_COLS for n in TRACKS_MSB[1:]) and \
        all(abs(x - track_x(c, n)) >= 0.45 for c in LSB_COLS for n in TRACKS_LSB[1:])


jspan = {n: [] for n in JNETS}
x = X0
for k in BITS:
    # one group a bit, beside its stub: p-tap, TG to VSS (standard nfet), TI to VIN and
    # TR to VREFB (lvt, under one lvtn); the pfets of TI and TR below them, n-tap first
    gx0, nf, wf = x, (2 if W[k] == 8 else 1), W[k] / (2 if W[k] == 8 else 1)
    tap(x, Y_NR, "p", RAILS["VSS"]); use("VSS", x + 0.3)
    tap(x, Y_PR, "n", RAILS["VDD"]); use("VDD", x + 0.3)
    x += 0.91
    gon = "GONT" if k == "T" else "GON%d" % k
    xg = x
    x1, d = mos(x, Y_NR, W[k], 0.15, nf, "n", False, +1, Y_P, RAILS["VSS"], YLINE[gon], impl=False)
    use(gon, d); use("VSS", x1); drains, pdr = [d], []
    x = xi = x1 + 0.6
    for src, gn, gp in (("VIN", "INON", "INONB"), ("VREFB", "RON%s" % k, "RONB%s" % k)):
        if k == "T" and src == "VREFB":
            break
        x1, d = mos(x, Y_NR, W[k], 0.35, nf, "n", True, +1, Y_P, RAILS[src], YLINE[gn], impl=False)
        drains.append(d); use(gn, d); use(src, x1)
        x1, d = mos(x, Y_PR, W[k], 0.35, nf, "p", True, -1, Y_PP, RAILS[src], YLINE[gp], impl=False)
        pdr.append(d); use(gp, d)
        x = x1 + 0.5
    xe = x - 0.5
    rect(NSDM, xg - 0.125, Y_NR - 0.125, xe + 0.125, Y_NR + wf + 0.125)
    rect(PSDM, xi - 0.125, Y_PR - 0.125, xe + 0.125, Y_PR + wf + 0.125)
    for yr in (Y_NR, Y_PR):
        rect(LVTN, xi - 0.18, yr - 0.18, xe + 0.18, yr + wf + 0.18)
    x = xe + 0.6
    # the plate node: a drain line over the nfets, metal 3 down to the pfets' drain line
    # at the taps' x, and a metal 2 stub up to the bit's J line where no track comes down
    xv = gx0 + 0.205
    xs = next(xx for xx in (g(xv + 0.6 + 0.05 * i) for i in range(400)) if free_of_tracks(xx))
    assert xs + 0.16 < x - 0.2, k
    rect(M2, xv - 0.185, Y_P - 0.13, max(drains + [xs]) + 0.16, Y_P + 0.13)
    rect(M2, xv - 0.185, Y_PP - 0.13, max(pdr) + 0.16, Y_PP + 0.13)
    via2(xv, Y_P); via2(xv, Y_PP); rect(M3, xv - 0.165, Y_PP, xv + 0.165, Y_P)
    rect(M2, xs - 0.14, Y_P, xs + 0.14, YJ[k] + 0.185); via2(xs, YJ[k], pad=False)
    jspan[k].append(xs)
XROW = x
rect(NWELL, X0 - 0.4, Y_PR - 0.4, XROW, Y_PR + 4.4)

# tracks: metal 2 under each column (shielded from TOP by the plates), from the bit's J
# line up to its highest unit in that column
rtop = {}                                              # (col, net) -> highest row
for (c, r), net in site.items():
    if net != "CB":
        n = "VSS" if net in ("D", "R") else net
        rtop[(c, n)] = max(r, rtop.get((c, n), 0))
for (c, n), r in rtop.items():
    tx = track_x(c, n)
    rect(M2, tx - 0.14, YJ[n] - 0.185, tx + 0.14, cy(r) - 0.25 + 0.185)
    via2(tx, YJ[n], pad=False)
    jspan[n].append(tx)
jspan["VSS"].append(RISER["VSS"])
for n, xs in jspan.items():
    rect(M3, min(xs) - 0.165, YJ[n] - 0.165, max(xs) + 0.165, YJ[n] + 0.165)

# ---- top-plate reset TGs, beside TOP's and TOPR's risers --------------------------------
# Above the top dummy row, at the comparator's edge. Their supplies and RSTI/RSTB come up
# the right edge in metal 3 and in from the right, crossing TOP's and TOPR's risers alike.
# TOPR's TG is TOP's drawn again one column to the left: the same devices, offsets and
# lines, so that its pedestal is TOP's.
Y_TD, Y_TR = cy(NROW - 1) + 5.9, cy(NROW - 1) + 6.7    # drain lines, diff bottom
TOPL = {"VREFB": Y_TR + 3.2, "RSTI": Y_TR + 3.7, "RSTB": Y_TR + 4.2, "VSS": Y_TR + 4.7, "VDD": Y_TR + 5.2}


def top_tg(xr):
    """p-tap, nfet 1/0.35 and pfet 2/0.35 (lvt, drains down to the node's line at Y_TD, which
    runs left to the riser at xr), n-tap. Returns (pfet's left edge, right edge, drain)."""
    x = xr + 0.6
    tap(x, Y_TR, "p", TOPL["VSS"])
    x1, _ = mos(x + 0.91, Y_TR, 1, 0.35, 1, "n", True, -1, Y_TD, TOPL["VREFB"], TOPL["RSTI"])
    xp0 = x1 + 0.8
    x1, dtp = mos(xp0, Y_TR, 2, 0.35, 1, "p", True, -1, Y_TD, TOPL["VREFB"], TOPL["RSTB"])
    tap(x1 + 0.5, Y_TR, "n", TOPL["VDD"])
    rect(M2, xr - 0.185, Y_TD - 0.13, dtp + 0.16, Y_TD + 0.13)
    via2(xr, Y_TD); via3(xr, Y_TD)
    return xp0, x1, dtp


xp0, x1, _ = top_tg(XR)                                # TOPR
rect(NWELL, xp0 - 0.4, Y_TR - 0.4, x1 + 1.31, Y_TR + 2.4)
xp0, x1, dtp = top_tg(XT)                              # TOP
# LTOP: pfet 1/0.5 (standard Vt: LTOP rises above VDD, R20) and nfet 1/0.35 (lvt)
x = x1 + 1.41
x1, _ = mos(x, Y_TR, 1, 0.5, 1, "p", False, -1, Y_TD, TOPL["VREFB"], TOPL["RSTB"])
rect(NWELL, xp0 - 0.4, Y_TR - 0.4, x1 + 0.4, Y_TR + 2.4)
x = x1 + 0.8
x1, dln = mos(x, Y_TR, 1, 0.35, 1, "n", True, -1, Y_TD, TOPL["VREFB"], TOPL["RSTI"])
tap(x1 + 0.5, Y_TR, "p", TOPL["VSS"])
rect(M2, XL - 0.185, Y_TD - 0.13, dln + 0.16, Y_TD + 0.13)            # LTOP
assert dtp + 0.16 + 0.3 < XL - 0.185
via2(XL, Y_TD); via3(XL, Y_TD)
for xr in (XT, XL):
    rect(M4, xr - 0.2, YC, xr + 0.2, Y_TD + 0.25)
rect(M4, XR - 0.2, YRT - 0.2, XR + 0.2, Y_TD + 0.25)
YTOP = TOPL["VDD"] + 0.6
for xr, name in ((XT, "TOP"), (XR, "TOPR")):
    rect(M4, xr - 0.2, Y_TD, xr + 0.2, YTOP)
    port(M4, name, xr, YTOP - 0.2)
for n, yl in TOPL.items():
    rect(M2, XR - 0.6, yl - 0.13, RISER[n] + 0.185, yl + 0.13)
    via2(RISER[n], yl)

# ---- bottom lines, risers, ports ----------------------------------------------------------
for n in ("RSTI", "RSTB", "VSS", "VREFB", "VDD"):
    use(n, RISER[n])
    via2(RISER[n], YLINE[n])
    rect(M3, RISER[n] - 0.165, YLINE[n] - 0.165, RISER[n] + 0.165, TOPL[n] + 0.165)
for n, yl in YLINE.items():
    w = 0.25 if n in RAILS else 0.13
    rect(M2, 0.0, yl - w, XEND[n] + 0.2, yl + w)
    port(M2, n, 0.3, yl)

os.makedirs("build/gds", exist_ok=True)
lib.write_gds("build/gds/tapir_cdac.gds")
(bx0, by0), (bx1, by1) = top.bounding_box()
nact = sum(1 for v in site.values() if v not in ("D", "CB", "R"))
ndum = sum(1 for v in site.values() if v == "D")
nrep = sum(1 for v in site.values() if v == "R")
print("tapir_cdac: %d active units, %d on TOPR, %d dummies, Cb W = %.3f um (Cu %.2f fF, Cp,LTOP %.2f fF, "
      "Cb %.2f fF), core %.1f x %.1f um" % (nact, nrep, ndum, W_CB, CU, CP_LTOP, CB, bx1 - bx0, by1 - by0))
