* tapir_comp: the channel's clocked comparator: a two-stage preamp into a StrongARM latch,
* an SR latch of NAND gates and an output buffer.
* OUT = 1 when v(INP) > v(INN) (in the channel INP = TOP, INN = VREFB: DAC > VIN, the trial bit
* is dropped). The latch decides on CLK high; OUT holds the last decision while CLK is low.
.subckt tapir_comp INP INN CLK OUT IB VDD VSS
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
.ends tapir_comp
