* cdac_weights: the DAC core's bit weights and the gate lines' feedthrough onto TOP
* (architecture 7, design review R14). The core (extracted, once drawn) is driven by
* its own drivers, tapir_cdac_drv, whose inputs come from logic-like sources (0/vdd,
* 2 ns edges, 50 ohm). VIN is 0 V through 10 kohm, VREFB 0.9 V through 100 ohm with
* 20 pF on the node.
* Steps are read on TOP - TOPR, the comparator's input (TOPR, TOP's replica, takes the
* couplings of its own wires to the lines and plates).
*   1.0 us  RST_TOP falls: TOP, LTOP and TOPR float at VREFB, every plate on VIN = 0 V
*   1.5 us  TRK falls: the VIN switches open and every bit's VSS switch closes with
*           all bits at 0, so no plate moves; what TOP does is feedthrough from the
*           gate lines (INON, INONB, RONk, RONBk, GONk, GONT) that switch after the
*           sampling instant
*   then bit k (9 down to 0) is set for 0.5 us and cleared: its plates step from VSS
*   to VREFB and back, and TOP steps by VREFB*Ck/Ctot.
* Prints, in LSB (the ten steps scaled to sum to 1023, so 1 LSB = 1/1023 of their sum):
*   err_bK           bit K's weight less its binary value 2^K (signed)
*   weight_err_lsb   the largest |err_bK|
*   feedthrough_lsb  |TOP - TOPR's move when TRK falls|, budget 0.3 LSB (R14)
*   step_sum_v       the ten TOP steps summed (VREFB*1023/1024 attenuated by Ca/(Ca+Cp))
.include $ROOT/spice/tapir_cdac_drv.spice

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF vref0 0 0.9
RREF vref0 vrefb 100
CREF vrefb 0 20p
VIN vin0 0 0
RIN vin0 vin 10k
CIN vin 0 2p

.param tb0=2.5u
.param tbs=1u
VTRK trk0 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
RTRK trk0 trk 50
VRST rst0 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
RRST rst0 rst 50
VB9 b90 0 pwl(0 0 {tb0+0*tbs} 0 {tb0+0*tbs+2n} {vdd} {tb0+0*tbs+0.5u} {vdd} {tb0+0*tbs+0.5u+2n} 0)
VB8 b80 0 pwl(0 0 {tb0+1*tbs} 0 {tb0+1*tbs+2n} {vdd} {tb0+1*tbs+0.5u} {vdd} {tb0+1*tbs+0.5u+2n} 0)
VB7 b70 0 pwl(0 0 {tb0+2*tbs} 0 {tb0+2*tbs+2n} {vdd} {tb0+2*tbs+0.5u} {vdd} {tb0+2*tbs+0.5u+2n} 0)
VB6 b60 0 pwl(0 0 {tb0+3*tbs} 0 {tb0+3*tbs+2n} {vdd} {tb0+3*tbs+0.5u} {vdd} {tb0+3*tbs+0.5u+2n} 0)
VB5 b50 0 pwl(0 0 {tb0+4*tbs} 0 {tb0+4*tbs+2n} {vdd} {tb0+4*tbs+0.5u} {vdd} {tb0+4*tbs+0.5u+2n} 0)
VB4 b40 0 pwl(0 0 {tb0+5*tbs} 0 {tb0+5*tbs+2n} {vdd} {tb0+5*tbs+0.5u} {vdd} {tb0+5*tbs+0.5u+2n} 0)
VB3 b30 0 pwl(0 0 {tb0+6*tbs} 0 {tb0+6*tbs+2n} {vdd} {tb0+6*tbs+0.5u} {vdd} {tb0+6*tbs+0.5u+2n} 0)
VB2 b20 0 pwl(0 0 {tb0+7*tbs} 0 {tb0+7*tbs+2n} {vdd} {tb0+7*tbs+0.5u} {vdd} {tb0+7*tbs+0.5u+2n} 0)
VB1 b10 0 pwl(0 0 {tb0+8*tbs} 0 {tb0+8*tbs+2n} {vdd} {tb0+8*tbs+0.5u} {vdd} {tb0+8*tbs+0.5u+2n} 0)
VB0 b00 0 pwl(0 0 {tb0+9*tbs} 0 {tb0+9*tbs+2n} {vdd} {tb0+9*tbs+0.5u} {vdd} {tb0+9*tbs+0.5u+2n} 0)
RB9 b90 b9 50
RB8 b80 b8 50
RB7 b70 b7 50
RB6 b60 b6 50
RB5 b50 b5 50
RB4 b40 b4 50
RB3 b30 b3 50
RB2 b20 b2 50
RB1 b10 b1 50
RB0 b00 b0 50

XDRV trk rst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
* TOP's and TOPR's loads: the comparator's inputs stand in as their wires and gates, 30 fF
* to VSS each (the weights are ratios of the steps, which a load scales alike)
CTOP top 0 30f
CTOPR topr 0 30f

* a settled TOP to 10 uV: reltol 1e-5 of 0.9 V; 0.05 LSB of the MSB step is 40 uV
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.save v(top) v(topr) v(vrefb)
.tran 2n {tb0+10*tbs} 0 5n
.control
set num_threads=1
run
* the comparator's input, TOP - TOPR (TOPR is TOP's replica, reset with it)
let dtr = v(top) - v(topr)
* feedthrough: TOP - TOPR settled after RST_TOP falls, and after TRK falls
meas tran vs find dtr at=1.45u
meas tran vf find dtr at=2.45u
let ft = vf - vs
let steps = vector(10)
let k = 0
while k < 10
  let ta = 2.5u + k*1u - 20n
  let tb = 2.5u + k*1u + 0.45u
  meas tran va find dtr at=$&ta
  meas tran vb find dtr at=$&tb
  let steps[k] = vb - va
  let k = k + 1
end
let ssum = mean(steps)*length(steps)
echo step_sum_v = $&ssum
let lsb = ssum/1023
let worst = 0
let k = 0
while k < 10
  let bit = 9 - k
  let e = steps[k]/lsb - 2^bit
  echo err_b$&bit = $&e
  if abs(e) > worst
    let worst = abs(e)
  end
  let k = k + 1
end
echo weight_err_lsb = $&worst
let ftl = abs(ft)/lsb
echo feedthrough_lsb = $&ftl
.endc
.end
