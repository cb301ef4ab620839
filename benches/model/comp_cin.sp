* model/comp_cin: tapir_comp's input capacitance at INP, for the model's Cp on TOP, and
* the part of it that couples INP to INN (the pair's gates through its common source),
* for the model's TOP-TOPR coupling: with INN on TOPR, a floating node, that part moves
* TOPR with TOP.
* CLK low (latch precharged, the preamp amplifying, as before each decision),
* INN at 0.9 V, INP biased at 0.9 V with 1 V of AC at 1 MHz; the preamp's Miller
* gain is in the reading. OUT loaded by a minimum inverter, as in the channel.
* Prints cmp_cin_ff (INP's capacitance, INN held) and cmp_cx_ff (the current that INP's
* AC drives into the held INN, as a capacitance); then, INN driven and INP held,
* cmp_cinn_ff (INN's capacitance: INP's and the offset trim's two Ct to their plates,
* which the ladder holds at AC).
VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF inn 0 dc 0.9 ac 0
VX inp 0 dc 0.9 ac 1
IIB vdd ib 10u
RIB vdd ib 10Meg
VCK ck 0 0
* the trim's ladder on its own 0.9 V (REFOUT in the channel), so that its 3.8 uA does not
* pass the INN source; TRK low (the plates on their taps: V1 at code 64)
VRF ref 0 0.9
RTRKL trk 0 10k
XCMP inp inn ck out ib ref trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.control
ac lin 1 1meg 1meg
let cmp_cin_ff = abs(imag(i(vx)))/(2*pi*1e6)*1e15
let cmp_cx_ff = abs(imag(i(vref)))/(2*pi*1e6)*1e15
echo "cmp_cin_ff = $&cmp_cin_ff"
echo "cmp_cx_ff = $&cmp_cx_ff"
alter vx ac = 0
alter vref ac = 1
ac lin 1 1meg 1meg
let cmp_cinn_ff = abs(imag(i(vref)))/(2*pi*1e6)*1e15
echo "cmp_cinn_ff = $&cmp_cinn_ff"
.endc
.end
