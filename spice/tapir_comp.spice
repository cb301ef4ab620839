* tapir_comp: two-stage preamp (gain 15.6 to 16.2) into a StrongARM latch, an SR latch
* of NAND gates and an output buffer. The SAR channel's clocked comparator.
*
* Convention: OUT = 1 when v(INP) > v(INN). In the channel INP = TOP and
* INN = VREFB, so OUT = 1 means DAC > VIN: the trial bit is dropped.
* The latch decides on CLK high (second half of each conversion clock); OUT
* holds the last decision while CLK is low (the SR latch keeps it through
* the StrongARM's precharge).
*
* Ports: INP, INN  inputs, common mode 0.86 to 0.95 V
*        CLK       from the SAR logic (0/VDD); enters through an inverter pair (R4)
*        OUT       decision, full-swing CMOS
*        IB        10 uA sunk into an NMOS diode (fed by tapir_refbuf's IBC)
*        VDD VSS
*
* Current: preamp 10 uA + 4 uA bias + 8 uA = 22 uA static from VDD (20.3 uA
* measured at tt), plus the 10 uA that IB brings; the latch draws only while
* it decides.
* Sizes cite build/tables/gmid_<device>.csv (tt, 25 C, |VDS| = 0.9 V) at the
* device's current per um; for L beyond the tables' 4 um, the L = 4 row at
* the same current per square.
*
* Offset (sigma at INP). Kit Pelgrom: nfet_01v8_lvt 5.46 mV*um, pfet_01v8_lvt
* 10.9 mV*um per device, a pair sqrt(2) more:
*   stage-1 pair 52 um^2                                   1.07 mV
*   stage-1 loads 81 um^2, x gm_load/gm_pair = 5.1/21      0.42 mV
*   stage-2 pair 80 um^2, / stage-1 gain 4.3               0.40 mV
*   stage-2 loads and latch pair, / gains                  ~0.35 mV
*   sum                                                    ~1.28 mV
* measured: 1.34 mV sigma over 30 fixed-seed samples at tt (benches/comp_offset.sp).
* The pair is smaller than the ~100 um^2 first planned: its input capacitance
* (3.2 fF/um^2 with Miller, .ac at tt: 322 fF at 100 um^2) gave Cp/Ca = 0.29
* on TOP against the 0.2 of R6; at 52 um^2 it is 170 fF and Cp/Ca = 0.150 to
* 0.188 over the corners (cdac_comp). Meeting 0.9 mV needs ~120 um^2, so
* a larger Ca or a bootstrapped input (left open).
*
* Noise (an estimate from .noise, preamp only, CLK low; ngspice has no
* periodic noise): 64 uV rms at INP at tt, 54 at ss_cold, 73 at ff_hot;
* times (Ca+Cp)/Ca = 1.16 that is 74 uV at the input at tt (budget 85 uV).
* Decision: 0.67 to 0.77 ns after CLK for 0.1 mV at INP over the corners;
* 0.59 to 0.85 ns in a conversion (cdac_comp tdec_ns); 300 ns are available.
.subckt tapir_comp INP INN CLK OUT IB VDD VSS

* ---- bias: IB into an NMOS diode; mirrors set both stages -------------------
* diode and stage-1 tail share L = 4 for matching and rout; 10 uA on W = 5 is
* 2 uA/um: table nfet_01v8_lvt L = 4, 1.98 uA/um: gm/ID 7.5, VGS 0.68 V,
* Vdsat 0.21 V, under the 0.31 V that the stage-1 pair leaves its tail at
* ss, -40 C, 1.62 V (0.37 V at tt).
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 TL1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 uA into the PMOS bias diode (2/5 of IB, same 2 uA/um)
XMB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode 4 uA, stage-2 tail 2x (8 uA): 1 uA/um, table pfet_01v8_lvt L = 4,
* 1.02 uA/um: gm/ID 5.2, |VGS| 0.88 V, Vdsat 0.34 V. lvt (R2): the tail keeps
* VDS 0.21 V at ss, -40 C, 1.62 V (0.25 V at tt).
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TL2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- stage 1: NMOS lvt pair, PMOS lvt diode loads ---------------------------
* pair W*L = 52 um^2: 1.07 mV pair sigma (see header for why not 100); 5 uA
* each on W = 26 is 0.19 uA/um: table nfet_01v8_lvt L = 2, 0.17 uA/um:
* gm/ID 21, VGS 0.46 V (weak inversion, least Cgs for its area).
* INP up -> S1M down, S1P up.
XM1 S1M INP TL1 VSS sky130_fd_pr__nfet_01v8_lvt W=26 L=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM2 S1P INN TL1 VSS sky130_fd_pr__nfet_01v8_lvt W=26 L=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
* loads: W*L = 81 um^2 >= 50 (R6); 5 uA on W/L = 1 is, per square, the
* table's pfet_01v8_lvt L = 4 row at 1.08 uA/um: gm/ID 5.1 <= 8, |VGS| 0.89 V.
* Stage-1 gain 21/5.1 ~ 4 (3.9 to 4.3 measured) and the loads' mismatch is
* referred to the input times 5.1/21. Output common mode VDD - VSG: 0.57 V
* (ss, -40 C), 0.87 V (tt), 1.17 V (ff, 85 C): a PMOS stage 2 takes it.
XMP1 S1M S1M VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=9 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMP2 S1P S1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- stage 2: PMOS lvt pair, NMOS diode loads with cross-coupled NMOS --------
* pair W*L = 80 um^2: 1.7 mV sigma, divided by stage-1 gain. 4 uA each on
* W = 20 is 0.2 uA/um: table pfet_01v8_lvt L = 4, 0.21 uA/um: gm/ID 9.3.
* S1M down -> MP4 conducts more -> S2P up: S2P rises when INP > INN.
XMP3 S2M S1P TL2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 S2P S1M TL2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads: standard-Vt diodes at W/L = 1/3 carry ~2.7 uA: per square the
* table's nfet_01v8 L = 4 row at 2 uA/um: gm/ID 7.7, VGS 0.79 V; they put the
* latch inputs at 0.76 to 0.84 V. The cross-coupled pair at half the diode's
* W cancels half its gm: stage-2 gain ~ 9.3/(7.7/2) ~ 2.4, 3.7 measured
* (total 15.6 to 16.2 over the corners), and the load cannot latch
* (gm_x/gm_d = 0.5 < 1).
XMN3 S2M S2M VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 S2P S2P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 S2M S2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN6 S2P S2M VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch-input hold caps (kit MIM, 10 x 10 um, ~200 fF): the latch pair's Cgd
* kicks S2P/S2M by ~0.1 V when CLK rises, and unequally (the winning side
* falls first); on 5 fF of wire this flipped 1.7 mV decisions. 200 fF cuts the
* kick ~40x, and with stage-2's ~100 kohm output (tau ~20 ns << 300 ns) it
* sets the preamp's noise bandwidth: .noise estimate 74 uV at 100 fF, 63 uV
* at 200 fF (tt, at INP, 56 um^2 pair).
XC2M S2M VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2P S2P VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ---- clock input: inverter pair on VDD (R4) ---------------------------------
XCI1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCI1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter drives the latch tail and four precharge gates (~15 fF)
XCI2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCI2P CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM latch --------------------------------------------------------
* input pair nfet lvt W*L = 4 um^2 (3.9 mV pair sigma, / preamp gain 16);
* inputs at 0.76 to 0.84 V: table nfet_01v8_lvt L = 1, VGS 0.54 V at 1 uA/um,
* so the pair starts in moderate inversion as the tail turns on.
* S2P high (INP > INN) discharges XA first -> LA falls.
XML1 XA S2P TLL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 XB S2M TLL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clocked tail: W/L = 2/0.3 limits the integration current, so the pair
* integrates over ~1 ns before the cross-coupled pairs regenerate (less noise,
* less dynamic offset); 300 ns are available.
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
* Both are precharged to the same state, so the latch sees equal, state-free
* loads. Without them the SR latch's gate capacitance depended on its stored
* bit and the latch repeated its last decision (hysteresis, docs/failures.md).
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

* wire estimate
C1 S1M VSS 5f
* wire estimate
C2 S1P VSS 5f
* wire estimate
C3 S2M VSS 5f
* wire estimate
C4 S2P VSS 5f
.ends tapir_comp
