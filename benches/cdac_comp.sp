* cdac_comp: tapir_cdac and tapir_comp through one conversion of a DC input.
* The logic's outputs are PWL sources (0/vdd, 2 ns edges, 50 ohm) that apply the
* ideal successive-approximation sequence of code = floor(1024*vin/0.9); at each
* of the ten decisions the comparator's OUT is checked against the sign of
* (trial DAC - VIN), computed from the measured VIN and VREFB. The comparator
* compares TOP with TOPR, the DAC's replica of TOP (reset alike, so the reset's
* pedestal lands on both).
* vin = 0.4003 V (code 455, 455.45 LSB) leaves every trial >= 0.45 LSB from
* VIN, more than the reset pedestal (+-0.3 LSB budget, benches/pedestal.sp) and
* kickback budgets; at vin = 0.4 V the last trial is 0.11 LSB away, under the
* comparator's noise: that case checks the pedestal, not the comparator's sign.
* Timing (architecture 3): fclk = 1.6 MHz, T = 625 ns, c0 at t0 = 100 ns.
*   c0..c4 RST_TOP = 1; c0..c5 TRK = 1; at c5 TRK falls and B9 = 1;
*   CMP_CLK high in the second half of c5..c14; decision j read just before
*   the next rising edge.
* Prints: decisions_wrong (count), top_swing_v, cp_ca (Cp/Ca, from the
* top-plate step between two trials near balance), tdec_ns (slowest latch decision
* after CMP_CLK),
* ped_lsb (top-plate reset pedestal TOP - TOPR, signed, in LSB at the input; ped_top_mv,
* the same at TOP in mV),
* kick_lsb (largest TOP excursion while the latch decides, in LSB at the input),
* dac_err_lsb (largest distance, over the trials within 8 LSB of VIN, of the
* settled TOP - TOPR, referred to the input, from the ideal trial DAC - VIN:
* weights, bridge, pedestal and settling together; far from balance the
* comparator's input capacitance is not constant, so those trials are left out),
* ltop_max_v and ltop_min_v (the LSB side's top node over the conversion),
* bbm_gap_ns (the break-before-make gap when TRK falls).

.param vin=0.4003
.param code={floor(1024*vin/0.9)}
.csparam code={code}
.csparam vinp={vin}

* ---- supplies and bench sources (architecture 5) -------------------------------
VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
* reference: 0.9 V through 100 ohm, 20 pF on the node
VREF vref0 0 0.9
RREF vref0 vrefb 100
CREF vrefb 0 20p
* input: DC through 10 kohm, 2 pF on the pin
VIN vin0 0 {vin}
RIN vin0 vin 10k
CIN vin 0 2p
* comparator bias: 10 uA from VDD with 10 Mohm (stands for refbuf's IBC)
IIB vdd ib 10u
RIB vdd ib 10Meg

* ---- logic outputs (bridge levels 0/vdd, 2 ns edges, 50 ohm) --------------------
VTRK trk0 0 pwl(0 0 100n 0 102n {vdd} 3225n {vdd} 3227n 0)
RTRK trk0 trk 50
VRST rst0 0 pwl(0 0 100n 0 102n {vdd} 2600n {vdd} 2602n 0)
RRST rst0 rst 50
VCK ck0 0 pwl(0 0 3537.5n 0 3539.5n {vdd} 3850n {vdd} 3852n 0 4162.5n 0 4164.5n {vdd} 4475n {vdd} 4477n 0 4787.5n 0 4789.5n {vdd} 5100n {vdd} 5102n 0 5412.5n 0 5414.5n {vdd} 5725n {vdd} 5727n 0 6037.5n 0 6039.5n {vdd} 6350n {vdd} 6352n 0 6662.5n 0 6664.5n {vdd} 6975n {vdd} 6977n 0 7287.5n 0 7289.5n {vdd} 7600n {vdd} 7602n 0 7912.5n 0 7914.5n {vdd} 8225n {vdd} 8227n 0 8537.5n 0 8539.5n {vdd} 8850n {vdd} 8852n 0 9162.5n 0 9164.5n {vdd} 9475n {vdd} 9477n 0)
RCK ck0 ck 50
* bit k: 0 until its trial (clock c(14-k)), 1 for one clock, then its final value
VB9 b90 0 pwl(0 0 3225n 0 3227n {vdd} 3850n {vdd} 3852n {vdd*(floor(code/512)-2*floor(code/1024))})
RB9 b90 b9 50
VB8 b80 0 pwl(0 0 3850n 0 3852n {vdd} 4475n {vdd} 4477n {vdd*(floor(code/256)-2*floor(code/512))})
RB8 b80 b8 50
VB7 b70 0 pwl(0 0 4475n 0 4477n {vdd} 5100n {vdd} 5102n {vdd*(floor(code/128)-2*floor(code/256))})
RB7 b70 b7 50
VB6 b60 0 pwl(0 0 5100n 0 5102n {vdd} 5725n {vdd} 5727n {vdd*(floor(code/64)-2*floor(code/128))})
RB6 b60 b6 50
VB5 b50 0 pwl(0 0 5725n 0 5727n {vdd} 6350n {vdd} 6352n {vdd*(floor(code/32)-2*floor(code/64))})
RB5 b50 b5 50
VB4 b40 0 pwl(0 0 6350n 0 6352n {vdd} 6975n {vdd} 6977n {vdd*(floor(code/16)-2*floor(code/32))})
RB4 b40 b4 50
VB3 b30 0 pwl(0 0 6975n 0 6977n {vdd} 7600n {vdd} 7602n {vdd*(floor(code/8)-2*floor(code/16))})
RB3 b30 b3 50
VB2 b20 0 pwl(0 0 7600n 0 7602n {vdd} 8225n {vdd} 8227n {vdd*(floor(code/4)-2*floor(code/8))})
RB2 b20 b2 50
VB1 b10 0 pwl(0 0 8225n 0 8227n {vdd} 8850n {vdd} 8852n {vdd*(floor(code/2)-2*floor(code/4))})
RB1 b10 b1 50
VB0 b00 0 pwl(0 0 8850n 0 8852n {vdd} 9475n {vdd} 9477n {vdd*(floor(code/1)-2*floor(code/2))})
RB0 b00 b0 50

* ---- the blocks ---------------------------------------------------------------
* the DAC: its drivers and its core, wired by the gate lines
XDRV trk rst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
XCMP top topr ck out ib vrefb trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
* OUT's load: the logic's input stands in as a minimum kit inverter
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trtol = 1 (default 7): the latch regenerates in ~1 ns from a few uV, and
* with the default truncation-error control ngspice resolved it the wrong way
* (doc/failures.md). trtol = 1 gave the same decisions and figures as a
* 100 ps step limit, in 45 s instead of 190 s at tt.
.option trtol=1
.tran 0.5n 9.7u
.save v(top) v(topr) v(vrefb) v(vin) v(out) v(ck) v(vdd) v(xcmp.la) v(xcmp.lb) v(xdac.ltop)
+ v(inon) v(gont)

.control
run
let tper = 625e-9
let t0 = 100e-9
let vh = 0.5*v(vdd)[0]
* sampled input and reference, just before RST_TOP falls (c4)
let tsmp = t0 + 4*tper - 5e-9
meas tran vinm find v(vin) at=$&tsmp
meas tran vrfm find v(vrefb) at=$&tsmp
let lsb = vrfm/1024
* top-plate step from trial j = 4 to trial j = 3 (+-8 LSB), both within
* 16 LSB of balance, where the comparator's input capacitance is that of the
* decisions that matter (farther out it grows: an MSB step 30 LSB below
* balance read 0.217 at ff_hot); TOP read at the end of each first half
let t4 = t0 + 10*tper + tper/2 - 3e-9
let t3 = t0 + 11*tper + tper/2 - 3e-9
meas tran top4 find v(top) at=$&t4
meas tran top3 find v(top) at=$&t3
meas tran ref4 find v(topr) at=$&t4
meas tran ref3 find v(topr) at=$&t3
let d4 = floor(code/16) - 2*floor(code/32)
let ddac = (16*d4 - 8)*lsb
let dtop = (top3 - ref3) - (top4 - ref4)
let cp_ca = ddac/dtop - 1
* reset pedestal: TOP - TOPR after RST_TOP fell, before TRK falls, in LSB
* at the input (TOP's step is attenuated by Ca/(Ca+Cp))
let tp = t0 + 5*tper - 20e-9
meas tran topp find v(top) at=$&tp
meas tran refp find v(topr) at=$&tp
let ped_lsb = (topp - refp)*(1 + cp_ca)/lsb
* the same at TOP, in mV (the behavioural model takes this)
let ped_top_mv = 1000*(topp - refp)
* swing of TOP over the conversion
let tc5 = t0 + 5*tper
let tc15 = t0 + 15*tper
meas tran topmax max v(top) from=$&tc5 to=$&tc15
meas tran topmin min v(top) from=$&tc5 to=$&tc15
let top_swing_v = topmax - topmin
* break-before-make gap at c5: VIN switches off, then the plate drivers on
meas tran tinoff when v(inon)=$&vh fall=1
meas tran tconv when v(gont)=$&vh rise=1
let bbm_gap_ns = (tconv - tinoff)*1e9
echo "bbm_gap_ns = $&bbm_gap_ns"
* LTOP's extremes (it may rise above VDD: see tapir_cdac's header)
meas tran ltop_max_v max v(xdac.ltop) from=$&tc5 to=$&tc15
meas tran ltop_min_v min v(xdac.ltop) from=$&tc5 to=$&tc15
* the ten decisions
let lmin = 0.5*(v(xcmp.la) + v(xcmp.lb) - abs(v(xcmp.la) - v(xcmp.lb)))
let dtop = v(top) - v(topr)
let j = 9
let acc = 0
let wrong = 0
let tdmax = 0
let kickmax = 0
let errmax = 0
while j >= 0
  let k = 9 - j
  let trial = acc + 2^j
  let tclk = t0 + (5 + k)*tper + tper/2 + 1e-9
  let tdec = t0 + (6 + k)*tper - 5e-9
  let tpre = t0 + (5 + k)*tper + tper/2 - 3e-9
  let od = -1
  meas tran od find v(out) at=$&tdec
  let expect = 0
  if trial*vrfm/1024 > vinm
    let expect = 1
  end
  let got = 0
  if od > vh
    let got = 1
  end
  if got ne expect
    let wrong = wrong + 1
  end
  let tl = -1
  meas tran tl when lmin=$&vh fall=1 td=$&tpre
  if tl > 0
    let td = tl - tclk
    if td > tdmax
      let tdmax = td
    end
  else
    let wrong = wrong + 1
  end
  let pre = -1
  meas tran pre find dtop at=$&tpre
  let tke = tpre + 30e-9
  meas tran kmx max dtop from=$&tpre to=$&tke
  meas tran kmn min dtop from=$&tpre to=$&tke
  let kk = kmx - pre
  if pre - kmn > kk
    let kk = pre - kmn
  end
  if kk > kickmax
    let kickmax = kk
  end
  let err = pre*(1 + cp_ca)/lsb - (trial*lsb - vinm)/lsb
  if abs(trial*lsb - vinm) < 8*lsb
    if abs(err) > errmax
      let errmax = abs(err)
    end
  end
  let premv = 1000*pre
  echo "decision $&j trial $&trial out $&got expected $&expect top_minus_topr_mv $&premv"
  let acc = acc + (floor(code/2^j) - 2*floor(code/2^(j+1)))*2^j
  let j = j - 1
end
let decisions_wrong = wrong
let tdec_ns = tdmax*1e9
let kick_lsb = kickmax*(1 + cp_ca)/lsb
let code_expected = code
echo "code_expected = $&code_expected"
echo "decisions_wrong = $&decisions_wrong"
echo "top_swing_v = $&top_swing_v"
echo "cp_ca = $&cp_ca"
echo "tdec_ns = $&tdec_ns"
echo "ped_lsb = $&ped_lsb"
echo "ped_top_mv = $&ped_top_mv"
echo "kick_lsb = $&kick_lsb"
let dac_err_lsb = errmax
echo "dac_err_lsb = $&dac_err_lsb"
.endc
.end
