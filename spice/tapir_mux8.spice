* tapir_mux8: 8-to-1 input multiplexer, one-hot lvt transmission gates (R1).
* ENk is a logic input: it enters through two kit inverters on VDD (R4); no static current.
.subckt tapir_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 VDD VSS
XC0 IN0 OUT EN0 VDD VSS tapir_mux8_ch
XC1 IN1 OUT EN1 VDD VSS tapir_mux8_ch
XC2 IN2 OUT EN2 VDD VSS tapir_mux8_ch
XC3 IN3 OUT EN3 VDD VSS tapir_mux8_ch
XC4 IN4 OUT EN4 VDD VSS tapir_mux8_ch
XC5 IN5 OUT EN5 VDD VSS tapir_mux8_ch
XC6 IN6 OUT EN6 VDD VSS tapir_mux8_ch
XC7 IN7 OUT EN7 VDD VSS tapir_mux8_ch
.ends tapir_mux8

* one channel: enable inverter pair and an lvt transmission gate; "table" is
* build/tables/delay.csv at tt, 25 C
.subckt tapir_mux8_ch IN OUT EN VDD VSS
* first inverter, minimum width: drives the second inverter and the TG pfet's gate
* (about 50 fF for 16/0.35), a few hundred ps against 2.5 us of tracking
XI1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter drives the nfet gate (~30 fF for 10/0.35); table inv Wn=1 into 20 fF: 66 ps
XI2n en enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p en enb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TG nfet: lvt 10/0.35 carries the low end: 135 ohm at 0 V (table tg_lvt W = 10); off, the
* gate's leakage is negligible against the 10 kohm sources
XMn IN en OUT VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* TG pfet: lvt at 0.35 um (its shortest bin) carries 0.6 to 0.95 V, where the nfet has only 0.67 V
* of VGS at 1.62 V; Ron <= 2 kohm at every corner: 1.20 kohm at 0.9 V, ss, -40 C, 1.62 V (mux_ron)
XMp IN enb OUT VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tapir_mux8_ch
