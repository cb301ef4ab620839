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
* Then the offset trim's own noise at INN (ladder, tree and plate switches, through
* Ct/C_TOPR): a second comparator on its own supply, INP held, INN floating on a 1.1 pF
* stand-in for TOPR's 32 units (held at 0.9 V by a noiseless 1 nS), trim at code 0
* (the coarse plate on VSS, the fine one on V1) and at 64. The two plates' noise (ladder,
* tree and plate switches, over 10 Hz to 10 GHz, no credit for the comparator's
* bandwidth) reaches INN through Ct/C(INN); trim_noise_uv = sqrt(2) x that rms (the plates'
* noise is sampled on TOPR as its reset opens and read again at the decision: two
* independent draws), the larger of the two codes.
* ladder_ua: the ladder's current from REF (operating point).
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
* the trim: REF on its own 0.9 V, TRK low (plates on their taps; code 64 puts both on V1)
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

* ---- the trim's own noise at INN: a second comparator, apart from the first ----
VDDT vddt0 0 {vdd}
RDDT vddt0 vddt 1
IIBT vddt ibt 10u
RIBT vddt ibt 10Meg
VRFT reft 0 0.9
VXT inpt 0 dc 0.9 ac 1
VCKT ckt 0 0
RTRKT trkt 0 10k
VMID mid 0 0.9
* TOPR stand-in: 32 Cu ~ 1.1 pF (one kit MIM), held at 0.9 V by a noiseless 1 nS
XCTR innt 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
GTR innt mid innt mid 1n
* 1 A of AC into INN (0 in the noise runs) reads INN's capacitance
ITST 0 innt dc 0 ac 0
* code 0 by default: TC6..TC0 all through 10 kohm to VSS (alter moves TC6 to VDD: 64)
VTT6 tt6s 0 0
RTT6 tt6s tt6 10k
RTT5 tt5 0 10k
RTT4 tt4 0 10k
RTT3 tt3 0 10k
RTT2 tt2 0 10k
RTT1 tt1 0 10k
RTT0 tt0 0 10k
XCMT inpt innt ckt outt ibt reft trkt tt6 tt5 tt4 tt3 tt2 tt1 tt0 vddt 0 tapir_comp
XLNT outbt outt 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPT outbt outt vddt vddt sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
* the trim's own noise at INN, codes 0 and 64: each plate's noise, and their difference's,
* give their sum's (var(a + b) = 2 var(a) + 2 var(b) - var(a - b)), times Ct/C(INN)
op
let ladder_ua = 1e6*abs(i(vrft))
echo "ladder_ua = $&ladder_ua"
let ctv = @c.xcmt.xctf.c1[capacitance]
set cts = "$&ctv"
let vddv = v(vddt)
set vdds = "$&vddv"
* INN's capacitance (1 A at 1 MHz into the node)
alter vxt ac = 0
alter itst ac = 1
ac lin 1 1meg 1meg
let cinn = 1/(2*pi*1e6*abs(v(innt)))
let kt = $cts/cinn
set kts = "$&kt"
echo "INN: $&cinn F in all, Ct $cts F: Ct/C $&kt"
alter itst ac = 0
alter vxt ac = 1
* code 0
noise v(xcmt.pf) vxt dec 20 10 10G
let na = onoise_total
set nas = "$&na"
noise v(xcmt.pc) vxt dec 20 10 10G
let nb = onoise_total
set nbs = "$&nb"
noise v(xcmt.pf, xcmt.pc) vxt dec 20 10 10G
let nd = onoise_total
let tn = 1e6*$kts*sqrt(2*(2*$nas^2 + 2*$nbs^2 - nd^2))
echo "code 0: plates $nas, $nbs V rms, difference $&nd: trim $&tn uV sampled at INN"
set tn0 = "$&tn"
* code 64
alter vtt6 dc = $vdds
noise v(xcmt.pf) vxt dec 20 10 10G
let na = onoise_total
set nas = "$&na"
noise v(xcmt.pc) vxt dec 20 10 10G
let nb = onoise_total
set nbs = "$&nb"
noise v(xcmt.pf, xcmt.pc) vxt dec 20 10 10G
let nd = onoise_total
let tn = 1e6*$kts*sqrt(2*(2*$nas^2 + 2*$nbs^2 - nd^2))
echo "code 64: plates $nas, $nbs V rms, difference $&nd: trim $&tn uV sampled at INN"
let trim_noise_uv = tn
if $tn0 > trim_noise_uv
  let trim_noise_uv = $tn0
end
echo "trim_noise_uv = $&trim_noise_uv"
.endc
.end
