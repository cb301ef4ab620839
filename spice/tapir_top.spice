* tapir_top: the tapir-monitor channel. Five transistor-level blocks, the SAR
* logic co-simulated by d_cosim, and the bridges between them (design-review R4).
* Decks include this file; it is not a listed cell, so each block's own netlist
* (schematic or extracted) is what the whole circuit simulates.
*
* The deck defines the logic's model, named tapir_sar_logic:
*   .model tapir_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tapir_sar.vvp"]
* and the parameter vdd (signoff sets it at each corner).
*
* Ports:
*   VDD VSS        supply
*   VREF           reference input, 0.9 V nominal (bench: through 100 ohm)
*   IBIAS          10 uA bias input, sunk by tapir_refbuf
*   CLK            conversion clock, 16 x fs (1.6 MHz at 100 kS/s)
*   HOLD SEL2..0   HOLD = 1 converts channel SEL only
*   IN0..IN7       multiplexer inputs
*   REFOUT         buffered reference pin: thermistor divider, 20 pF, DAC reference
*   D9..D0 VALID   the logic's result, bridged to VDD levels for the bench to
*                  read (on chip these stay digital); the channel of a result is
*                  the EN line high at its sampling instant
*   POR_N          the reset's output, brought out for the benches
.subckt tapir_top VDD VSS VREF IBIAS CLK HOLD SEL2 SEL1 SEL0
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 REFOUT
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID POR_N

* --- analog blocks ---
* REFOUT is one node: the pin, the divider, the DAC's VREFB and the comparator's INN
XREF VREF REFOUT IBIAS IBC VDD VSS tapir_refbuf
XPOR VDD VSS POR_N tapir_por
XMUX IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VIN EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 VDD VSS tapir_mux8
XDAC VIN REFOUT TOP TRK RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS tapir_cdac
XCMP TOP REFOUT CMP_CLK CMP IBC VDD VSS tapir_comp

* --- logic boundary (R4) ---
* one threshold (in_low = in_high), so no unknown enters the logic; 0.9 V reads
* POR_N as 1 from its lowest release (1.2 V) on
.model tapir_a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
* 0 to vdd with 1 ns edges; each drives only the input inverter pair of its block
.model tapir_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1e-9 t_fall=1e-9)
AIN [CLK POR_N CMP HOLD SEL2 SEL1 SEL0] [dclk drst dcmp dhold dsel2 dsel1 dsel0] tapir_a2d
* in  = {clk, rst_n, cmp, hold, sel[2:0]}
* out = {en[7:0], trk, rst_top, dac[9:0], cmp_clk, data[9:0], valid}: 32 bits, the
* most that Icarus under d_cosim takes in one vector (33 hangs it)
ASAR [dclk drst dcmp dhold dsel2 dsel1 dsel0]
+ [den7 den6 den5 den4 den3 den2 den1 den0 dtrk drst_top
+  db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dcmp_clk
+  dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] tapir_sar_logic
AOUT [den7 den6 den5 den4 den3 den2 den1 den0 dtrk drst_top
+     db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dcmp_clk]
+    [EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 TRK RST_TOP
+     B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CMP_CLK] tapir_d2a
ARES [dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+    [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID] tapir_d2a

* wire estimates: the logic's outputs run about 100 um to their blocks
CWEN0 EN0 VSS 5f
CWEN1 EN1 VSS 5f
CWEN2 EN2 VSS 5f
CWEN3 EN3 VSS 5f
CWEN4 EN4 VSS 5f
CWEN5 EN5 VSS 5f
CWEN6 EN6 VSS 5f
CWEN7 EN7 VSS 5f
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
.ends tapir_top
