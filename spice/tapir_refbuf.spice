* tapir_refbuf: unity-gain reference follower. OUT is REFOUT, the pin: it biases the off-chip
* thermistor divider (3.5 to 79 uA over -40..85 C), carries 20 pF and is the DAC's VREFB and
* the comparator's INN. Two-stage Miller amplifier: telescopic first stage (nfet_01v8_lvt pair
* and cascodes, pfet_01v8_lvt wide-swing cascoded mirror), pfet_01v8_lvt common-source second
* stage, Cc (cap_mim_m3_1) in series with a poly nulling resistor.

.subckt tapir_refbuf VREF OUT IBIAS IBC VDD VSS
Xcore VREF OUT OUT IBIAS IBC VDD VSS tapir_refbuf_core
.ends tapir_refbuf

* FB is a pin of the core so that a loop bench can break the loop at the one wire that
* closes it; tapir_refbuf closes it.
.subckt tapir_refbuf_core VREF FB OUT IBIAS IBC VDD VSS
* Every lvt PMOS is there for headroom at ss, -40 C, 1.62 V (R2). Operating points
* below: tt, 25 C, VREF 0.9 V (0.855 to 0.945 V in use), schematic.

* --- bias: IBIAS 10 uA into a diode; every current is a copy of it ---
* 2.5 uA/um at L = 2: gm/ID = 9.9, VGS = 0.75 V, vdsat = 0.18 V;
* L = 2 for the copies' output resistance (gm/gds = 179)
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: three unit copies, 30 uA (the pair 27.5, XMCB's 2.5 joins); >= 0.14 V over vdsat at
* 0.945 V in, 1.62 V; not 40 uA: the PMOS side needs its low vdsat at ff, 85 C (output VSG 0.48)
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second-stage sink: 13 unit widths, 145 uA, all that the class-A output sinks (the 20 pF pin takes
* the DAC's 0.36 pC first); its gate filtered, as the 1:13 copy multiplies the diode's noise
XM7 OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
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
