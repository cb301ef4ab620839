* tapir_refbuf: unity-gain reference follower. OUT is REFOUT, the chip pin: it
* biases the off-chip thermistor divider (3.5 to 79 uA sourced over -40..85 C),
* carries 20 pF on the pin, and is the DAC reference VREFB and the comparator's VCM.
* Two-stage Miller amplifier: nfet_01v8_lvt input pair, pfet_01v8_lvt mirror and
* pfet_01v8_lvt common-source second stage (headroom at ss, -40 C, 1.62 V, R2),
* Miller Cc (cap_mim_m3_1) in series with a poly nulling resistor.
* Loop (architecture section 4, R9): wu = gm1/Cc ~ 2 pi 4.5 MHz, p2 = gm2/CL with
* CL = 20 pF pin + 2.2 pF DAC ~ 2 pi 14 MHz; Rz > 1/gm2 puts the Miller zero in
* the left half plane near 11 MHz.
* Currents at tt: bias leg 10 uA, first stage 40 uA (sets gm1 against the input
* noise over Cc: output noise ~ kT/Cc), second stage 145 uA sink plus the divider
* current (45 uA at 25 C), IBC 10 uA: 205 uA of the block's own.
* Sizing figures: gm/ID tables at tt, 25 C, |VDS| = 0.9 V (build/tables/gmid_*.csv).
*
* Ports: VREF  reference input, 0.9 V (0.855 to 0.945 V)
*        OUT   REFOUT, the buffered reference pin
*        IBIAS 10 uA bias current sunk from the pin into a diode nfet
*        IBC   10 uA sourced to the comparator's bias input
*        VDD VSS
*
* tapir_refbuf_core has the feedback input FB as a pin so that the loop bench
* can break the loop at the one wire that closes it; tapir_refbuf closes it.

.subckt tapir_refbuf VREF OUT IBIAS IBC VDD VSS
Xcore VREF OUT OUT IBIAS IBC VDD VSS tapir_refbuf_core
.ends tapir_refbuf

.subckt tapir_refbuf_core VREF FB OUT IBIAS IBC VDD VSS

* --- bias: IBIAS 10 uA into a diode; every current is a copy of it ---
* 2.5 uA/um at L = 2: gm/ID = 9.9, VGS = 0.75 V, vdsat = 0.18 V (table nfet_01v8);
* L = 2 for the copies' output resistance (gm/gds = 179)
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: four unit copies, 40 uA (20 uA a side); vdsat 0.18 V leaves >= 0.2 V of
* margin under the pair's source at 0.945 V in, 1.62 V, ss and tt, -40/85 C
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second-stage sink: 13 unit widths, 145 uA at VDS = 0.9 V; class A, so the output
* sinks at most this (the DAC's returned 0.36 pC is absorbed by the 20 pF pin first).
* Its gate is filtered: the 1:13 copy would multiply the diode's noise current
* into REFOUT (half the output noise before the filter).
XM7 OUT IBF VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=2 ad=15.08 as=15.08 pd=104.58 ps=104.58
* bias filter: 1112 ohm/um x 180 um + 2 x 590 ohm ends = 201 kohm, with 30 x 30 um
* of MIM (1.8 pF): corner 440 kHz, under the loop's 4 MHz
XRF IBIAS IBF VSS sky130_fd_pr__res_high_po_0p35 L=180
XCF IBF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* IBC: one unit copy folded through a PMOS mirror, 10 uA sourced to the comparator;
* 1.25 uA/um at L = 2: gm/ID = 6.6, vdsat = 0.28 V (table pfet_01v8_lvt)
XM8 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 IBC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- first stage ---
* input pair: W*L = 304 um^2 a device, sigma(VT) 0.31 mV (5.46 mV*um), 0.44 mV for
* the pair; 0.26 uA/um at L = 4: gm/ID = 16.8, VGS = 0.50 V (table nfet_01v8_lvt):
* 20 uA gives gm1 = 340 uS; moderate inversion keeps VGS low for tail headroom.
* XM1 (diode side) takes the feedback: VREF on XM2 is the non-inverting input.
XM1 X1 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=76 L=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
XM2 X VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=76 L=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* mirror load: 0.5 uA/um at L = 4: gm/ID = 6.8, vdsat = 0.25 V (table pfet_01v8_lvt).
* Low gm/ID keeps its offset share small: gm3/gm1 = 0.40 on 10.9 mV*um/sqrt(160);
* its pole gm3/(2 Cgg) = ft/2 = 13 MHz (table ft 26 MHz) stays ~3x above wu.
* lvt: a standard pfet would need VSG ~ 1.2 V at ss, -40 C and leave XM1 no VDS (R2).
XM3 X1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 X X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* --- second stage ---
* common-source pfet_01v8_lvt: 1.6 uA/um at L = 0.5 (145 uA + 45 uA divider at 25 C):
* gm/ID = 9.95, VSG = 0.56 V (table pfet_01v8_lvt): gm2 = 1.9 mS >= 1.8 mS (R9).
* Short L keeps its gate capacitance small beside Cc: Cgg = gm/(2 pi ft) = 0.22 pF
* (table ft 1.4 GHz). It sources the divider current too (3.5 to 79 uA).
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* --- Miller compensation ---
* Rz: res_high_po_0p69, 491 ohm/um x 2 um + 2 x 390 ohm ends = 1.76 kohm, ~3.4/gm2:
* the zero 1/(Cc (Rz - 1/gm2)) sits near 11 MHz in the left half plane and buys
* back the phase that the mirror pole takes (PM 68..87 deg over the corners)
XRZ X NZ VSS sky130_fd_pr__res_high_po_0p69 L=2
* Cc: 76 x 76 um at 2.0 fF/um^2 (1.78 to 2.23 over the passive corners) = 11.6 pF:
* gm1/Cc = 2 pi 4.6 MHz. Top plate on the resistor side; the bottom plate's
* parasitic sits on the driven node OUT.
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 W=76 L=76

* wire estimate
CWX X VSS 10f
* wire estimate
CWX1 X1 VSS 10f
* wire estimate
CWO OUT VSS 30f
.ends tapir_refbuf_core
