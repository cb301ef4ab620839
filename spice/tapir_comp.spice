* tapir_comp: the channel's clocked comparator: a two-stage preamp into a StrongARM latch,
* an SR latch of NAND gates and an output buffer.
* OUT = 1 when v(INP) > v(INN) (in the channel INP = TOP, INN = TOPR: DAC > VIN, the trial bit
* is dropped). The latch decides on CLK high; OUT holds the last decision while CLK is low.
* REF (REFOUT) feeds the offset trim's ladder, TRK (the logic's tracking line) times its step,
* TC6..TC0 (static) set it: 64 is no trim, a higher code moves the converter's trip point up.
.subckt tapir_comp INP INN CLK OUT IB REF TRK TC6 TC5 TC4 TC3 TC2 TC1 TC0 VDD VSS
* Operating points below: op at tt, 25 C, inputs at 0.9 V, CLK low (schematic). VT mismatch
* A/sqrt(W*L), kit A: nfet_01v8_lvt 5.46, nfet_01v8 3.36, pfet_01v8_lvt 10.9 mV*um.

* ---- bias: IB (10 uA from tapir_refbuf's IBC) into an NMOS diode; mirrors set both stages --
* diode and stage-1 tail 5/4, L = 4 for matching and rout: 2 uA/um, gm/ID 7.5, Vdsat 0.21 V (table),
* under the 0.31 V that the stage-1 pair leaves its tail at ss, -40 C, 1.62 V (0.37 V at tt)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 TL1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 uA into the PMOS bias diode (2/5 of IB, same 2 uA/um)
XMB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode 4 uA, stage-2 tail 2x (8 uA): 0.5 uA/um at L = 4, |VGS| 0.75 V, lvt for headroom (R2);
* at that density the tail stays in saturation (VDS - VDSAT 0.04 to 0.05 V over the corners)
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TL2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- stage 1: NMOS lvt pair, PMOS lvt diode loads ---------------------------
* pair 26/2, 52 um^2 (0.82 mV sigma, 30 samples, tt), held there: its 3.3 fF/um^2 adds to Cp on TOP,
* Cp/Ca <= 0.2 (R6); gm/ID 21.4, weak inversion: least Cgs for its area. INP up: S1M down
XM1 S1M INP TL1 VSS sky130_fd_pr__nfet_01v8_lvt W=26 L=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM2 S1P INN TL1 VSS sky130_fd_pr__nfet_01v8_lvt W=26 L=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
* loads 9/9: 81 um^2 >= 50, gm/ID 4.9 <= 8 (R6); gain ~4 (3.9 to 4.3), their mismatch x 4.9/21.4;
* output common mode VDD - VSG, 0.57 V (ss, -40 C) to 1.17 V (ff, 85 C): a PMOS stage 2 takes it
XMP1 S1M S1M VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=9 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMP2 S1P S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- stage 2: PMOS lvt pair, NMOS diode loads with cross-coupled NMOS --------
* pair 20/4, 80 um^2 (1.7 mV sigma / stage-1 gain ~4), gm/ID ~12; its gate and the loads' 25 uS set
* stage 1's recovery from a large trial (tau ~12 ns) within 200 kS/s. S2P rises when INP > INN
XMP3 S2M S1P TL2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 S2P S1M TL2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads: nfet_01v8 diodes 2/6, 12 um^2 (1 mV a device; preamp 0.93 mV sigma against 0.82 for stage 1
* alone, tt), gm/ID 8, VGS 0.77 V: the latch inputs' common mode; small beside the 200 fF hold caps
XMN3 S2M S2M VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 S2P S2P VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled at half the diode's W: cancels half its gm, stage-2 gain 3.4 to 3.6 (preamp 14.7 at
* tt, 13.6 to 15.6, R6 asks 15) without latching (gm_x/gm_d = 0.5 < 1); 1 LSB at 200 kS/s, tt
XMN5 S2M S2P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 S2P S2M VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch-input hold caps (MIM 10 x 10 um, ~200 fF): cut the latch pair's unequal Cgd kick (~0.1 V on
* 5 fF) ~40x; with stage 2's ~100 kohm (tau ~20 ns) they set the preamp's noise bandwidth (R6, R9)
XC2M S2M VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2P S2P VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ---- clock input: inverter pair on VDD (R4) ---------------------------------
XCI1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCI1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter drives the latch tail and four precharge gates (~15 fF)
XCI2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCI2P CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM latch --------------------------------------------------------
* input pair nfet lvt 4/1: 3.9 mV sigma / preamp gain 15 (twice the area moves the total < 1 %),
* small and fast; inputs 0.76 to 0.84 V start it in moderate inversion. S2P high: XA first, LA falls
XML1 XA S2P TLL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 XB S2M TLL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clocked tail 2/0.3 limits the current: the pair integrates ~1 ns before the cross-coupled pairs
* regenerate (less noise, less dynamic offset); 300 ns are available
XMLT TLL CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pairs
XML3 LA LB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 LB LA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 LA LB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 LB LA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and of the pair's drains while CLK is low (LA = LB = VDD)
XMR1 LA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 LB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 XA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 XB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- isolation: two inverters on each latch output ---------------------------
* Both are precharged alike, so the latch sees equal, state-free loads; an SR latch on LA/LB would
* load them by its stored bit (hysteresis, doc/failures.md)
XIA1 LAB LA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIA2 LAB LA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB1 LBB LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIB2 LBB LB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA3 SN LAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIA4 SN LAB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB3 RN LBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIB4 RN LBB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- SR latch (NAND pair, active-low set SN / reset RN) -----------------------
* Q = NAND(SN, QB), QB = NAND(RN, Q). Both high in precharge: hold.
XSA1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3 Q SN SA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4 SA QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3 QB RN SB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 SB Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output buffer: OUT = not QB = Q; a dummy inverter on Q balances the load
XBO1 OUT QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO2 OUT QB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD1 QD Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2 QD Q VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates on the preamp's nodes
C1 S1M VSS 5f
C2 S1P VSS 5f
C3 S2M VSS 5f
C4 S2P VSS 5f

* ---- offset trim (TC6..TC0): a charge step on INN, nothing on INP ---------------------------
* Code c = 16 m + p (m = TC6..TC4, p = TC3..TC0). Two trim capacitors Ct from INN (TOPR in the
* channel) to plates PF (fine) and PC (coarse). While TRK is high both plates sit on the ladder's
* tap V1; when TRK falls (one clock after TOPR's reset has opened) PF goes to V1 - p u and PC to
* V1 - 16 (m - 4) u: together -(c - 64) u, exactly 0 at c = 64. TOPR falls by (c - 64) u Ct/C_TOPR,
* so TOP - TOPR rises and the trip point (in VIN) moves up with the code. Referred to VIN the step
* is u Ct/Ca (Ca the DAC's capacitance at TOP): at balance TOP = TOPR, so q_dac/C_TOP =
* q_trim/C_TOPR, and TOP and TOPR are replicas: the pair's coupling drops out to first order.
* A MIM-to-MIM ratio (Ct = Cu) times a ladder ratio of like resistors times REF (REFOUT): flat in
* temperature, and it scales with REF as the LSB does. u = REF/304 = 2.96 mV at 0.9 V: about
* 0.087 mV a step at VIN (0.024 u at tt, comp_trim), -64 steps -5.5 mV, +63 steps +5.4 mV.
* The 2 Ct add 68 fF to INN (TOPR), which the DAC's replica does not hold: see the datasheet.

* static levels and TRK, each through a pair of kit inverters on VDD (R4): xB = not x, xI = x
XTC61N TC6B TC6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC61P TC6B TC6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC62N TC6I TC6B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC62P TC6I TC6B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC51N TC5B TC5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC51P TC5B TC5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC52N TC5I TC5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC52P TC5I TC5B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC41N TC4B TC4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC41P TC4B TC4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC42N TC4I TC4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC42P TC4I TC4B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC31N TC3B TC3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC31P TC3B TC3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC32N TC3I TC3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC32P TC3I TC3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC21N TC2B TC2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC21P TC2B TC2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC22N TC2I TC2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC22P TC2I TC2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC11N TC1B TC1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC11P TC1B TC1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC12N TC1I TC1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC12P TC1I TC1B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC01N TC0B TC0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC01P TC0B TC0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC02N TC0I TC0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC02P TC0I TC0B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRK1N TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTRK1P TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRK2N TRKI TRKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTRK2P TRKI TRKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim capacitors: one DAC unit each (cap_mim_m3_1 4 x 4 um, ~34 fF), so Ct/Ca is a ratio of
* like MIM units; two instances drawn side by side (they match); capm on INN, metal3 on the plate
XCTF INN PF sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTC INN PC sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* plate capacitance to VSS, ~135 fF each (8 x 8 um): the ladder's and switches' noise on a plate
* is ~kT/C and reaches INN x Ct/C(INN) = 0.026: 100 fF gave 9.3 uV sampled at INN at ff_hot
* (target 10), 200 fF held the coarse plate 0.034 LSB off at 150 ns at ss_cold (the tap's
* recovery through the ladder's 60 kohm; budget 0.02; comp_noise, comp_trim). Not matched
XCPF PF VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCPC PC VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* plate switches: V1 while TRK is high, the tree's selected tap after it falls; nfet only (every
* tap <= 0.35 V at REF = 0.945 V: VGS >= 1.27 V at 1.62 V). The brief overlap on TRK's edge
* (make before break) joins two ladder taps for ~0.1 ns: the plate is never left floating
XSPFT PF TRKI V1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPFS PF TRKB FT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPCT PC TRKI V1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPCS PC TRKB CT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- tap trees: static, one binary tree a plate; xB takes the tap of the lower code, xI the higher
* 2/0.5 nfets: the plate's charge passes three of them and a plate switch when TRK falls, ~2 kohm
* each at ss, -40 C, 1.62 V, small beside the tap's ~60 kohm; L = 0.5 keeps their off-leakage
* out of the taps (every tree node is always driven by one tap, none floats)
* fine tree: TC0..TC3 select F0 = V1, F1 .. F15 (p u under V1) into FT
XSFA0L FA0 TC0B V1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA0H FA0 TC0I F1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA1L FA1 TC0B F2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA1H FA1 TC0I F3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA2L FA2 TC0B F4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA2H FA2 TC0I F5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA3L FA3 TC0B F6 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA3H FA3 TC0I F7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA4L FA4 TC0B F8 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA4H FA4 TC0I F9 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA5L FA5 TC0B F10 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA5H FA5 TC0I F11 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA6L FA6 TC0B F12 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA6H FA6 TC0I F13 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA7L FA7 TC0B F14 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFA7H FA7 TC0I F15 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB0L FB0 TC1B FA0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB0H FB0 TC1I FA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB1L FB1 TC1B FA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB1H FB1 TC1I FA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB2L FB2 TC1B FA4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB2H FB2 TC1I FA5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB3L FB3 TC1B FA6 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFB3H FB3 TC1I FA7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFC0L FC0 TC2B FB0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFC0H FC0 TC2I FB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFC1L FC1 TC2B FB2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFC1H FC1 TC2I FB3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFTL FT TC3B FC0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFTH FT TC3I FC1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* coarse tree: TC4..TC6 select K0 (V1 + 64 u), K1, K2, K3, K4 = V1, K5, K6, K7 = VSS into CT
XSCA0L CA0 TC4B K0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA0H CA0 TC4I K1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA1L CA1 TC4B K2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA1H CA1 TC4I K3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA2L CA2 TC4B V1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA2H CA2 TC4I K5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA3L CA3 TC4B K6 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCA3H CA3 TC4I VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCB0L CB0 TC5B CA0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCB0H CB0 TC5I CA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCB1L CB1 TC5B CA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCB1H CB1 TC5I CA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCTL CT TC6B CB0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCTH CT TC6I CB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- the ladder: 136 like res_high_po units (W 1.41, L 12: ~3.1 kohm, 1.41 x 12 um for
* matching, 0.6 % sigma a unit), REF to VSS = 76 units in series = 236 kohm: 3.8 uA at 0.9 V
* (<= 4.4 uA at ff, 85 C, REF 0.945 V). A coarse step (16 u) is 4 units in series, a fine step
* (u) 4 units in parallel, so every tap is a ratio of like units: u = REF/304
* K7 = VSS (V1 - 48 u), K6, K5 (V1 - 16 u): 4 units in series (16 u) a step
XRL001 VSS LK6_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL002 LK6_0 LK6_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL003 LK6_1 LK6_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL004 LK6_2 K6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL005 K6 LK5_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL006 LK5_0 LK5_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL007 LK5_1 LK5_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL008 LK5_2 K5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
* fine section K5 .. F15 .. F1, F0 = V1 (48 u over VSS): 4 units in parallel (u) a step
XRL009 K5 F15 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL010 K5 F15 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL011 K5 F15 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL012 K5 F15 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL013 F15 F14 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL014 F15 F14 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL015 F15 F14 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL016 F15 F14 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL017 F14 F13 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL018 F14 F13 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL019 F14 F13 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL020 F14 F13 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL021 F13 F12 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL022 F13 F12 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL023 F13 F12 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL024 F13 F12 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL025 F12 F11 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL026 F12 F11 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL027 F12 F11 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL028 F12 F11 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL029 F11 F10 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL030 F11 F10 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL031 F11 F10 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL032 F11 F10 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL033 F10 F9 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL034 F10 F9 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL035 F10 F9 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL036 F10 F9 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL037 F9 F8 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL038 F9 F8 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL039 F9 F8 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL040 F9 F8 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL041 F8 F7 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL042 F8 F7 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL043 F8 F7 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL044 F8 F7 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL045 F7 F6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL046 F7 F6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL047 F7 F6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL048 F7 F6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL049 F6 F5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL050 F6 F5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL051 F6 F5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL052 F6 F5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL053 F5 F4 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL054 F5 F4 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL055 F5 F4 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL056 F5 F4 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL057 F4 F3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL058 F4 F3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL059 F4 F3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL060 F4 F3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL061 F3 F2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL062 F3 F2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL063 F3 F2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL064 F3 F2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL065 F2 F1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL066 F2 F1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL067 F2 F1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL068 F2 F1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL069 F1 V1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL070 F1 V1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL071 F1 V1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL072 F1 V1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
* V1 = K4, K3, K2, K1, K0 (V1 + 64 u): 4 units in series a step
XRL073 V1 LK3_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL074 LK3_0 LK3_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL075 LK3_1 LK3_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL076 LK3_2 K3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL077 K3 LK2_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL078 LK2_0 LK2_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL079 LK2_1 LK2_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL080 LK2_2 K2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL081 K2 LK1_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL082 LK1_0 LK1_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL083 LK1_1 LK1_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL084 LK1_2 K1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL085 K1 LK0_0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL086 LK0_0 LK0_1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL087 LK0_1 LK0_2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL088 LK0_2 K0 VSS sky130_fd_pr__res_high_po W=1.41 L=12
* the rest, K0 to REF: 48 units (192 u)
XRL089 K0 LT1 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL090 LT1 LT2 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL091 LT2 LT3 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL092 LT3 LT4 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL093 LT4 LT5 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL094 LT5 LT6 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL095 LT6 LT7 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL096 LT7 LT8 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL097 LT8 LT9 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL098 LT9 LT10 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL099 LT10 LT11 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL100 LT11 LT12 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL101 LT12 LT13 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL102 LT13 LT14 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL103 LT14 LT15 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL104 LT15 LT16 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL105 LT16 LT17 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL106 LT17 LT18 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL107 LT18 LT19 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL108 LT19 LT20 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL109 LT20 LT21 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL110 LT21 LT22 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL111 LT22 LT23 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL112 LT23 LT24 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL113 LT24 LT25 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL114 LT25 LT26 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL115 LT26 LT27 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL116 LT27 LT28 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL117 LT28 LT29 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL118 LT29 LT30 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL119 LT30 LT31 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL120 LT31 LT32 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL121 LT32 LT33 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL122 LT33 LT34 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL123 LT34 LT35 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL124 LT35 LT36 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL125 LT36 LT37 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL126 LT37 LT38 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL127 LT38 LT39 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL128 LT39 LT40 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL129 LT40 LT41 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL130 LT41 LT42 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL131 LT42 LT43 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL132 LT43 LT44 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL133 LT44 LT45 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL134 LT45 LT46 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL135 LT46 LT47 VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRL136 LT47 REF VSS sky130_fd_pr__res_high_po W=1.41 L=12
.ends tapir_comp
