* tapir_refbuf: unity-gain reference follower. OUT is REFOUT, the pin: it biases the off-chip
* thermistor divider (3.5 to 79 uA over -40..85 C), carries 20 pF and is the DAC's VREFB and
* the comparator's INN. Two-stage Miller amplifier: telescopic first stage (nfet_01v8_lvt pair
* and cascodes, pfet_01v8_lvt wide-swing cascoded mirror), pfet_01v8_lvt common-source second
* stage, Cc (cap_mim_m3_1) in series with a poly nulling resistor.
* Gain trim TG5..TG0 (static logic levels): REFOUT - VREF = (code - 32) x 81 uV (tt), code 32
* (100000) no trim; a ladder's taps drive an auxiliary pair beside the input pair.

.subckt tapir_refbuf VREF OUT IBIAS IBC TG5 TG4 TG3 TG2 TG1 TG0 VDD VSS
Xcore VREF OUT OUT IBIAS IBC TG5 TG4 TG3 TG2 TG1 TG0 VDD VSS tapir_refbuf_core
.ends tapir_refbuf

* FB is a pin of the core so that a loop bench can break the loop at the one wire that
* closes it; tapir_refbuf closes it.
.subckt tapir_refbuf_core VREF FB OUT IBIAS IBC TG5 TG4 TG3 TG2 TG1 TG0 VDD VSS
* Every lvt PMOS is there for headroom at ss, -40 C, 1.62 V (R2). Operating points
* below: tt, 25 C, VREF 0.9 V (0.855 to 0.945 V in use), schematic.

* --- bias: IBIAS 10 uA into a diode; every current is a copy of it ---
* 2.5 uA/um at L = 2: gm/ID = 9.9, VGS = 0.75 V, vdsat = 0.18 V;
* L = 2 for the copies' output resistance (gm/gds = 179)
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: nine copies W 1.5, 29.6 uA (the pair 27.1, XMCB's 2.5 joins); >= 0.14 V over vdsat at
* 0.945 V in, 1.62 V; not 40 uA: the PMOS side needs its low vdsat at ff, 85 C (output VSG 0.48).
* W 1.5 so that the trim pair's tail XMTA is a tenth copy alike (their ratio flat in temperature)
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* second-stage sink: 12.7 unit widths, 141 uA, all that the class-A output sinks (the 20 pF pin
* takes the DAC's 0.36 pC first); its gate filtered, as the 1:13 copy multiplies the diode's noise.
* W 50.75, not 52: 3.5 uA went to the trim pair's tail XMTA, so the trim adds only the ladder's
XM7 OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 W=50.75 L=2 ad=14.72 as=14.72 pd=102.08 ps=102.08
* bias filter: 1112 ohm/um x 180 um + 2 x 590 ohm ends = 201 kohm, with 30 x 30 um
* of MIM (1.8 pF): corner 440 kHz, under the loop's 3 MHz
XRF IBIAS IBF VSS sky130_fd_pr__res_high_po_0p35 L=180
XCF IBF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* PMOS bias for the cascode-bias leg XM11: a quarter-unit copy (2.5 uA) into a
* pfet_01v8_lvt diode 4/2 (0.6 uA/um: gm/ID 8.4, VSG 0.66 V)
XM8 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IBC, 10 uA to the comparator: its own leg, a unit copy into an lvt diode at 1.25 uA/um
* (gm/ID 6.5, vdsat 0.28 V) and a 1:1 PMOS copy, full at ss, -40 C too (doc/failures.md)
XM8C PBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9C PBC PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 IBC PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS cascode bias from TAIL: 2.5 uA into an lvt diode 1.5/8, VGS 0.81 V against the cascodes'
* 0.58 V: the pair's VDS 0.24 V at any input (VDS - vdsat >= 0.1 V at 1.62 V, refbuf_margin)
XM11 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB VCN VCN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS cascode bias: 2.5 uA into an lvt diode 3/4 (VSG 0.81 V): mirror VSD 0.28 V at tt, 0.1 V over
* vdsat at the corners, the cascodes >= 0.03 V at ff, 85 C (refbuf_margin prints both, R2)
XM12 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- first stage ---
* DC loop gain >= 80 dB at every corner with the divider's 11.5 kohm (85 C) on the output, so that
* REFOUT follows VREF within tens of uV: the converter's offset carries REFOUT - VREF in full.
* input pair 76/4 (304 um^2, 0.44 mV sigma for the pair), gm/ID 18.7 in weak inversion, gm1 260 uS;
* XM1 (diode side) takes the feedback, VREF on XM2 is the non-inverting input
XM1 D1 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=76 L=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
XM2 D2 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=76 L=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* cascodes 40/1, gm/ID 22: the NMOS side's output resistance up ~100x (gm*ro); short L keeps
* their source pole far above wu
XM1C X1 VCN D1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2C X VCN D2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror 80/4 (320 um^2), gm/ID 9.8: its offset counts gm3/gm1 = 0.52, held under the pair's by
* the area; gates on X1 (wide-swing), VSD ~ vdsat as the cascodes below set it
XM3 S3 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM4 S4 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
* PMOS cascodes 160/1, gm/ID 17: low vdsat, as mirror and cascode share VDD - X = 0.48 V at ff,
* 85 C; L = 1 for gm*ro (doc/failures.md)
XM3C X1 VCP S3 VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM4C X VCP S4 VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* --- gain trim: auxiliary pair, ladder, tap selection ---
* The correction is (gm_a/gm1) x Vt: Vt = (code - 32) x u, u = FB/1310 (like resistors: a ratio,
* flat in temperature and supply), gm_a/gm1 = I_a/I_1 = 0.12 (same type, L and current density,
* so the same gm/ID at every corner). Vt <= 22 mV against the pairs' 2 ID/gm = 105 mV (93 at
* -40 C, 116 at 85 C): compression 1.5 % of the trim, moving 0.3 %. Nothing scales with n UT.
* aux pair 9.1/4 at 1.64 uA each: the main pair's 13.6 uA per 76 um; drains on D1, D2 (same
* cascodes); XA2 beside XM2 (VREF side), so a higher code raises FB - VREF = (gm_a/gm1) Vt
XA1 D1 GN TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=9.1 L=4 ad=2.639 as=2.639 pd=18.78 ps=18.78
XA2 D2 GP TAILA VSS sky130_fd_pr__nfet_01v8_lvt W=9.1 L=4 ad=2.639 as=2.639 pd=18.78 ps=18.78
* aux tail 3.3 uA, a copy alike XMT1..9 (a lone W 1.6 beside W 4 units moved the ratio 8 % over
* -40..85 C, doc/failures.md); its noise is common to the pair
XMTA TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ladder from FB (so refbuf_loop's break at FB holds the aux path too): 79 like elements, each
* res_high_po_0p35 L = 9.5 (11.2 kohm): FB..T56 a chain of 56 across one element XRS, then 22
* to VSS. u = FB / (56 + 22 x 57) = 0.687 mV; 3.7 uA at tt, 4.6 at most (ff, res low, -40 C,
* VREF 0.945 V; L 8.25 gave 5.2), under the 5 uA the ladder may take. Every element alike, so
* ends and body share each ratio at every temperature; the chain's elements set the fine steps
XRS FB T56 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT0 FB T1 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT1 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT2 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT3 T3 T4 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT4 T4 T5 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT5 T5 T6 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT6 T6 T7 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT7 T7 T8 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT8 T8 T9 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT9 T9 T10 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT10 T10 T11 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT11 T11 T12 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT12 T12 T13 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT13 T13 T14 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT14 T14 T15 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT15 T15 T16 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT16 T16 T17 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT17 T17 T18 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT18 T18 T19 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT19 T19 T20 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT20 T20 T21 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT21 T21 T22 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT22 T22 T23 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT23 T23 T24 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT24 T24 T25 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT25 T25 T26 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT26 T26 T27 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT27 T27 T28 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT28 T28 T29 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT29 T29 T30 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT30 T30 T31 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT31 T31 T32 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT32 T32 T33 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT33 T33 T34 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT34 T34 T35 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT35 T35 T36 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT36 T36 T37 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT37 T37 T38 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT38 T38 T39 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT39 T39 T40 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT40 T40 T41 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT41 T41 T42 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT42 T42 T43 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT43 T43 T44 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT44 T44 T45 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT45 T45 T46 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT46 T46 T47 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT47 T47 T48 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT48 T48 T49 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT49 T49 T50 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT50 T50 T51 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT51 T51 T52 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT52 T52 T53 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT53 T53 T54 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT54 T54 T55 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRT55 T55 T56 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB0 T56 B1 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB1 B1 B2 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB2 B2 B3 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB3 B3 B4 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB4 B4 B5 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB5 B5 B6 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB6 B6 B7 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB7 B7 B8 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB8 B8 B9 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB9 B9 B10 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB10 B10 B11 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB11 B11 B12 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB12 B12 B13 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB13 B13 B14 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB14 B14 B15 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB15 B15 B16 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB16 B16 B17 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB17 B17 B18 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB18 B18 B19 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB19 B19 B20 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB20 B20 B21 VSS sky130_fd_pr__res_high_po_0p35 L=9.5
XRB21 B21 VSS VSS sky130_fd_pr__res_high_po_0p35 L=9.5
* tap trees of 2:1 TGs, no decoder: GP from T(32 - p), p = TG2..TG0; GN from T(8 m), m = TG5..TG3;
* code 32 (m 4, p 0) puts both gates on T32. lvt TGs (n 1/0.15, p 1/0.35): 27 kohm at ss, -40 C,
* 1.62 V (a minimum standard-Vt TG: 2.5 Mohm, whose noise on the gates added 18 uV at REFOUT);
* off, their gates are 0.7 V or more beyond the taps: no leakage to speak of. CD across the
* gates, 1.25 pF against their 0.3 pF at most: the trees' and taps' noise between the gates is
* kT/CD (57 uV, 7 uV at REFOUT), and FB's swing reaches both gates alike at any code
XCD GP GN sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* TG5..TG0 enter through a pair of minimum inverters each (R4): TGkB = not TGk, TGkI = TGk
XI51N TG5B TG5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI51P TG5B TG5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI52N TG5I TG5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI52P TG5I TG5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI41N TG4B TG4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI41P TG4B TG4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI42N TG4I TG4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI42P TG4I TG4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI31N TG3B TG3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI31P TG3B TG3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI32N TG3I TG3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI32P TG3I TG3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI21N TG2B TG2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI21P TG2B TG2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI22N TG2I TG2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI22P TG2I TG2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI11N TG1B TG1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI11P TG1B TG1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI12N TG1I TG1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI12P TG1I TG1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI01N TG0B TG0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI01P TG0B TG0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI02N TG0I TG0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI02P TG0I TG0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fine tree: GP = T(32 - p); TG0 picks within pairs, TG1 and TG2 between them
XF00AN T32 TG0B FA0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00AP T32 TG0I FA0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00BN T31 TG0I FA0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00BP T31 TG0B FA0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01AN T30 TG0B FA1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01AP T30 TG0I FA1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01BN T29 TG0I FA1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01BP T29 TG0B FA1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02AN T28 TG0B FA2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02AP T28 TG0I FA2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02BN T27 TG0I FA2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02BP T27 TG0B FA2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03AN T26 TG0B FA3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03AP T26 TG0I FA3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03BN T25 TG0I FA3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03BP T25 TG0B FA3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10AN FA0 TG1B FF0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10AP FA0 TG1I FF0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10BN FA1 TG1I FF0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10BP FA1 TG1B FF0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11AN FA2 TG1B FF1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11AP FA2 TG1I FF1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11BN FA3 TG1I FF1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11BP FA3 TG1B FF1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2AN FF0 TG2B GP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2AP FF0 TG2I GP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2BN FF1 TG2I GP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2BP FF1 TG2B GP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* coarse tree: GN = T(8 m); TG3 picks within pairs, TG4 and TG5 between them
XC00AN FB TG3B CA0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC00AP FB TG3I CA0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC00BN T8 TG3I CA0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC00BP T8 TG3B CA0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01AN T16 TG3B CA1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01AP T16 TG3I CA1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01BN T24 TG3I CA1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01BP T24 TG3B CA1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02AN T32 TG3B CA2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02AP T32 TG3I CA2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02BN T40 TG3I CA2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02BP T40 TG3B CA2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03AN T48 TG3B CA3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03AP T48 TG3I CA3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03BN T56 TG3I CA3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03BP T56 TG3B CA3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10AN CA0 TG4B CC0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10AP CA0 TG4I CC0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10BN CA1 TG4I CC0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10BP CA1 TG4B CC0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11AN CA2 TG4B CC1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11AP CA2 TG4I CC1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11BN CA3 TG4I CC1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11BP CA3 TG4B CC1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2AN CC0 TG5B GN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2AP CC0 TG5I GN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2BN CC1 TG5I GN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2BP CC1 TG5B GN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- second stage ---
* common-source pfet_01v8_lvt 150/0.8, gm/ID 9.4, gm2 1.79 mS (1.70 to 1.90); L = 0.8: VSG 0.48 V
* at ff, 85 C (the cascoded mirror's room above X) and low gds; it also sources the divider
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=150 L=0.8 ad=43.5 as=43.5 pd=300.58 ps=300.58

* --- Miller compensation: wu = gm1/Cc ~ 2 pi 3.5 MHz, p2 = gm2/CL ~ 2 pi 13 MHz ---
* Rz: res_high_po_0p69 L = 2, 1.76 kohm, ~3.2/gm2: the zero 1/(Cc (Rz - 1/gm2)) near 11 MHz in the
* left half plane buys back the phase of the mirror and cascode poles
XRZ X NZ VSS sky130_fd_pr__res_high_po_0p69 L=2
* Cc: MIM 76 x 76 um, 11.6 pF (2.0 fF/um^2; 1.78 to 2.23 over the corners): gm1/Cc = 2 pi 3.5 MHz;
* bottom plate on the driven node OUT
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 W=76 L=76

* wire estimates
CWX X VSS 10f
CWX1 X1 VSS 10f
CWO OUT VSS 30f
.ends tapir_refbuf_core
