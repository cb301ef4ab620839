* comp_noise: tapir_comp's input-referred noise, an estimate from .noise (ngspice
* has no periodic noise analysis and its devices are silent in transient).
* The preamp is run with CLK low (the latch precharged), INP driven by an ideal
* source and INN held at 0.9 V, so only the comparator's own devices add noise. The
* latch samples the preamp's output S2P - S2M when CLK rises, so the estimate is
* that output's noise integrated over all frequencies (its bandwidth is set by the
* latch-input hold capacitors) divided by the preamp's DC gain; the latch's own
* noise, divided by that gain of ~18, is left out.
* Prints cmp_noise_top_uv (rms at INP = TOP) and cmp_noise_est_uv, the same
* referred to the converter's input through (Ca + Cp)/Ca, taken at the bound
* Cp/Ca = 0.2 (design review R6; 0.15 at tt before the layout's wires), with
* preamp_gain (DC, S2P - S2M over INP).
* .noise needs the default sparse solver: KLU gives wrong noise in ngspice 45.
.options sparse

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF inn 0 0.9
VX inp 0 dc 0.9 ac 1
* comparator bias: 10 uA with 10 Mohm (stands for tapir_refbuf's IBC)
IIB vdd ib 10u
RIB vdd ib 10Meg
VCK ck0 0 0
RCK ck0 ck 50
XCMP inp inn ck out ib vdd 0 tapir_comp
* OUT's load: the logic's input stands in as a minimum kit inverter
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
noise v(xcmp.s2p, xcmp.s2m) vx dec 20 10 10G
setplot noise1
let gdc = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let preamp_gain = noise1.gdc
let cmp_noise_top_uv = 1e6*onoise_total/preamp_gain
* (Ca + Cp)/Ca at the bound Cp/Ca = 0.2
let cmp_noise_est_uv = cmp_noise_top_uv*1.2
echo "preamp_gain = $&preamp_gain"
echo "cmp_noise_top_uv = $&cmp_noise_top_uv"
echo "cmp_noise_est_uv = $&cmp_noise_est_uv"
.endc
.end
