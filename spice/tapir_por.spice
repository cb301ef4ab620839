* tapir_por: MOS-only power-on reset with a temperature-compensated trip (R3): tap, a fraction of
* VDD from a stack of diode-connected pfet units, against vref, the falling VGS of a long nfet
* diode, at a 1 : 64 weak-inversion pair, then a Schmitt inverter and two inverters to POR_N (the MOS
* form of the diode/PTAT crossing in "Development and characterization of the Monitoring of Pixel
* System (MOPS) chip to monitor the ATLAS ITk Pixel Detector", section 6.8.1). No loop sets any
* current: no wrong stable state, no start-up circuit. POR_N is low from the first 0.3 V of supply.
.subckt tapir_por VDD VSS POR_N
* Sizes are set device by device for the release's mismatch (R10): vref follows tap through the
* bias, so every VT offset reaches the release amplified. Kit VT mismatch A/sqrt(W*L):
* pfet_01v8_lvt 10.9, nfet_01v8 3.4 mV*um. Figures: schematic, slow ramp unless one is named.

* -- divider: identical pfet_01v8_lvt units 2/8, each in its own n-well (body = source) so that
* -- every unit sees the same VT and the fraction holds over process. One unit above tap, two rows
* -- of two parallel units below at half its current density, which takes a weak-inversion dVGS
* -- (PTAT) off the top unit: tap = 2/3 (VDD - n*UT*ln2), about 0.88 V at release (tt, 25 C).
* -- 16 um2 a unit for a VT sigma of 2.7 mV (a 1/4 unit, 5.4 mV, put 5 mV of release sigma on the
* -- top unit alone); L = 8 keeps DIBL out of the ratio; lvt keeps the units out of deep
* -- subthreshold, in the weak inversion that the dVGS term needs.
XD1_0 tap tap VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_0_0 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_0_1 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_1_0 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_1_1 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- capacitive divider beside the unit stack: at -40 C the units carry a few nA and cannot
* -- follow a 10 us ramp (alone, tap lagged 80 mV at ss, -40 C). An accumulation-mode pfet
* -- capacitor from VDD (gate above its own n-well, near-constant Cox) against the gates of the
* -- four bias nfets (40 um2 to VSS) and of the input stack XM1 (16 um2), no separate bottom
* -- capacitor. W = 33 with the input stack's gates on the bottom: W = 24 let tap lag on fast
* -- ramps (release 1.49 to 1.55 V on 10 to 26 us against 1.39 V slow, tt and ss, -40 C); W = 44
* -- put the 20 and 26 us releases 70 to 90 mV before the slow one (1.30 to 1.32 V); W = 9 ran
* -- tap at 0.55 to 0.58 of VDD on the 10 us ramp. A 5.75/4 top with a 2/4 bottom capacitor made
* -- tap stick on a falling supply at sf, -40 C once the bias gates hung on it (POR_N never fell).
XCT tap VDD tap tap sky130_fd_pr__pfet_01v8_lvt W=33 L=4 ad=9.57 as=9.57 pd=66.58 ps=66.58
* -- hysteresis: once released (y low) two units join the top one, tap rises by about 2/3 of
* -- n*UT*ln3 and the falling trip sits 66 to 150 mV below release (>= 60 mV, R3); one unit gave
* -- 46 to 69 mV, as vref follows tap less with the sizes below and a step of tap moves the trip
* -- less. The switch is a pfet gated by y, 0.42/4: at 0.42/0.35 the step of h kicked tap up
* -- 64 mV and back while vref followed, co rose again and POR_N fell 3 us after release and rose
* -- again (1 mismatch sample of 30, tt, 85 C, 30 ms ramp); L = 4 also leaks less into h when off
* -- (fs, 85 C: slow release 1.40 V at L = 0.35, 1.47 V at 4).
XHS h y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD_0 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD_1 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- bias: four nfet_01v8_lvt 0.5/20 in series, gate on tap (L = 80 in all: 0.13 uA at the trip,
* -- tt, 25 C, 0.09 to 0.20 uA over the corners at -40 to 85 C) into four pfet_01v8_lvt diode
* -- units, mirrored 1:1 to vref and 1:2 to the tail: at the trip the bias is a function of nfet
* -- parameters and the divider ratio, not of the pfet threshold. No loop: the current is a plain
* -- function of tap. lvt so that it turns on early in a 10 us ramp (VDD about 0.9 V at ss,
* -- -40 C; nfet_01v8 not before 1.3 V, and the release came late); four in series for the
* -- current. W = 0.5, not 0.42: nfet_01v8 0.42/20 stopped a run at ss with a fatal "Pclm not
* -- positive" (doc/failures.md, kit model bin).
* -- Before the bias turns on the comparator has no tail and co stays high.
* -- mirror units (XBP, XPT, XPR): pfet_01v8_lvt 0.42/10, 4.2 um2 of gate, as a 1/4 unit's, so
* -- that pb charges as fast on a 10 us ramp, at 1/6 the W/L of a 1/4 unit: the units run nearer strong
* -- inversion and a mV of VT moves their current about half as much (bias-to-vref mirror 21 ->
* -- 9 mV of release sigma). 0.42/20 halves that again, but pb, with twice the gate, turns on
* -- late: 10 us release 1.56 to 1.57 V at ss and fs, -40 C (0.42/16: 1.51 to 1.52 V).
XBP_0 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP_3 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN0 pb tap b1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN1 b1 tap b2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 b2 tap b3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3 b3 tap VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- tail bias: two units (half the bias) into the nb diode; XMT = 4 x XMB gives the tail twice
* -- the bias (0.3 uA at the trip): at 1x the response to a step is 0.25 us at ss, 85 C.
* -- vref gets four units, so that it comes up with the tail when the bias turns on: with vref on
* -- two units and the tail first, the pair compared tap with a vref still low and POR_N rose
* -- falsely at VDD = 0.94 V (tt, -40 C, slow ramp). A gate capacitor on nb that delayed the tail
* -- instead cost 0.1 to 0.2 V of late release on the 10 us ramp.
XPT_0 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT_1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref branch: four units, the whole bias current
XPR_0 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_1 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_2 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR_3 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- vref: two nfet_01v8 1/12 in series as one diode (W/L 1/24, the lower one in triode), 0.71 V
* -- at the trip (tt, 25 C; 0.74 V at -40 C, 0.68 V at 85 C). This W/L sits nearer weak inversion,
* -- so vref follows tap less (the bias stack's current rises steeply with tap), which shrinks
* -- every offset's share of the release and the process spread: fs, -40 C to sf, 85 C 1.45 to
* -- 1.32 V, against 1.46 to 1.27 V with 0.5/12 (the nfet_01v8 VT corner, +-27 mV, is the main
* -- term of that spread, then the nfet_01v8_lvt bias's VT and the pfet_01v8_lvt's). Two of 1/12
* -- since the kit's nfet_01v8 bins stop at L = 20; 2 x 1/16 put the trip at 1.48 V, 3 x 1/12 at
* -- 1.55 V. 24 um2 of gate: vref carries 40 um2 with the pair.
XMR_0 vref vref vr0 VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_1 vr0 vref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref start-up: gate capacitance from VDD (pfet, inverted above VSG = 0.5 V) carries vref up
* -- with a fast ramp while the bias still charges the pair's gates; without it vref lagged and
* -- POR_N rose falsely near 1.0 V on the 10 us ramp (the diode clamps any push above its DC
* -- value). W = 3.75: at 3, vref lagged at ff, 85 C and the 10 us release came 50 mV before the
* -- slow one (1.27 V); at 4.5 the step lifted vref with VDD and the response grew to 0.21 us at
* -- 85 C
XCV VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.75 L=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* -- comparator: nfet_01v8 pair, four 2/2 units in series on tap (W/L 1/4, 16 um2: VT sigma about
* -- 0.9 mV as a stack; a single 1/1, 4.5 mV, put 16 mV on the release sigma) against 16 units 1/1
* -- in parallel on vref (16 um2). Ratio 1 : 64 in weak to moderate inversion at 0.3 uA of tail
* -- (0.25 to 0.45 uA over the corners), so it trips at tap = vref + n*UT*ln64, a second PTAT
* -- term (0.17 V at 25 C): with 1 : 16 the trip fell 72 mV from -40 to 85 C at tt, with 1 : 64
* -- 15 mV. Tail twice the bias, mirrored (XMT).
* -- co is high before release.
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
* -- load mirror: pfet_01v8_lvt 2/4 (8 um2, VT sigma 3.9 mV; a 1/2, 7.7 mV, put 18 mV on the
* -- release sigma). lvt for room: VSG 0.54 V at the trip (tt, 25 C; 0.30 to 0.80 V over the
* -- corners) leaves co room at 1.2 V (a pfet_01v8 load released POR_N at 0.63 to 0.86 V on slow
* -- ramps). 1/8 and 2/8 made dm slow while the tail turned on: POR_N rose twice on 20 and 26 us
* -- ramps (tt and ss at -40 C, sf at 85 C).
XP2 dm dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 co dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- Schmitt inverter on co: clean edge on a 30 ms ramp, where co moves slowly; feedback pair
* -- XS5/XS6. nfets XS3/XS4 W = 1 lower its threshold: at VDD = 0.4 to 0.6 V, before the bias is
* -- up, co sits at only 0.77 VDD, and with 0.42 one mismatch sample of 30 (tt, 25 C, 10 us) read
* -- co as low and released at 0.54 V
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
* -- co held high at low supply on a fast ramp: an accumulation-mode pfet capacitor from VDD
* -- (gate on VDD above its own n-well, as XCT). Before the bias is up co only leaks: without it,
* -- with the 2/4 load mirror, co sat near 0.64 VDD at VDD = 0.7 to 0.85 V on the 10 us ramp
* -- (tt, -40 C) and one mismatch sample of 30 released at 0.74 V. 1/2 (about 16 fF, 3 nA on a
* -- 10 us ramp) holds it (low_max_v 0.11 V for that sample) and moves the 10 us release 10 to
* -- 22 mV up.
XCO co VDD co co sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tapir_por
