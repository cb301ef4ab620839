tapir-monitor offset: converter offset from one mismatch sample, through the DAC
* tapir_refbuf drives REFOUT (20 pF, the thermistor divider and the DAC) from the
* bench's 0.9 V; tapir_cdac samples VIN (10 kohm, 2 pF) and tries the MSB, so that
* TOP - TOPR = (VREFB/2 - VIN) Ca/(Ca + Cp) (TOPR, the comparator's INN, is TOP's replica);
* tapir_comp decides. A binary search on VIN (9 steps over +-16 mV, 62 uV a
* step) finds the trip point, where the comparator's decision turns
* (design-review R6: the trip point is taken through the DAC, so TOP's
* attenuation scales the comparator's offset as in a conversion).
*   comparator offset = VIN_trip - VREFB/2, VREFB read at the sampling instant
*   buffer offset     = VREFB - VREF
*   offset_lsb        = (comparator offset + buffer offset) / (0.9 V / 1024)
* Logic inputs come from pulse sources with 2 ns edges through 50 ohm.
.param vin0=0.45
VVDD vsup 0 {vdd}
RVDD vsup vdd 1
VREF vrefsrc 0 0.9
RREF vrefsrc vref 100
IBIAS vdd ibias 10u
RIB vdd ibias 10meg
XREF vref refout ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vdd 0 tapir_refbuf
* gain trim code 32 (no trim, tapir_refbuf's TG5..TG0): TG5 through 10 kohm to VDD, the others to VSS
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
XCMP top topr cclk cout ibc refout trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
* the logic's input load on OUT
CLOUT cout 0 5f

* timing as in a conversion (625 ns clock) after the operating point, which is
* the tracking state (TRK and RST_TOP high, REFOUT and VIN settled), plus 200 ns
* of tracking (the input's 10 kohm on 3 pF settles in 30 ns): RST_TOP falls at
* 200 ns (sampling), TRK falls and B9 rises at 512.5 ns, the latch fires at
* 825 ns and is read at 1.05 us
VTRK trks 0 pwl(0 {vdd} 0.5125u {vdd} 0.5145u 0)
RTRK trks trk 50
VRST rsts 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
RRST rsts rst_top 50
VB9 b9s 0 pwl(0 0 0.5145u 0 0.5165u {vdd})
RB9 b9s b9 50
VCK cks 0 pwl(0 0 0.825u 0 0.827u {vdd})
RCK cks cclk 50
* the other bits stay 0
RB8 0 b8 50
RB7 0 b7 50
RB6 0 b6 50
RB5 0 b5 50
RB4 0 b4 50
RB3 0 b3 50
RB2 0 b2 50
RB1 0 b1 50
RB0 0 b0 50

* trtol=1: the default time-step control resolves the latch wrongly at small overdrive
.options method=gear trtol=1
.save v(cout) v(refout) v(vref) v(vdd)
.control
* the search bounds are shell variables, which outlive each run's plot
set lo = 0.434
set hi = 0.466
repeat 9
  let mid = ($lo + $hi) / 2
  alter vin dc = mid
  tran 2n 1.1u
  meas tran vo find v(cout) at=1.05u
  meas tran vd find v(vdd) at=1.05u
  meas tran vb find v(refout) at=0.2u
  meas tran vr find v(vref) at=0.2u
  * OUT = 1: TOP above TOPR, the MSB trial above VIN: the trip is above mid
  if vo > vd / 2
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  set vbs = "$&vb"
  set vrs = "$&vr"
end
let trip = ($lo + $hi) / 2
let cmp_off = trip - $vbs / 2
let buf_off = $vbs - $vrs
let offset_lsb = (cmp_off + buf_off) / (0.9 / 1024)
let cmp_offset_mv = cmp_off * 1000
let buf_offset_mv = buf_off * 1000
echo "offset_lsb = $&offset_lsb"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "buf_offset_mv = $&buf_offset_mv"
.endc
.end
