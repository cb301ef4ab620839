* tapir_por: MOS-only power-on reset with a temperature-compensated trip (design review R3).
* POR_N is low from the first 0.3 V of supply and rises once VDD passes about 1.37 V; it falls again
* 71 to 89 mV lower. The trip is the crossing of a rising and a falling temperature-dependent voltage,
* in MOS form (after "Development and characterization of the Monitoring of Pixel System (MOPS) chip
* to monitor the ATLAS ITk Pixel Detector", section 6.8.1, which crosses a diode's falling voltage
* with a PTAT one at a comparator, with no feedback loop):
*   tap  = a fraction of VDD from a stack of diode-connected pfet units; the lower devices run at
*          half the current density of the top one, which takes a weak-inversion dVGS (PTAT) off it;
*   vref = the falling VGS of a long nfet diode, biased by a current that a long nfet stack with its
*          gate on tap sets, mirrored by pfet units 1:1 (vref) and 1:2 (tail): at the trip the bias is
*          a function of nfet parameters and the divider ratio, not of the pfet threshold;
*   the comparator pair is 1 : 16 units in weak inversion, so it trips at tap = vref + n*UT*ln16
*          (a second PTAT term, about 0.1 V at 25 C).
* A Schmitt inverter and two inverters drive POR_N; once released, a second unit joins the top one of
* the divider (hysteresis). No loop sets any current: no wrong stable state, no start-up circuit.
* Figures (schematic): runs/por_trip_table.md (trip over the process corners, bench por at the CI
* corners, supply current 1.2 to 4.2 uA), runs/por_mismatch.md (release under mismatch).
* No logic input. Every device's body is its well: pfet units carry their own n-well (body = source)
* so that every unit of the divider sees the same VT and the fraction holds over process.
.subckt tapir_por VDD VSS POR_N
* -- divider: identical pfet_01v8_lvt units W/L = 1/4 (L = 4 keeps DIBL out of the ratio; lvt keeps
* -- the units out of deep subthreshold: VSG about 0.45 V each at release, table pfet_01v8_lvt L = 4:
* -- 15 nA per um, gm/ID 17, weak inversion as the dVGS term needs). One unit above tap,
* -- two rows of two parallel units below: tap = 2/3 (VDD - n*UT*ln2), about 0.87 V at release.
XD1_0 tap tap VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2_0_0 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2_0_1 m1 m1 tap tap sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2_1_0 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2_1_1 VSS VSS m1 m1 sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- capacitive divider in parallel with the unit stack: at -40 C the units carry a few nA and
* -- could not follow a 10 us ramp (tap lagged 80 mV at ss, -40 C); the fraction is set by an
* -- accumulation-mode pfet capacitor from VDD (gate above its own n-well, near-constant Cox) against
* -- the gates of the four bias nfets (40 um2 to VSS), no separate bottom capacitor. W = 24: with
* -- W = 9 tap ran at 0.55 to 0.58 of VDD on the 10 us ramp, the bias turned on late and the
* -- release came at 1.51 to 1.62 V; the first cut's 5.75/4 top with 2/4 bottom made tap stick on a
* -- falling supply at sf, -40 C once the bias gates hung on it (POR_N never fell)
XCT tap VDD tap tap sky130_fd_pr__pfet_01v8_lvt W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* -- hysteresis: once released (y low) a second unit joins the top one, tap rises by about 2/3 of
* -- n*UT*ln2 and the falling trip sits 70 to 90 mV below release (>= 60 mV, R3)
XHS h y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD_0 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- bias: four nfet_01v8_lvt 0.5/20 in series, gate on tap (L = 80 in all: 0.14 uA at the trip, tt,
* -- 0.11 to 0.16 uA over the corners) into four pfet_01v8_lvt diode units. No loop, so no wrong
* -- stable state and no start-up circuit: the current is a plain function of tap. lvt so that it turns
* -- on early in a 10 us ramp (VDD about 0.9 V at ss, -40 C; with nfet_01v8 not before 1.3 V, and the
* -- release came late); four in series for the current. W = 0.5, not 0.42: the kit's nfet_01v8
* -- 0.42/20 bin stops ss with a fatal Pclm < 0. Before the bias turns on the comparator has no tail
* -- and co stays high.
XBP_0 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP_1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP_2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP_3 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0 pb tap b1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN1 b1 tap b2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 b2 tap b3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3 b3 tap VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- tail bias: two units (1/2 of the bias) into the nb diode; XMT = 4 x XMB gives the tail twice
* -- the bias (0.3 uA at the trip): with 1x the response to a step was 0.25 us at ss, 85 C.
* -- vref gets four units, so that it comes up with the tail when the bias turns on: with vref on two
* -- units and the tail first, the pair compared tap with a vref still low and POR_N rose falsely at
* -- VDD = 0.94 V (tt, -40 C, slow ramp). A gate capacitor on nb that delayed the tail instead cost
* -- 0.1 to 0.2 V of late release on the 10 us ramp.
XPT_0 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref branch: four units, the whole bias current
XPR_0 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR_1 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR_2 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR_3 vref pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- vref: nfet_01v8 0.5/19 diode, 0.76 V at the trip (tt; 0.80 V at -40 C, 0.74 V at 85 C; moderate
* -- inversion). L sets the centre, by the slow-triangle trip (tt), here with the first lvt bias:
* -- L = 18 gave 1.30 to 1.37 V, 19 gives 1.33 to 1.41 V; the process spread puts the window edges at
* -- sf, 85 C (1.24 V) and fs, -40 C (1.51 V)
XMR_0 vref vref VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- vref start-up: gate capacitance from VDD (pfet, inverted above VSG = 0.5 V) carries vref up with
* -- a fast ramp while the bias still charges the pair's gates; without it vref lagged and POR_N rose
* -- falsely near 1.0 V on the 10 us ramp (the diode clamps any push above its DC value). W = 3.75:
* -- with 3, vref lagged at ff, 85 C and the 10 us release came 50 mV before the slow one (1.27 V);
* -- with 4.5 the step lifted vref with VDD and the response grew to 0.21 us at 85 C
XCV VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.75 L=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* -- comparator: nfet_01v8 pair, one unit on tap against 16 units on vref (W/L = 1/1 each, weak
* -- inversion at 0.3 uA); tail twice the bias (XMT); pfet_01v8_lvt mirror load (VSG about
* -- 0.45 V leaves co room at 1.2 V).
* -- co is high before release.
XM1 co tap cs VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XP2 dm dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 co dm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- Schmitt inverter on co: clean edge on a 30 ms ramp, where co moves slowly; feedback pair XS5/XS6
XS1 x co s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 s1 co VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 x co s2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 s2 co VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5 s1 x VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6 s2 x VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- buffer: two inverters; y drives the hysteresis switch, POR_N drives the logic's bridge
* -- (about 10 fF plus an inverter): table inv Wn=1 into 20 fF: 66 ps
XI1n y x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p y x VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n POR_N y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p POR_N y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tapir_por
