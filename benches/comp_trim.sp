tapir-monitor comp_trim: the comparator's offset trim (TC6..TC0) through the DAC
* As benches/offset.sp: tapir_refbuf drives REFOUT (20 pF, the thermistor divider, the DAC
* and the trim's ladder) from the bench's 0.9 V; tapir_cdac samples VIN (10 kohm, 2 pF)
* and tries the MSB; tapir_comp decides, INN on TOPR. For each trim code a binary search
* on VIN brackets the trip point (the VIN at which the MSB decision turns), and a secant on
* the preamp's output (S2P - S2M, 2 ns before the latch fires) from two runs 50 uV either
* side of it finds where that output crosses zero: the trip point less the latch's own
* offset over the preamp's gain (zero without mismatch). The latch's decision alone wanders
* by up to +-15 uV at ff_hot in ngspice (0.3 mV at its inputs read either way, while TOP -
* TOPR and the preamp's output are smooth in VIN; doc/failures.md), which a 0.087 mV step
* cannot bear. No mismatch (the design's own steps). Timing as offset.sp: RST_TOP falls at
* 200 ns (TOPR's reset opens), TRK falls and B9 rises at 512.5 ns (the trim's step), the
* latch fires at 825 ns, 312 ns after TRK (the 100 kS/s case; 156 ns at 200 kS/s).
* TC6..TC0 are static levels through 10 kohm, set by alter before each run.
* Search: code 64 over +-2 mV round 0.45 V (6 halvings), codes 0 and 127 over +-1.2 mV
* round 64 steps of 0.087 mV (5 halvings), the others over +-0.2 mV round the line through
* those three (2 halvings); then the secant. A bracket within 1 % of its window's edge, or
* a secant more than 100 uV from its runs' centre, is counted in search_fail.
* Prints: trip_cNNN_mv (the trip point less VREFB/2, mV at VIN) for each code;
* step_mv_avg ((trip(127) - trip(0))/127); step_min_mv and step_max_mv over the adjacent
* pairs measured (0/1, 15/16, 31/32, 47/48, 63/64, 64/65, 79/80, 95/96, 111/112,
* 126/127: every 16-code carry and both ends); range_lo_mv = trip(64) - trip(0),
* range_hi_mv = trip(127) - trip(64); u_mv (the ladder's fine step, (V1 - K5)/16);
* settle_lsb (the larger plate's distance, at codes 0 and 127, 150 ns after TRK falls
* from its value 2 ns before the latch fires, referred to VIN by step_mv_avg/u_mv, in LSB
* of 0.9 V/1024); zero_lsb (the plates' distance from V1 at code 64, the same way);
* search_fail (count).
* .param full=0 runs the codes 0, 64 and 127 only (range and mean step: the drift runs).
.param full=1
.param vin0=0.45
VVDD vsup 0 {vdd}
RVDD vsup vdd 1
VREF vrefsrc 0 0.9
RREF vrefsrc vref 100
IBIAS vdd ibias 10u
RIB vdd ibias 10meg
XREF vref refout ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vdd 0 tapir_refbuf
* gain trim code 32 (no trim): TG5 through 10 kohm to VDD, the others to VSS
RTG5 tg5 vdd 10k
RTG4 tg4 0 10k
RTG3 tg3 0 10k
RTG2 tg2 0 10k
RTG1 tg1 0 10k
RTG0 tg0 0 10k
CPIN refout 0 20p
RPU refout ntc 10k
RNTC ntc 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}

VIN s 0 {vin0}
RS s vin 10k
CPS vin 0 2p
* the DAC: its drivers and its core, wired by the gate lines
XDRV trk rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin refout top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
XCMP top topr cclk cout ibc refout trk tc6 tc5 tc4 tc3 tc2 tc1 tc0 vdd 0 tapir_comp
* the logic's input load on OUT
CLOUT cout 0 5f
* trim code: static levels through 10 kohm (the chip's trim register stands outside the IP)
VTC6 tc6s 0 {vdd}
RTC6 tc6s tc6 10k
VTC5 tc5s 0 0
RTC5 tc5s tc5 10k
VTC4 tc4s 0 0
RTC4 tc4s tc4 10k
VTC3 tc3s 0 0
RTC3 tc3s tc3 10k
VTC2 tc2s 0 0
RTC2 tc2s tc2 10k
VTC1 tc1s 0 0
RTC1 tc1s tc1 10k
VTC0 tc0s 0 0
RTC0 tc0s tc0 10k

* timing as offset.sp
VTRK trks 0 pwl(0 {vdd} 0.5125u {vdd} 0.5145u 0)
RTRK trks trk 50
VRST rsts 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
RRST rsts rst_top 50
VB9 b9s 0 pwl(0 0 0.5145u 0 0.5165u {vdd})
RB9 b9s b9 50
VCK cks 0 pwl(0 0 0.825u 0 0.827u {vdd})
RCK cks cclk 50
RB8 0 b8 50
RB7 0 b7 50
RB6 0 b6 50
RB5 0 b5 50
RB4 0 b4 50
RB3 0 b3 50
RB2 0 b2 50
RB1 0 b1 50
RB0 0 b0 50
* full as a node, so that .control can read it
VFULL pfull 0 {full}

* trtol=1: the default time-step control resolves the latch wrongly at small overdrive
.options method=gear trtol=1
.save v(cout) v(refout) v(vdd) v(pfull) v(xcmp.s2p) v(xcmp.s2m) v(xcmp.pf) v(xcmp.pc) v(xcmp.v1) v(xcmp.k5)
.control
set num_threads=1
op
let fullrun = v(pfull)
let vdd0 = v(vdd)
set full = "$&fullrun"
set vdds = "$&vdd0"
if $full > 0.5
  set codes = ( 64 0 127 63 65 15 16 31 32 47 48 79 80 95 96 111 112 1 126 )
else
  set codes = ( 64 0 127 )
end
set nfail = 0
foreach c $codes
  let cv = $c
  * the code's bits onto TC6..TC0
  let lv6 = $vdds*(floor(cv/64) - 2*floor(cv/128))
  let lv5 = $vdds*(floor(cv/32) - 2*floor(cv/64))
  let lv4 = $vdds*(floor(cv/16) - 2*floor(cv/32))
  let lv3 = $vdds*(floor(cv/8) - 2*floor(cv/16))
  let lv2 = $vdds*(floor(cv/4) - 2*floor(cv/8))
  let lv1 = $vdds*(floor(cv/2) - 2*floor(cv/4))
  let lv0 = $vdds*(cv - 2*floor(cv/2))
  alter vtc6 dc = lv6
  alter vtc5 dc = lv5
  alter vtc4 dc = lv4
  alter vtc3 dc = lv3
  alter vtc2 dc = lv2
  alter vtc1 dc = lv1
  alter vtc0 dc = lv0
  * the window, as VIN - 0.45 V (shell variables keep six digits: small numbers keep
  * nanovolts where 0.45 + x would keep microvolts)
  let ctr = 0
  let hw = 2e-3
  set nsts = 6
  if cv = 0
    let ctr = $t64 - 64*0.087e-3
    let hw = 1.2e-3
    set nsts = 5
  end
  if cv = 127
    let ctr = $t64 + 63*0.087e-3
    let hw = 1.2e-3
    set nsts = 5
  end
  if (cv > 0) & (cv < 64)
    let ctr = $t64 + (cv - 64)*($t64 - $t0)/64
    let hw = 0.2e-3
    set nsts = 2
  end
  if (cv > 64) & (cv < 127)
    let ctr = $t64 + (cv - 64)*($t127 - $t64)/63
    let hw = 0.2e-3
    set nsts = 2
  end
  let wlo = ctr - hw
  let whi = ctr + hw
  set wlos = "$&wlo"
  set whis = "$&whi"
  set hws = "$&hw"
  set lo = "$&wlo"
  set hi = "$&whi"
  * (a shell counter: repeat takes its count once, when the block is read)
  set kk = 0
  while $kk < $nsts
    let mid = ($lo + $hi) / 2
    let kn = $kk + 1
    set mids = "$&mid"
    set kk = "$&kn"
    let vinv = 0.45 + mid
    alter vin dc = vinv
    tran 2n 1.1u
    meas tran vo find v(cout) at=1.05u
    meas tran vd find v(vdd) at=1.05u
    * OUT = 1: TOP above TOPR, the MSB trial above VIN: the trip is above mid
    if vo > vd / 2
      set lo = "$mids"
    else
      set hi = "$mids"
    end
  end
  let trip = ($lo + $hi) / 2
  let nf = $nfail
  if (trip - $wlos) < 0.02*$hws
    let nf = nf + 1
  end
  if ($whis - trip) < 0.02*$hws
    let nf = nf + 1
  end
  set nfail = "$&nf"
  * then a secant on the preamp's output S2P - S2M, 2 ns before the latch fires, from two
  * runs 50 uV either side of the decisions' trip: the VIN at which it crosses zero
  let xa = trip - 50e-6
  let xb = trip + 50e-6
  set xas = "$&xa"
  set xbs = "$&xb"
  let vinv = 0.45 + xa
  alter vin dc = vinv
  tran 2n 1.1u
  let pp = v(xcmp.s2p) - v(xcmp.s2m)
  meas tran pa find pp at=0.823u
  set pas = "$&pa"
  let vinv = 0.45 + $xbs
  alter vin dc = vinv
  tran 2n 1.1u
  let pp = v(xcmp.s2p) - v(xcmp.s2m)
  meas tran pb find pp at=0.823u
  let trip = $xas - $pas*($xbs - $xas)/(pb - $pas)
  * a secant that lands outside its two runs' span +-50 uV is counted too
  if abs(trip - ($xas + $xbs)/2) > 100e-6
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  * plates and ladder of the last run: settling (150 ns after TRK falls against 2 ns before
  * the latch) and the fine step u
  meas tran pf1 find v(xcmp.pf) at=0.6645u
  meas tran pf2 find v(xcmp.pf) at=0.823u
  meas tran pc1 find v(xcmp.pc) at=0.6645u
  meas tran pc2 find v(xcmp.pc) at=0.823u
  meas tran v1m find v(xcmp.v1) at=0.823u
  meas tran k5m find v(xcmp.k5) at=0.823u
  meas tran vbm find v(refout) at=0.2u
  let umv = 1000*(v1m - k5m)/16
  set um = "$&umv"
  set vbs = "$&vbm"
  let dset = abs(pf1 - pf2)
  if abs(pc1 - pc2) > dset
    let dset = abs(pc1 - pc2)
  end
  let dzero = abs(pf2 - v1m) + abs(pc2 - v1m)
  set t$c = "$&trip"
  set ds$c = "$&dset"
  set dz$c = "$&dzero"
  let tripmv = 1000*(trip + 0.45 - vbm/2)
  echo "code $c: trip_mv $&tripmv plates_v $&pf2 $&pc2 v1_v $&v1m u_mv $&umv"
end
let vb = $vbs
let lsbmv = 1000*0.9/1024
let step_mv_avg = 1000*($t127 - $t0)/127
let range_lo_mv = 1000*($t64 - $t0)
let range_hi_mv = 1000*($t127 - $t64)
let u_mv = $um
let trip_c064_mv = 1000*($t64 + 0.45 - vb/2)
echo "trip_c064_mv = $&trip_c064_mv"
let trip_c000_mv = 1000*($t0 + 0.45 - vb/2)
echo "trip_c000_mv = $&trip_c000_mv"
let trip_c127_mv = 1000*($t127 + 0.45 - vb/2)
echo "trip_c127_mv = $&trip_c127_mv"
* VIN per volt on a plate, from the mean step and the ladder's u
let vin_per_plate = step_mv_avg/u_mv
let settle_lsb = 1000*$ds0*vin_per_plate/lsbmv
if $ds127 > $ds0
  let settle_lsb = 1000*$ds127*vin_per_plate/lsbmv
end
let zero_lsb = 1000*$dz64*vin_per_plate/lsbmv
if $full > 0.5
  * adjacent pairs: both ends, and each 16-code carry (15/16 ... 111/112) with 64/65
  let steps = 1000*vector(10)
  let steps[0] = 1000*($t1 - $t0)
  let steps[1] = 1000*($t16 - $t15)
  let steps[2] = 1000*($t32 - $t31)
  let steps[3] = 1000*($t48 - $t47)
  let steps[4] = 1000*($t64 - $t63)
  let steps[5] = 1000*($t65 - $t64)
  let steps[6] = 1000*($t80 - $t79)
  let steps[7] = 1000*($t96 - $t95)
  let steps[8] = 1000*($t112 - $t111)
  let steps[9] = 1000*($t127 - $t126)
  echo "steps_mv (0/1, 15/16, 31/32, 47/48, 63/64, 64/65, 79/80, 95/96, 111/112, 126/127): $&steps"
  let step_min_mv = vecmin(steps)
  let step_max_mv = vecmax(steps)
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
end
let search_fail = $nfail
echo "step_mv_avg = $&step_mv_avg"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
echo "u_mv = $&u_mv"
echo "settle_lsb = $&settle_lsb"
echo "zero_lsb = $&zero_lsb"
echo "search_fail = $&search_fail"
.endc
.end
