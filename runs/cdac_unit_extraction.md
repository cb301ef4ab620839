# tapir_cdac: one-unit extraction, the bridge and the couplings on TOP (R14, R15)

Runs of 2026-12-22 on commit 426d97f with the working tree's layout/tapir_cdac.py,
layout/unit_extract.py and spice/tapir_cdac.spice (XCB W = 4.105). All capacitances
below are from Magic (kit tech sky130A, capacitance only) on the drawn layout, unless
a line says it comes from the kit's device models. fF throughout.

Commands, from the project's root:

    python3 layout/tapir_cdac.py              # writes build/gds/tapir_cdac.gds
    signoff run signoff/cdac.toml --only drc,lvs -j 2
    signoff extract signoff/cdac.toml tapir_cdac    # build/extracted/tapir_cdac.spice
    python3 layout/unit_extract.py            # the one-unit cuts, Magic directly
    signoff sim signoff/cdac.toml cdac_weights --corner C -j 2 --out build/signoff/cdac_layout_C

Checks: KLayout and Magic (drc(full)) DRC, no violation; LVS, "121 devices and 40 ports
match" (63 units, Cb, 57 MOS). Core 71.9 um x 105.8 um.

## One unit, extracted alone (layout/unit_extract.py)

The B9 unit at column 2, row 3 of the array, cut out of build/gds/tapir_cdac.gds with
its capm, metal 3 plate, via3 and metal 4 (metal 2 tracks left out):

| cut | device | top to bottom plate, beyond the device | top to substrate | bottom plate to substrate |
|---|---|---|---|---|
| as in the array: pad on the two via3, strap, 4.6 um of the metal 4 line | cap_mim_m3_1 w=4 l=4 (34.62 fF, kit model at tt) | 0.294 | 0.404 | 0.969 |
| pad only (0.33 x 0.73 um of metal 4, all over the capm) | same | 0.119 | 0.068 | 0.949 |

Every stray term of the pad-only cut is Magic's metal-4-over-capm term, which capm
shields in silicon (R15): 0.119 fF top to bottom and 0.068 fF to substrate a pad. The
rest of the "array" cut (0.175 and 0.336 fF) is the strap over the plate's margin and
the line over field, which are real.

## The full core (build/extracted/tapir_cdac.spice)

Capacitors on TOP and LTOP (every other net has none to them):

| | VSS | VREFB | VDD | RSTI | RSTB | other | to the plates (a unit) |
|---|---|---|---|---|---|---|---|
| TOP | 14.146 | 0.421 | 0.243 | 0.074 | 0.112 | LTOP 1.087, P4 0.168 | P9 7.865, P8 4.124, P7 1.866, P6 0.958, P5 0.503 (0.494 a unit) |
| LTOP | 11.940 | 0.256 | 0.053 | 0.059 | 0.068 | | P4 7.679, P3 4.120, P2 1.867, P1 0.942, P0 0.504, PT 0.497 (0.488 a unit) |

Reset TGs, from the kit's models (ngspice 45 .ac at 1 MHz, tt, gate lines off,
RSTI = 0, RSTB = 1.8 V, VREFB 0.9 V, node at 0.9 V; devices with the extracted ad, pd):
LTOP's (nfet 1/0.35 + pfet 1/0.35) 1.10 fF; TOP's (nfet 1/0.35 + pfet 2/0.35) 1.52 fF.
The deck, one for each TG:

    * LTOP's reset TG, off (RSTI = 0, RSTB = VDD), its capacitance seen from LTOP at 0.9 V
    .lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
    VL ltop 0 dc 0.9 ac 1
    VR vrefb 0 0.9
    VDD vdd 0 1.8
    VRB rstb 0 1.8
    VRI rsti 0 0
    XRLN ltop rsti vrefb 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
    XRLP ltop rstb vrefb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.3 as=0.3 pd=2.6 ps=2.6
    .control
    set num_threads=1
    ac lin 1 1e6 1e6
    let c = abs(imag(i(VL)))/(2*3.14159265*1e6)
    print c
    .endc
    .end

(for TOP, the pfet line reads XRTP ltop rstb vrefb vdd ... W=2 L=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6.)

## Cb

One LSB-side unit must weigh 1/32 of an MSB-side unit. With s, a unit's stray from top
to bottom plate (alike on both sides, so it goes with Cu), and C_LT, the wire
capacitance from LTOP to TOP beside Cb:

    Cb + C_LT = (32 (Cu + s) + Cp,LTOP) / 31

Magic's metal-4-over-capm terms are taken out (R15), 0.119 and 0.068 fF a pad:

| term | figure |
|---|---|
| Cu, kit model at tt, W = L = 4 | 34.62 |
| s = 15.609/32 - 0.119 | 0.369 |
| Cp,LTOP = 12.376 wire - 33 pads x 0.068 + 1.10 TG | 11.23 |
| C_LT = 1.087 - 0.119 (Cb's own pad) | 0.968 |
| Cb = (32 x 34.99 + 11.23)/31 - 0.968 | 35.51 |
| drawn: W = 4.105 um, L = 4 um (kit model at tt) | 35.50 |

Check with these figures: 32 x (LSB unit's weight)/(MSB unit's weight) = 0.99936 without
Magic's pad terms (the 0.006 fF between the two sides' s, and the 5 nm grid), 0.99735
with them, as the extracted netlist simulates. The ratio holds over the passive corners
since only W is stretched. Cb was first drawn at W = 4.14 (with Cp,LTOP a guessed 2 fF);
the figures above are from the extraction at W = 4.105, which differs from the first
by 0.003 fF (LTOP to VSS) and 0.007 fF (TOP to LTOP); W stays 4.105 on the 5 nm grid.

## Ca, Cp of TOP, Cp/Ca

| | as extracted (Magic) | without Magic's pad terms |
|---|---|---|
| Ca = 31 (Cu + s) + the LSB side through Cb | 1124.0 | 1120.2 |
| Cp of TOP: wire to VSS, VREFB, VDD, RSTI, RSTB | 15.00 | 12.89 (31 pads x 0.068 out) |
| + TOP's reset TG (models) | 16.52 | 14.41 |
| Cp/Ca | 0.0147 | 0.0129 |

TOP's stray to the bit plates (0.494 fF a unit) and to LTOP are in Ca and Cb, not in Cp.
TOP's run to the comparator is outside the core (R16).

## R14: coupling of TOP to the lines that switch after sampling

Sum over INON, INONB, RON9..0, RONB9..0, GON9..0, GONT of C(TOP, net) x 1.98 V: the
extracted netlist (ext2spice cthresh 0) has no capacitor between TOP and any of them,
nor between LTOP and any of them: 0 fF, 0 fC against 0.25 fC. The nearest of those lines
is more than 20 um from TOP. RSTI and RSTB, which switch at the sampling instant, have
0.074 and 0.112 fF to TOP.

## Bench cdac_weights on the extracted core (signoff sim, one corner a run)

| corner | weight_err_lsb | worst bit | feedthrough_lsb | step_sum_v |
|---|---|---|---|---|
| tt | 0.140 | B8 +0.140 | 0.0009 | 0.8629 |
| ss_cold | 0.133 | B8 +0.133 | 0.0008 | 0.8677 |
| ff_hot | 0.154 | B4 +0.154 | 0.0123 | 0.8570 |

Row bit_weight ≤ 0.5 LSB, feedthrough target ≤ 0.3 LSB. TOP's 0.168 fF to P4 adds
about 0.15 LSB to B4 before the bench's normalisation (0.168 fF against 35.1 fF for
32 LSB): on TOP a coupling weighs 32 times what it would on LTOP.

## 2026-12-22, commit f7de6e6: TOPR, the outer ring, LTOP's standard-Vt pfet

Layout with TOPR (32 units in an outer ring, TOP's TG drawn again for it) and LTOP's
reset pfet at standard Vt, 1/0.5 (design review R19, R20); core 89.2 x 125.6 um.
`signoff run signoff/cdac.toml -j 4`: DRC (KLayout, Magic) clean, LVS "155 devices and
41 ports match", SIGNOFF PASS. `signoff extract signoff/cdac.toml tapir_cdac` (at Cb
W = 4.105, then 4.100: the figures below move by 0.001 fF at most between the two).
`python3 layout/unit_extract.py` on the same B7 unit at its new site (column 3, row 4):
0.294 / 0.404 / 0.969 fF as cut in the array, 0.119 / 0.068 / 0.949 fF pad only, as above.

| | VSS | VREFB | VDD | RSTI | RSTB | other |
|---|---|---|---|---|---|---|
| TOP | 14.386 | 0.457 | 0.289 | 0.091 | 0.132 | LTOP 1.163, TOPR 0.163, P4 0.168; P9..P5 as before |
| LTOP | 12.404 | 0.242 | 0.054 | 0.059 | 0.077 | TOPR 0.053; P4..P0, PT 15.610 |
| TOPR | 42.550 | 0.611 | 0.319 | 0.097 | 0.122 | TOP 0.163, LTOP 0.053, P9..P0 and PT 0.014 together |

Reset TG on LTOP (lvt nfet 1/0.35, standard pfet 1/0.5; the .ac deck above with the
pfet line `XRLP ltop rstb vrefb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ...`): 1.15 fF.

Cb (layout/tapir_cdac.py's header): Cp,LTOP = 12.887 - 33 x 0.068 + 1.15 = 11.79;
s = 15.610/32 - 0.119 = 0.369; C_LT = 1.163 - 0.119 = 1.044;
Cb = (32 x 34.99 + 11.79)/31 - 1.044 = 35.46 fF, drawn W = 4.100 um (was 4.105).

R14 on TOPR: no capacitor to INON, INONB, RONk, RONBk, GONk or GONT; 0.014 fF to the
bit plates (x 0.9 V: 0.013 fC) and 0.053 fF to LTOP (x 0.85 V: 0.045 fC), against 0.25 fC.
On the way there (same commands, earlier drafts of the layout): TOPR's units on the
inner ring read 0.68 fF to the bit plates, 1.37 fF to TOP and 0.85 fF to LTOP; a TOPR
line 1.6 um above the J band's B9 line, over a VSS shield, 0.29 fF to the bit plates;
RSTI/RSTB risers 3.7 um from TOPR's right line, 0.05 fF more to each than TOP has.

cdac_weights on this extraction (`signoff run signoff/cdac.toml -j 4`; steps now read
on TOP - TOPR): bit_weight 0.141 (ss_cold) to 0.206 LSB (ff_low_hot), feedthrough
0.0007 to 0.012 LSB.
