* tapir_por: MOS-only power-on reset with a temperature-compensated trip (design review R3).
* POR_N is low from the first 0.3 V of supply and rises once VDD passes about 1.36 V; it falls again
* 0.10 to 0.15 V lower. The trip is the crossing of a rising and a falling temperature-dependent voltage,
* in MOS form (after "Development and characterization of the Monitoring of Pixel System (MOPS) chip
* to monitor the ATLAS ITk Pixel Detector", section 6.8.1, which crosses a diode's falling voltage
* with a PTAT one at a comparator, with no feedback loop):
*   tap  = a fraction of VDD from a stack of diode-connected pfet units; the lower devices run at
*          half the current density of the top one, which takes a weak-inversion dVGS (PTAT) off it;
*   vref = the falling VGS of a long nfet in moderate inversion (about -0.4 mV/K);
*   the comparator pair is 1 : 16 units in weak inversion, so it trips at tap = vref + n*UT*ln16
*          (a second PTAT term, about 0.1 V at 25 C).
* Release on a 30 ms ramp (bench por): 1.336 to 1.384 V over tt, ss_cold, ff_hot x -40, 85 C; on a
* 10 us ramp 0 to 27 mV later. Supply current 1.0 uA (ss, -40 C, 1.62 V) to 3.9 uA (ff, 85 C, 1.98 V).
* Known limit: the skewed kit corners move the trip (sf 1.09 to 1.14 V, fs 1.60 to 1.65 V), because
* vref's bias comes from a pfet_01v8_lvt source whose VT moves 0.14 V there (see the trip table).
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
* -- could not follow a 10 us ramp (tap lagged 80 mV at ss, -40 C); two accumulation-mode pfet
* -- capacitors (gate above their own n-well, near-constant Cox) set the same fraction, about 0.64
XCT tap VDD tap tap sky130_fd_pr__pfet_01v8_lvt W=5.75 L=4 ad=1.667 as=1.667 pd=12.08 ps=12.08
XCB VSS tap VSS VSS sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- hysteresis: once released (y low) a second unit joins the top one, tap rises by about 2/3 of
* -- n*UT*ln2 and the falling trip sits 0.07 to 0.15 V below release (>= 60 mV, R3)
XHS h y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD_0 tap tap h h sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- bias: three 0.42/20 pfet_01v8_lvt in series from VDD, gate at VSS: about 0.1 uA at 1.36 V,
* -- 0.25 uA at 1.8 V; one chain for the comparator tail (mirrored 1:2), one for vref
XPB0 b0 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 b1 VSS b0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 nb VSS b1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR0 r0 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1 r1 VSS r0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2 vref VSS r1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- vref: nfet_01v8 0.42/14 diode, about 0.7 V at 0.1 uA, moderate inversion (table nfet_01v8, L = 4,
* -- VGS 0.6 to 0.7 V: gm/ID 19 to 12); L chosen by sweep (10 to 16) so that the falling VGS balances
* -- the two PTAT terms: L = 10 put release at 1.25 V, L = 16 at 1.38 to 1.43 V
XMR vref vref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* -- vref start-up: gate capacitance from VDD (pfet, inverted above VSG = 0.5 V) carries vref up with
* -- a fast ramp while the 0.1 uA bias still charges the pair's gates; without it vref lagged and
* -- POR_N rose falsely near 1.0 V on the 10 us ramp (the diode clamps any push above its DC value)
XCV VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* -- comparator: nfet_01v8 pair, one unit on tap against 16 units on vref (W/L = 1/1 each, weak
* -- inversion at 0.1 to 0.2 uA); tail 2x the bias: a 1x tail left the 10 us release 50 mV late at
* -- 85 C (slow pair); pfet_01v8_lvt mirror load (VSG about 0.45 V leaves co room at 1.2 V).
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
XMT cs nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
