* tapir_por: MOS-only power-on reset with a temperature-compensated trip (R3): tap, a fraction of
* VDD from a stack of diode-connected pfet units, against vref, the falling VGS of a long nfet
* diode, at a 1 : 64 weak-inversion pair, then a Schmitt inverter and two inverters to POR_N (the MOS
* form of the diode/PTAT crossing in "Development and characterization of the Monitoring of Pixel
* System (MOPS) chip to monitor the ATLAS ITk Pixel Detector", section 6.8.1). No loop sets any
* current: no wrong stable state, no start-up circuit. POR_N is below VDD/2 from VDD = 0.31 V.
.subckt tapir_por VDD VSS POR_N
* Sizes are set for the release's mismatch (R10): vref follows tap through the bias, so each VT offset
* reaches the release amplified (kit A: pfet_01v8_lvt 10.9, nfet_01v8 3.4 mV*um). Figures: schematic,
* slow ramp unless named; sizes tried and their failures: doc/failures.md, "Power-on reset (tapir_por)".

* -- divider: identical pfet_01v8_lvt units 2/8 (16 um2, VT sigma 2.7 mV), each in its own n-well so
* -- the fraction holds over process; one above tap, 2 x 2 below at half its current density, which
* -- takes a weak-inversion dVGS off the top unit: tap = 2/3 (VDD - n*UT*ln2), 0.88 V at release
XD1_0 tap tap VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_0_0 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_0_1 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_1_0 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_1_1 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- capacitive divider: accumulation-mode pfet capacitor from VDD against the bias and input gates
* -- on tap (56 um2): tap keeps its fraction on a 10 us ramp; W = 33 (24 released late, 44 early)
XCT tap VDD tap tap sky130_fd_pr__pfet_01v8_lvt W=33 L=4 ad=9.57 as=9.57 pd=66.58 ps=66.58
* -- hysteresis: once released (y low) two units join the top one and tap rises about 2/3 n*UT*ln3:
* -- falling trip 66 to 150 mV below release (>= 60 mV, R3); switch 0.42/4, slow, not to kick tap
XHS h y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD_0 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD_1 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- bias mirror units pfet_01v8_lvt 0.42/10: a 1/4 unit's gate area, so pb charges as fast on a
* -- 10 us ramp, and nearer strong inversion, so a mV of VT moves their current half as much
XBP_0 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_3 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- bias: four nfet_01v8_lvt 0.5/20 in series (W 0.5: model bin), gate on tap: 0.13 uA at the trip
* -- (tt, 25 C), set by nfet parameters and the divider ratio, not the pfet VT; lvt: on early
XBN0 pb tap b1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN1 b1 tap b2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 b2 tap b3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3 b3 tap VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- tail bias: two units (half the bias) into the nb diode; XMT = 4 x XMB gives the tail twice the
* -- bias (0.3 uA at the trip) for speed; vref gets four units, so it comes up with the tail
XPT_0 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT_1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref branch: four units, the whole bias current
XPR_0 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_1 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_2 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_3 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- vref: two nfet_01v8 1/12 in series as one 1/24 diode (bins stop at L = 20), 0.71 V at the trip
* -- (tt, 25 C): nearer weak inversion, vref follows tap less and each offset's share shrinks
XMR_0 vref vref vr0 VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_1 vr0 vref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref push: pfet gate capacitance from VDD (inverted above VSG = 0.5 V) lifts vref on a fast
* -- ramp while the bias still charges the pair's gates; W = 3.75 (3: vref lags; 4.5: slow response)
XCV VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.75 L=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* -- comparator: four nfet_01v8 2/2 in series on tap (W/L 1/4, VT sigma 0.9 mV) against 16 1/1 in
* -- parallel on vref: 1 : 64 in weak inversion, trip at tap = vref + n*UT*ln64, a 2nd PTAT term
XM1_0 co tap m1s0 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_1 m1s0 tap m1s1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_2 m1s1 tap m1s2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_3 m1s2 tap cs VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_0 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_1 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_3 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_4 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_5 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_6 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_7 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_8 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_9 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_10 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_11 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_12 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_13 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_14 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_15 dm vref cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT cs nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -- load mirror: pfet_01v8_lvt 2/4 (8 um2, VT sigma 3.9 mV); lvt leaves co room at low supply
* -- (VSG 0.54 V at the trip, tt, 25 C; 0.30 to 0.80 V over the corners)
XP2 dm dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 co dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- Schmitt inverter on co (feedback XS5/XS6): a clean edge on a 30 ms ramp; nfets W = 1 lower its
* -- threshold, so that co at 0.77 VDD, before the bias is up, still reads high
XS1 x co s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 s1 co VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 x co s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 s2 co VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 s1 x VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6 s2 x VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- buffer: two inverters; y drives the hysteresis switch, POR_N drives the logic's bridge
* -- (about 10 fF plus an inverter): table inv Wn=1 into 20 fF: 66 ps
XI1n y x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p y x VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n POR_N y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p POR_N y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- co held high at low supply on a fast ramp, before the bias is up: accumulation-mode pfet
* -- capacitor from VDD (as XCT), 1/2, about 16 fF
XCO co VDD co co sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tapir_por
