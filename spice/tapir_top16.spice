* tapir_top16: the tapir-monitor channel with sixteen inputs (architecture 10.2): the
* blocks and wires of tapir_top (spice/tapir_top.spice) with tapir_mux16 in place of
* tapir_mux8, and the logic's 16-channel variant (rtl/tapir_sar.sv, NCH = 16) co-simulated
* by d_cosim through the same bridges (R4). The logic drives the multiplexer's address
* MSEL3..MSEL0 and its enable MEN in place of EN7..EN0: MEN falls at c5, MSEL moves half a
* clock later and MEN rises at c0 on an address settled since (design review R25). Decks
* include this file (it is not a listed cell) and define the parameter vdd and the
* logic's model:
*   .model tapir_sar16_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tapir_sar16.vvp"]
.subckt tapir_top16 VDD VSS VREF IBIAS CLK HOLD SEL3 SEL2 SEL1 SEL0
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ REFOUT
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID POR_N TRIMC6 TRIMC5 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0
+ TRIMG5 TRIMG4 TRIMG3 TRIMG2 TRIMG1 TRIMG0
* TRIMC6..TRIMC0: the comparator's offset trim, 64 is no trim; TRIMG5..TRIMG0: the reference
* buffer's gain trim, 32 is no trim. Static levels from the chip's trim register (outside
* this IP)
* the analog core, then the logic and its bridges
XCORE VDD VSS VREF IBIAS
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ REFOUT MSEL3 MSEL2 MSEL1 MSEL0 MEN TRK RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CMP_CLK CMP POR_N
+ TRIMC6 TRIMC5 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 TRIMG5 TRIMG4 TRIMG3 TRIMG2 TRIMG1 TRIMG0
+ tapir_core16

* --- logic boundary (R4), as in tapir_top ---
* one threshold (in_low = in_high), so no unknown enters the logic; 0.9 V reads
* POR_N as 1 from its lowest release (1.2 V) on
.model tapir_a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
* 0 to vdd with 1 ns edges; each drives only the input inverter pair of its block
.model tapir_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1e-9 t_fall=1e-9)
* CLK is the conversion clock, 16 x fs; HOLD = 1 converts channel SEL only
AIN [CLK POR_N CMP HOLD SEL3 SEL2 SEL1 SEL0] [dclk drst dcmp dhold dsel3 dsel2 dsel1 dsel0]
+ tapir_a2d
* in  = {clk, rst_n, cmp, hold, sel[3:0]}
* out = {msel[3:0], men, trk, rst_top, dac[9:0], cmp_clk, data[9:0], valid}: 29 bits,
* inside the 32 that Icarus under d_cosim takes in one vector
ASAR [dclk drst dcmp dhold dsel3 dsel2 dsel1 dsel0]
+ [dmsel3 dmsel2 dmsel1 dmsel0 dmen dtrk drst_top
+  db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dcmp_clk
+  dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] tapir_sar16_logic
AOUT [dmsel3 dmsel2 dmsel1 dmsel0 dmen dtrk drst_top
+     db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dcmp_clk]
+    [MSEL3 MSEL2 MSEL1 MSEL0 MEN TRK RST_TOP
+     B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CMP_CLK] tapir_d2a
* the result at VDD levels for the bench to read (on chip it stays digital); a result's
* channel is the address MSEL3..MSEL0 at its sampling instant, while MEN is high
ARES [dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+    [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID] tapir_d2a

.ends tapir_top16

* tapir_core16: tapir_core with tapir_mux16; the logic's lines are its ports. The blocks
* stand in tapir_core's order (XREF, XPOR, XMUX, XDRV, XDAC, XCMP). tapir_mux16 holds more
* devices than tapir_mux8, so a seed need not draw the same mismatch in the blocks after
* it as in tapir_core: a trim code found on the 8-channel core is not that seed's here.
.subckt tapir_core16 VDD VSS VREF IBIAS
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ REFOUT MSEL3 MSEL2 MSEL1 MSEL0 MEN TRK RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CMP_CLK CMP POR_N
+ TRIMC6 TRIMC5 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 TRIMG5 TRIMG4 TRIMG3 TRIMG2 TRIMG1 TRIMG0
* --- analog blocks ---
* REFOUT is one node: the pin, the divider and the DAC's VREFB (the comparator's INN is
* TOPR, the DAC's replica of TOP, reset to REFOUT with TOP)
* the reference buffer, its gain trim set by TRIMG
XREF VREF REFOUT IBIAS IBC TRIMG5 TRIMG4 TRIMG3 TRIMG2 TRIMG1 TRIMG0 VDD VSS tapir_refbuf
XPOR VDD VSS POR_N tapir_por
* the multiplexer: address MSEL3..MSEL0 (A3 the most significant), enable MEN
XMUX
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ VIN MSEL3 MSEL2 MSEL1 MSEL0 MEN VDD VSS tapir_mux16
* the DAC: drivers (schematic) and the drawn core, wired by the gate lines
XDRV TRK RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 INON INONB RSTI RSTB
+ RON9 RON8 RON7 RON6 RON5 RON4 RON3 RON2 RON1 RON0
+ RONB9 RONB8 RONB7 RONB6 RONB5 RONB4 RONB3 RONB2 RONB1 RONB0
+ GON9 GON8 GON7 GON6 GON5 GON4 GON3 GON2 GON1 GON0 GONT VDD VSS tapir_cdac_drv
XDAC VIN REFOUT TOP TOPR INON INONB RSTI RSTB
+ RON9 RON8 RON7 RON6 RON5 RON4 RON3 RON2 RON1 RON0
+ RONB9 RONB8 RONB7 RONB6 RONB5 RONB4 RONB3 RONB2 RONB1 RONB0
+ GON9 GON8 GON7 GON6 GON5 GON4 GON3 GON2 GON1 GON0 GONT VDD VSS tapir_cdac
* the comparator: its offset trim's ladder on REFOUT, its step timed by TRK, its code TRIMC
XCMP TOP TOPR CMP_CLK CMP IBC REFOUT TRK TRIMC6 TRIMC5 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0
+ VDD VSS tapir_comp

* wire estimates: the logic's outputs run about 100 um to their blocks, as in tapir_core
CWMS3 MSEL3 VSS 5f
CWMS2 MSEL2 VSS 5f
CWMS1 MSEL1 VSS 5f
CWMS0 MSEL0 VSS 5f
CWMEN MEN VSS 5f
CWTRK TRK VSS 5f
CWRST RST_TOP VSS 5f
CWB9 B9 VSS 5f
CWB8 B8 VSS 5f
CWB7 B7 VSS 5f
CWB6 B6 VSS 5f
CWB5 B5 VSS 5f
CWB4 B4 VSS 5f
CWB3 B3 VSS 5f
CWB2 B2 VSS 5f
CWB1 B1 VSS 5f
CWB0 B0 VSS 5f
CWCK CMP_CLK VSS 5f
* wire estimates: analog nets between blocks (VIN mux to DAC, REFOUT to the DAC
* and the comparator, CMP back to the logic)
CWVIN VIN VSS 10f
CWREF REFOUT VSS 30f
CWCMP CMP VSS 5f
* wire estimates between the DAC's core and its neighbours (R16), which neither the
* core's extraction nor a schematic holds:
* TOP from the core's edge to tapir_comp's input, about 40 um of metal 4 over a
* metal 3 VSS shield (about 0.2 fF/um)
CWTOPC TOP VSS 8f
* TOPR beside it, alike (the comparator's other input)
CWTOPRC TOPR VSS 8f
* gate lines from tapir_cdac_drv to the core's switch row, about 30 um of metal 2
* each (about 0.1 fF/um with fringe)
CWG0 INON VSS 3f
CWG1 INONB VSS 3f
CWG2 RSTI VSS 3f
CWG3 RSTB VSS 3f
CWG4 RON9 VSS 3f
CWG5 RON8 VSS 3f
CWG6 RON7 VSS 3f
CWG7 RON6 VSS 3f
CWG8 RON5 VSS 3f
CWG9 RON4 VSS 3f
CWG10 RON3 VSS 3f
CWG11 RON2 VSS 3f
CWG12 RON1 VSS 3f
CWG13 RON0 VSS 3f
CWG14 RONB9 VSS 3f
CWG15 RONB8 VSS 3f
CWG16 RONB7 VSS 3f
CWG17 RONB6 VSS 3f
CWG18 RONB5 VSS 3f
CWG19 RONB4 VSS 3f
CWG20 RONB3 VSS 3f
CWG21 RONB2 VSS 3f
CWG22 RONB1 VSS 3f
CWG23 RONB0 VSS 3f
CWG24 GON9 VSS 3f
CWG25 GON8 VSS 3f
CWG26 GON7 VSS 3f
CWG27 GON6 VSS 3f
CWG28 GON5 VSS 3f
CWG29 GON4 VSS 3f
CWG30 GON3 VSS 3f
CWG31 GON2 VSS 3f
CWG32 GON1 VSS 3f
CWG33 GON0 VSS 3f
CWG34 GONT VSS 3f
.ends tapir_core16
