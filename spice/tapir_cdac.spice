* tapir_cdac: the drawn core of the 10-bit split-capacitor DAC (layout/tapir_cdac.py draws
* it, tapir_cdac_drv drives its gate lines). Bottom-plate sampling on one array: 16-8-4-2-1 Cu
* on TOP (B9..B5), 16-8-4-2-1 Cu and a terminating Cu on LTOP (B4..B0, T), a bridge Cb LTOP-TOP.
* TOP - VREFB = (DAC - VIN) * Ca/(Ca + Cp), DAC = VREFB * code/1024, sampled as RSTI falls.
* LTOP rises above VDD, to about VREFB + 0.85 V (see its reset). TOPR, the comparator's other
* input, is TOP's replica: reset alike, held by units to VSS (the reset's pedestal lands on both).
.subckt tapir_cdac VIN VREFB TOP TOPR INON INONB RSTI RSTB
+ RON9 RON8 RON7 RON6 RON5 RON4 RON3 RON2 RON1 RON0
+ RONB9 RONB8 RONB7 RONB6 RONB5 RONB4 RONB3 RONB2 RONB1 RONB0
+ GON9 GON8 GON7 GON6 GON5 GON4 GON3 GON2 GON1 GON0 GONT VDD VSS

* ---- top-plate reset: lvt TGs to VREFB while RSTI/RSTB are on ----------------
* 1/0.35 nfet + 2/0.35 pfet: about 3 kohm at 0.9 V into 1.3 pF, 4 ns against 2.5 us; small,
* so that the charge injected as RSTI falls stays under 1 fC (benches/pedestal.sp)
XRTN TOP RSTI VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTP TOP RSTB VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TOPR's reset: TOP's TG copied device for device, on the same gate lines and VREFB, so
* that it leaves TOPR the pedestal that TOP's leaves TOP
XRRN TOPR RSTI VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRP TOPR RSTB VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LTOP's reset. LTOP swings from about 0.03 V to 1.75 V, above a 1.62 V VDD. The lvt
* nfet stays (n+ in the p-substrate, reverse-biased at any LTOP; off at RSTI = 0).
XRLN LTOP RSTI VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet: VSG up to LTOP - VDD = 0.13 V; standard Vt, L = 0.5: 0.013 nA at 1.75 V, ff, 85 C (lvt
* 1.3 uA; runs/ltop_leak.txt); W = 1 with the nfet settles LTOP at ss, 1.62 V, -40 C
XRLP LTOP RSTB VREFB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bottom-plate switches, one group a bit ----------------------------------
* Tracking: every plate on VIN (INON/INONB); then bit k's on VREFB (RONk/RONBk) or VSS (GONk).
* lvt TGs at L = 0.35 where VIN or VREFB meet a plate (R1), a standard nfet to VSS; 0.5 um
* a unit, so every plate settles alike: 0.3 ns at tt, 1.2 ns at R1's worst (runs/cdac_ron.txt)
* B9: 16 Cu on TOP; 8.0 um switches
XTI9N P9 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTI9P P9 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR9N P9 RON9 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR9P P9 RONB9 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTG9 P9 GON9 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* B8: 8 Cu on TOP; 4.0 um switches
XTI8N P8 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTI8P P8 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8N P8 RON8 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8P P8 RONB8 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG8 P8 GON8 VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* B7: 4 Cu on TOP; 2.0 um switches
XTI7N P7 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI7P P7 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR7N P7 RON7 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR7P P7 RONB7 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG7 P7 GON7 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* B6: 2 Cu on TOP; 1.0 um switches
XTI6N P6 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI6P P6 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR6N P6 RON6 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR6P P6 RONB6 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTG6 P6 GON6 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* B5: 1 Cu on TOP; 0.5 um switches
XTI5N P5 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTI5P P5 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR5N P5 RON5 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR5P P5 RONB5 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG5 P5 GON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* B4: 16 Cu on LTOP; 8.0 um switches
XTI4N P4 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTI4P P4 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR4N P4 RON4 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTR4P P4 RONB4 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTG4 P4 GON4 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* B3: 8 Cu on LTOP; 4.0 um switches
XTI3N P3 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTI3P P3 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3N P3 RON3 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3P P3 RONB3 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG3 P3 GON3 VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* B2: 4 Cu on LTOP; 2.0 um switches
XTI2N P2 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI2P P2 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR2N P2 RON2 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR2P P2 RONB2 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTG2 P2 GON2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* B1: 2 Cu on LTOP; 1.0 um switches
XTI1N P1 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI1P P1 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR1N P1 RON1 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR1P P1 RONB1 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTG1 P1 GON1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* B0: 1 Cu on LTOP; 0.5 um switches
XTI0N P0 INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTI0P P0 INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR0N P0 RON0 VREFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTR0P P0 RONB0 VREFB VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG0 P0 GON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* T: 1 Cu on LTOP, on VIN while tracking and on VSS otherwise
XTITN PT INON VIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTITP PT INONB VIN VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTGT PT GONT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- unit capacitors ----------------------------------------------------------
* Cu = cap_mim_m3_1 4 x 4 um (about 34 fF), one instance a unit so that each draws its own
* mismatch; capm on TOP or LTOP, the metal3 plate (larger parasitic) on the driven node.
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
XC8_01 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_02 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_03 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_04 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_05 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_06 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_07 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC8_08 TOP P8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_01 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_02 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_03 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_04 TOP P7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_01 TOP P6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_02 TOP P6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_01 TOP P5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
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
XC3_01 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_02 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_03 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_04 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_05 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_06 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_07 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_08 LTOP P3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_01 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_02 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_03 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_04 LTOP P2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_01 LTOP P1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_02 LTOP P1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_01 LTOP P0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCT_01 LTOP PT sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* TOPR's units (plates on VSS, in a ring round the dummies): 32 Cu match TOP's 31 Cu + Cb's
* ~1 Cu at the sampling instant (within 1 % extracted), so a like charge gives a like step
XCR_01 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_02 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_03 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_04 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_05 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_06 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_07 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_08 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_09 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_10 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_11 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_12 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_13 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_14 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_15 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_16 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_17 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_18 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_19 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_20 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_21 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_22 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_23 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_24 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_25 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_26 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_27 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_28 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_29 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_30 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_31 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR_32 TOPR VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---- bridge ---------------------------------------------------------------------
* Cb + C_LT = (32 (Cu + s) + Cpl)/31: one LSB-side unit weighs 1/32 of an MSB-side one;
* 35.46 fF from the extraction less Magic's metal-4-over-capm terms (R15; the layout
* script's header); only W stretched. Metal3 plate on TOP, capm on LTOP.
XCB LTOP TOP sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4
.ends tapir_cdac
