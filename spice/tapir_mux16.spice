* tapir_mux16: 16-to-1 input multiplexer with its 4-to-16 decoder (architecture 10.2).
* A3..A0 pick the channel (A3 the most significant), EN gates every switch: while EN is
* low all 16 gates are off whatever the address, so the logic changes the address only
* while EN is low and raises EN on a settled address (design review R25): no decoder
* passing code reaches a gate. Every logic input enters through a pair of kit inverters
* on VDD (R4). All of it is static CMOS: no static current.
* The 16 switches are lvt transmission gates of tapir_mux8's size (R1).
.subckt tapir_mux16 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ OUT A3 A2 A1 A0 EN VDD VSS
* ---- input inverter pairs (R4): the first, minimum size, gives the complement; the
* second (W = 1) gives the true line. Each address line drives two NOR2 inputs of the
* predecoder (about 3 fF each); EN's true line drives the 16 NAND3s' third inputs,
* about 40 fF: delay.csv, inverter Wn = 1 into 40 fF, about 0.2 ns
XIA31N A3B A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA31P A3B A3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIA32N A3I A3B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA32P A3I A3B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA21N A2B A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA21P A2B A2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIA22N A2I A2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA22P A2I A2B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA11N A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA11P A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIA12N A1I A1B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA12P A1I A1B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA01N A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA01P A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIA02N A0I A0B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA02P A0I A0B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- predecoder: 2-to-4 on A1 A0 (lines L0..L3) and on A3 A2 (H0..H3), NOR2 of the
* complements' opposites: L0 = A1b.A0b = NOR(A1, A0) and so on. Each line drives four
* NAND3 inputs (about 8 fF); n 0.42 in parallel, p 1 in series (two in series, about
* the strength of the nfet)
* L0: A1=0, A0=0
XDL0NA L0 A1I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL0NB L0 A0I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL0PA DL0M A1I VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL0PB L0 A0I DL0M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L1: A1=0, A0=1
XDL1NA L1 A1I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1NB L1 A0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1PA DL1M A1I VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL1PB L1 A0B DL1M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L2: A1=1, A0=0
XDL2NA L2 A1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2NB L2 A0I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2PA DL2M A1B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL2PB L2 A0I DL2M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L3: A1=1, A0=1
XDL3NA L3 A1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL3NB L3 A0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL3PA DL3M A1B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL3PB L3 A0B DL3M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* H0: A3=0, A2=0
XDH0NA H0 A3I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH0NB H0 A2I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH0PA DH0M A3I VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDH0PB H0 A2I DH0M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* H1: A3=0, A2=1
XDH1NA H1 A3I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH1NB H1 A2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH1PA DH1M A3I VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDH1PB H1 A2B DH1M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* H2: A3=1, A2=0
XDH2NA H2 A3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH2NB H2 A2I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH2PA DH2M A3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDH2PB H2 A2I DH2M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* H3: A3=1, A2=1
XDH3NA H3 A3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH3NB H3 A2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH3PA DH3M A3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDH3PB H3 A2B DH3M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- the sixteen channels: channel 4h + l takes H(h), L(l) and EN
XC0 IN0 OUT H0 L0 ENI VDD VSS tapir_mux16_ch
XC1 IN1 OUT H0 L1 ENI VDD VSS tapir_mux16_ch
XC2 IN2 OUT H0 L2 ENI VDD VSS tapir_mux16_ch
XC3 IN3 OUT H0 L3 ENI VDD VSS tapir_mux16_ch
XC4 IN4 OUT H1 L0 ENI VDD VSS tapir_mux16_ch
XC5 IN5 OUT H1 L1 ENI VDD VSS tapir_mux16_ch
XC6 IN6 OUT H1 L2 ENI VDD VSS tapir_mux16_ch
XC7 IN7 OUT H1 L3 ENI VDD VSS tapir_mux16_ch
XC8 IN8 OUT H2 L0 ENI VDD VSS tapir_mux16_ch
XC9 IN9 OUT H2 L1 ENI VDD VSS tapir_mux16_ch
XC10 IN10 OUT H2 L2 ENI VDD VSS tapir_mux16_ch
XC11 IN11 OUT H2 L3 ENI VDD VSS tapir_mux16_ch
XC12 IN12 OUT H3 L0 ENI VDD VSS tapir_mux16_ch
XC13 IN13 OUT H3 L1 ENI VDD VSS tapir_mux16_ch
XC14 IN14 OUT H3 L2 ENI VDD VSS tapir_mux16_ch
XC15 IN15 OUT H3 L3 ENI VDD VSS tapir_mux16_ch
.ends tapir_mux16

* one channel: the NAND3 of its two predecoded lines and EN gives the switch's active-low
* enable, an inverter the active-high one, then the lvt transmission gate
.subckt tapir_mux16_ch IN OUT H L E VDD VSS
* NAND3: three nfets of W = 1 in series pull ENB down (about 3 x 2.2 kohm into 70 fF,
* about 0.5 ns); pfets of W = 0.84 in parallel pull it up (about 1 ns), which turns the
* switch off when EN falls
XNA enb H na VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB na L nb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC nb E VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA enb H VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB enb L VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC enb E VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inverter to the nfet's gate (~25 fF for 8/0.35). Its pfet is off in the 15 idle channels:
* at 2/0.15 each leaked 97 nA at ff, 85 C, 1.98 V (2.0 uA in all); 1/0.25 brings the block to
* 0.58 uA there and still raises the gate in about 0.5 ns
XIN en enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP en enb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The gates are drawn as two fingers each with OUT on the shared middle diffusion (0.28 um
* between the gates): with 16 gates on OUT, one finger each gave 189 to 222 fF there
* (mux16_block, schematic), over the 200 fF budget. The outer (IN) ends are drawn 0.59 um
* long, not 0.29 (layout/tapir_mux16.py): the IN strips then lie 0.675 um from OUT's, and
* the extracted IN-OUT coupling of the 16 gates fell from 49 to 38 fF. At tapir_mux8's
* 10/0.35 and 16/0.35 the extracted C_OUT was still 200 to 215 fF (runs/mux16_block.md), so
* both are 0.8 of tapir_mux8's: 164 to 176 fF extracted, and Ron at most 1.55 kohm (ss,
* -40 C, 1.62 V, mid-range) against R1's 2 kohm. Each half is its two drawn fingers (m = 2:
* the kit's models bin by a finger's width), with the drawn ad/as/pd/ps a finger (Magic's)
* TG nfet: lvt 8/0.35 (2 x 4) carries the low end, 152 to 218 ohm at 0 V
XMn OUT en IN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 m=2 ad=0.56 as=2.36 pd=4.28 ps=9.18
* TG pfet: lvt 13/0.35 (2 x 6.5) carries 0.6 to 0.95 V, where the nfet has only 0.67 V of VGS
* at 1.62 V: 1.32 kohm at 0.95 V, ss, -40 C
XMp OUT enb IN VDD sky130_fd_pr__pfet_01v8_lvt W=6.5 L=0.35 m=2 ad=0.91 as=3.835 pd=6.78 ps=14.18
.ends tapir_mux16_ch
