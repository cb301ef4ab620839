* tapir_cdac: 10-bit split-capacitor DAC with bottom-plate sampling, its
* switches and their local break-before-make drivers.
*
* Array: MSB side 16-8-4-2-1 Cu on TOP (B9..B5); LSB side 16-8-4-2-1 Cu plus one
* terminating Cu on LTOP (B4..B0, T); bridge Cb from LTOP to TOP.
* Cu = sky130_fd_pr__cap_mim_m3_1 W = L = 4 um (4.15 x 4.15 um drawn+dw, 2 fF/um^2,
* 34 fF; 29 to 40 fF over the passive corners), one instance a unit so that each
* draws its own mismatch (kit: 0.47 %*um/sqrt(area) -> 0.11 % a unit).
* Every unit has its top plate (c0, first terminal) on TOP or LTOP and its
* bottom plate (metal3, c1) on the switched node: the larger bottom-plate
* parasitic then loads a driven node, not TOP.
* Ca (seen from TOP) = 31 Cu + the LSB side through Cb = 32 Cu ~ 1.09 pF.
*
* Operation (architecture 3):
*   RST_TOP = 1 : TOP and LTOP tied to VREFB.
*   TRK = 1     : every bottom plate (the terminating unit's too) tied to VIN.
*   RST_TOP falls (c4): charge on TOP fixed at VREFB - VIN (sampling instant).
*   TRK = 0     : bit k's plates on VREFB (Bk = 1) or VSS (Bk = 0); T on VSS.
*   Then TOP - VREFB = (DAC - VIN) * Ca/(Ca + Cp), DAC = VREFB * code/1024.
*
* Logic inputs (TRK, RST_TOP, B9..B0) are 0/VDD and each enters through a pair
* of kit inverters on VDD (R4). Break-before-make is local:
*   INON  = TRK and TRKD  (VIN switches on late, off at once)
*   CONV  = not (TRK or TRKD) (plate drivers enabled only once VIN switches are off)
*   TRKD  = TRK through four L = 1 um inverters (bbm_gap_ns in cdac_comp)
*   per bit: REFON = NOR3(not Bk, not CONV, GNDON), GNDON = NOR3(Bk, not CONV, REFON):
*   the plate's VREFB gate and VSS NMOS are never on together.
*
* Switches: every switch that meets VIN, VREFB, TOP or LTOP is an lvt
* transmission gate (nfet_01v8_lvt + pfet_01v8_lvt, L = 0.35, R1); plate to VSS is
* a standard nfet_01v8. Widths scale with the bit's capacitance (0.5 um a unit)
* so that every bit's plate settles with the same RC: 16 Cu on 8/0.35 um is
* 0.55 pF * 0.5 kohm (table delay.csv: tg_lvt W = 10, 404 ohm at 0.9 V, tt,
* x 10/8) ~ 0.3 ns at tt; at R1's worst 1.74 kohm (W = 10) ~ 1.2 ns.
*
* LTOP swings from ~0.03 V (VIN = VREFB, LSB plates on VSS) to ~VREFB + 0.85 V
* (~1.75 V; VIN ~ 0, LSB plates on VREFB), above VDD = 1.62 V at ss. Its reset
* switch: the nfet (n+ in p-substrate) stays reverse-biased over 0 to 1.75 V;
* the pfet's drain junction to its n-well (on VDD) is forward-biased by at most
* 0.13 V at 1.62 V, -40 C, where a 0.29 um^2 junction passes < 1e-17 A (under
* 1 uV on LTOP in a conversion), and with its gate at VDD the pfet's channel
* sees VSG <= 0.13 V, far below |Vth| ~ 0.55 V. So the pfet is kept minimum
* (1/0.35, small junction) with its well on VDD; no well is switched.
* TOP itself stays within ~VREFB +- 0.45 V, inside the rails.
.subckt tapir_cdac VIN VREFB TOP TRK RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
* ---- input inverter pairs (R4) -----------------------------------------------
* minimum inverters (table delay.csv: inv W = 0.42, tp 49 ps into 5 fF, 136 ps
* into 20 fF); RST_TOP's pair is W = 1 (65 ps into 20 fF) as it drives two TGs
XITR1N TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XITR1P TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XITR2N TRKI TRKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XITR2P TRKI TRKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIRS1N RSTB RST_TOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRS1P RSTB RST_TOP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIRS2N RSTI RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRS2P RSTI RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB01N BB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB01P BB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB02N BI0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB02P BI0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB11N BB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB11P BB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB12N BI1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB12P BI1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB21N BB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB21P BB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB22N BI2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB22P BI2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB31N BB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB31P BB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB32N BI3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB32P BI3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB41N BB4 B4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB41P BB4 B4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB42N BI4 BB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB42P BI4 BB4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB51N BB5 B5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB51P BB5 B5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB52N BI5 BB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB52P BI5 BB5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB61N BB6 B6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB61P BB6 B6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB62N BI6 BB6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB62P BI6 BB6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB71N BB7 B7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB71P BB7 B7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB72N BI7 BB7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB72P BI7 BB7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB81N BB8 B8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB81P BB8 B8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB82N BI8 BB8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB82P BI8 BB8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB91N BB9 B9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB91P BB9 B9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB92N BI9 BB9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB92P BI9 BB9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- break-before-make timing ------------------------------------------------
* TRKD: four inverters at L = 1 um delay TRK; the gap between the VIN switches
* turning off and the plate drivers turning on is this delay (bench cdac_comp
* prints it as bbm_gap_ns).
XID1N TD1 TRKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1P TD1 TRKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID2N TD2 TD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2P TD2 TD1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID3N TD3 TD2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID3P TD3 TD2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID4N TRKD TD3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID4P TRKD TD3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* INONB = NAND(TRKI, TRKD); INON drives the 11 VIN gates (~32 um of lvt gate, ~0.1 pF)
XNA1 INONB TRKI NA1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NA1 TRKD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 INONB TRKI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 INONB TRKD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIINN INON INONB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIINP INON INONB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INONBB = not INON: a strong copy of INONB for the VIN TGs' pfet gates
XIINBN INONBB INON VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIINBP INONBB INON VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CONV = NOR(TRKI, TRKD); CONVB drives 20 NOR3 inputs, CONV the T unit's VSS nfet
XNO1 CONV TRKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2 CONV TRKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO3 NO1 TRKI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO4 CONV TRKD NO1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICVN CONVB CONV VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICVP CONVB CONV VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- top-plate reset: lvt TGs to VREFB ---------------------------------------
* 1/0.35 nfet + 2/0.35 pfet: ~3 kohm at 0.9 V (table delay.csv tg_lvt: W = 1,
* 4.74 kohm; W = 2, 2.24 kohm at 0.9 V, tt) into ~1.3 pF: ~4 ns, 2.5 us
* available; small so that the charge injected when RST_TOP falls stays
* under 1 fC: the pedestal measured (cdac_comp ped_lsb) is -0.04 LSB at tt,
* -0.18 at ss_cold, +0.08 at ff_hot, common to all codes.
XRTN TOP RSTI VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTP TOP RSTB VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LTOP: same gate; the pfet's well stays on VDD (see header: LTOP above VDD)
XRLN LTOP RSTI VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLP LTOP RSTB VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bottom-plate switches and drivers, one group a bit ----------------------
* B9: 16 Cu on TOP; switches 8.0/0.35 lvt TGs, VSS nfet 8.0/0.15
XTI9N P9 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTI9P P9 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR9N P9 RON9 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR9P P9 RONB9 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTG9 P9 GON9 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR9N1 RON9 BB9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR9N2 RON9 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR9N3 RON9 GON9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR9P1 R9A BB9 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR9P2 R9B CONVB R9A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR9P3 RON9 GON9 R9B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG9N1 GON9 BI9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG9N2 GON9 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG9N3 GON9 RON9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG9P1 G9A BI9 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG9P2 G9B CONVB G9A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG9P3 GON9 RON9 G9B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB9N RONB9 RON9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRB9P RONB9 RON9 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC9_01 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_02 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_03 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_04 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_05 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_06 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_07 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_08 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_09 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_10 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_11 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_12 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_13 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_14 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_15 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC9_16 TOP P9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B8: 8 Cu on TOP; switches 4.0/0.35 lvt TGs, VSS nfet 4.0/0.15
XTI8N P8 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTI8P P8 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8N P8 RON8 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8P P8 RONB8 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG8 P8 GON8 VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8N1 RON8 BB8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR8N2 RON8 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR8N3 RON8 GON8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR8P1 R8A BB8 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR8P2 R8B CONVB R8A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR8P3 RON8 GON8 R8B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG8N1 GON8 BI8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8N2 GON8 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8N3 GON8 RON8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8P1 G8A BI8 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG8P2 G8B CONVB G8A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG8P3 GON8 RON8 G8B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB8N RONB8 RON8 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRB8P RONB8 RON8 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC8_01 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_02 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_03 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_04 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_05 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_06 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_07 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_08 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B7: 4 Cu on TOP; switches 2.0/0.35 lvt TGs, VSS nfet 2.0/0.15
XTI7N P7 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI7P P7 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR7N P7 RON7 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR7P P7 RONB7 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG7 P7 GON7 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7N1 RON7 BB7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR7N2 RON7 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR7N3 RON7 GON7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR7P1 R7A BB7 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR7P2 R7B CONVB R7A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR7P3 RON7 GON7 R7B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG7N1 GON7 BI7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7N2 GON7 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7N3 GON7 RON7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7P1 G7A BI7 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG7P2 G7B CONVB G7A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG7P3 GON7 RON7 G7B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB7N RONB7 RON7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB7P RONB7 RON7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC7_01 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_02 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_03 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_04 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B6: 2 Cu on TOP; switches 1.0/0.35 lvt TGs, VSS nfet 1.0/0.15
XTI6N P6 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI6P P6 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR6N P6 RON6 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR6P P6 RONB6 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTG6 P6 GON6 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR6N1 RON6 BB6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR6N2 RON6 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR6N3 RON6 GON6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR6P1 R6A BB6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR6P2 R6B CONVB R6A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR6P3 RON6 GON6 R6B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG6N1 GON6 BI6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG6N2 GON6 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG6N3 GON6 RON6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG6P1 G6A BI6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG6P2 G6B CONVB G6A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG6P3 GON6 RON6 G6B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB6N RONB6 RON6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB6P RONB6 RON6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC6_01 TOP P6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_02 TOP P6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B5: 1 Cu on TOP; switches 0.5/0.35 lvt TGs, VSS nfet 0.5/0.15
XTI5N P5 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTI5P P5 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR5N P5 RON5 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR5P P5 RONB5 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG5 P5 GON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR5N1 RON5 BB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5N2 RON5 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5N3 RON5 GON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5P1 R5A BB5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR5P2 R5B CONVB R5A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR5P3 RON5 GON5 R5B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG5N1 GON5 BI5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5N2 GON5 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5N3 GON5 RON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5P1 G5A BI5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG5P2 G5B CONVB G5A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG5P3 GON5 RON5 G5B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB5N RONB5 RON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB5P RONB5 RON5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_01 TOP P5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B4: 16 Cu on LTOP; switches 8.0/0.35 lvt TGs, VSS nfet 8.0/0.15
XTI4N P4 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTI4P P4 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR4N P4 RON4 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR4P P4 RONB4 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTG4 P4 GON4 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR4N1 RON4 BB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4N2 RON4 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4N3 RON4 GON4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4P1 R4A BB4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4P2 R4B CONVB R4A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4P3 RON4 GON4 R4B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG4N1 GON4 BI4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4N2 GON4 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4N3 GON4 RON4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4P1 G4A BI4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG4P2 G4B CONVB G4A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG4P3 GON4 RON4 G4B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB4N RONB4 RON4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRB4P RONB4 RON4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_01 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_02 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_03 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_04 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_05 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_06 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_07 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_08 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_09 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_10 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_11 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_12 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_13 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_14 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_15 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_16 LTOP P4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B3: 8 Cu on LTOP; switches 4.0/0.35 lvt TGs, VSS nfet 4.0/0.15
XTI3N P3 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTI3P P3 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3N P3 RON3 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3P P3 RONB3 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG3 P3 GON3 VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3N1 RON3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3N2 RON3 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3N3 RON3 GON3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3P1 R3A BB3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3P2 R3B CONVB R3A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3P3 RON3 GON3 R3B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3N1 GON3 BI3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3N2 GON3 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3N3 GON3 RON3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3P1 G3A BI3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3P2 G3B CONVB G3A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3P3 GON3 RON3 G3B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB3N RONB3 RON3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRB3P RONB3 RON3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_01 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_02 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_03 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_04 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_05 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_06 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_07 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_08 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B2: 4 Cu on LTOP; switches 2.0/0.35 lvt TGs, VSS nfet 2.0/0.15
XTI2N P2 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI2P P2 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR2N P2 RON2 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR2P P2 RONB2 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG2 P2 GON2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N1 RON2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2N2 RON2 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2N3 RON2 GON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2P1 R2A BB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2P2 R2B CONVB R2A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2P3 RON2 GON2 R2B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2N1 GON2 BI2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2N2 GON2 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2N3 GON2 RON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2P1 G2A BI2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2P2 G2B CONVB G2A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2P3 GON2 RON2 G2B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB2N RONB2 RON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB2P RONB2 RON2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_01 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_02 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_03 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_04 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B1: 2 Cu on LTOP; switches 1.0/0.35 lvt TGs, VSS nfet 1.0/0.15
XTI1N P1 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI1P P1 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR1N P1 RON1 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR1P P1 RONB1 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTG1 P1 GON1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1N1 RON1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N2 RON1 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N3 RON1 GON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P1 R1A BB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1P2 R1B CONVB R1A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1P3 RON1 GON1 R1B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG1N1 GON1 BI1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N2 GON1 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N3 GON1 RON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1P1 G1A BI1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG1P2 G1B CONVB G1A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG1P3 GON1 RON1 G1B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB1N RONB1 RON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB1P RONB1 RON1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1_01 LTOP P1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_02 LTOP P1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* B0: 1 Cu on LTOP; switches 0.5/0.35 lvt TGs, VSS nfet 0.5/0.15
XTI0N P0 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTI0P P0 INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR0N P0 RON0 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR0P P0 RONB0 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG0 P0 GON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR0N1 RON0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0N2 RON0 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0N3 RON0 GON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P1 R0A BB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0P2 R0B CONVB R0A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0P3 RON0 GON0 R0B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG0N1 GON0 BI0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0N2 GON0 CONVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0N3 GON0 RON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0P1 G0A BI0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG0P2 G0B CONVB G0A VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG0P3 GON0 RON0 G0B VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIRB0N RONB0 RON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRB0P RONB0 RON0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC0_01 LTOP P0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* terminating unit T on LTOP: VIN while tracking, VSS otherwise (CONV)
XTITN PT INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTITP PT INONBB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTGT PT CONV VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT_01 LTOP PT sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---- bridge ---------------------------------------------------------------------
* Cb = (32 Cu + Cpl)/31 makes one LSB-side unit weigh 1/32 of an MSB unit;
* Cpl, LTOP's own parasitic, is ~7 fF (reset TG junctions and overlaps ~2 fF,
* wire ~5 fF) = 0.2 Cu, so Cb = 1.039 Cu. Drawn from the unit's geometry with only
* W stretched: C ~ (W + dw)(L + dw), dw = 0.15 um: W + 0.15 = 4.15 * 1.039 ->
* W = 4.16 um. Stretching one side keeps the ratio within 0.1 % over dw = 0.055
* to 0.245 um (passive corners). Its bottom plate is on TOP (only attenuates),
* its top plate on LTOP; trimmed again from LTOP's extracted parasitic.
XCB LTOP TOP sky130_fd_pr__cap_mim_m3_1 W=4.16 L=4

* wire estimate: TOP runs over the whole 60 x 60 um array to the comparator
CWT TOP VSS 10f
* wire estimate: LTOP spans the LSB half
CWL LTOP VSS 5f
.ends tapir_cdac
