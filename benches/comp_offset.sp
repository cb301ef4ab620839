* comp_offset: tapir_comp's trip point, by bisection on INP around INN.
* Each step is a short transient from the operating point with INP = INN + x:
* one CMP_CLK rise at 100 ns; the latch side that falls gives the decision
* (LA falls: OUT = 1, INP > INN). 14 halvings of +-20 mV leave 2.4 uV.
* With --samples N each run is one fixed-seed mismatch sample.
* Prints cmp_offset_mv (signed: INP - INN at the trip; OUT = 1 above it) and
* cmp_noise_est_uv (an estimate from .noise, input-referred rms; see below).
* INP sees the DAC's ~1.1 pF (a kit MIM stand-in) fed through 10 kohm;
* INN is VREFB: 0.9 V through 100 ohm with 20 pF.

.param x=0
VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF vref0 0 0.9
RREF vref0 inn 100
CREF inn 0 20p
* INP = 0.9 + x, from an ideal bench source through 10 kohm
VX inp0 0 dc {0.9+x} ac 1
RX inp0 inp 10k
* DAC stand-in: one kit MIM of 23.3 x 23.3 um ~ 1.1 pF (Ca = 32 Cu)
XCA inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
IIB vdd ib 10u
RIB vdd ib 10Meg
VCK ck0 0 pwl(0 0 100n 0 102n {vdd})
RCK ck0 ck 50
* the trim's ladder on its own 0.9 V (REFOUT in the channel), so that its 3.8 uA does not
* pass the INN source's 100 ohm; TRK low (the plates on their taps: V1 at code 64)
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
* noise estimate (ngspice has no periodic noise): .noise of the preamp with
* CLK low, INP driven directly (RX shorted, so the bench resistor adds none);
* the latch samples the preamp's output, so the estimate is the output noise
* integrated over all frequencies divided by the DC gain (latch noise left out).
alter rx = 1m
noise v(xcmp.s2p, xcmp.s2m) vx dec 20 10 10G
setplot noise1
let gdc = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let cmp_noise_est_uv = 1e6*onoise_total/noise1.gdc
echo "cmp_noise_est_uv = $&cmp_noise_est_uv"
alter rx = 10k
setplot const
save v(xcmp.la) v(xcmp.lb)
let lo = -0.02
let hi = 0.02
let n = 0
while n < 14
  let mid = 0.5*(lo + hi)
  alterparam x = $&mid
  reset
  tran 0.2n 130n 0 50p
  let dl = v(xcmp.lb) - v(xcmp.la)
  let last = length(dl) - 1
  if dl[last] > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let cmp_offset_mv = 1000*0.5*(lo + hi)
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
