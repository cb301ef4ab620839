* mux_ron: on-resistance of one tapir_mux8 channel from 0 to 0.95 V, and off leakage
* Channel 0 on (EN0 high through 50 ohm), the others off. IN0 is forced to VIN and OUT to VIN + 10 mV,
* so Ron = 10 mV / I(IN0); IN1..IN7 follow VIN so the off switches carry no current meanwhile.
* Leakage: every EN low, 0.95 V across all eight off switches, both polarities; the larger current.
* OUT carries 2 pF of MIM capacitance, standing in for the DAC's bottom plates (no effect at DC).

VVDD vdds 0 {vdd}
RVDD vdds vdd 1
* enables from the logic: 0 or vdd through 50 ohm
VEN0 en0s 0 {vdd}
REN0 en0s en0 50
VENL enls 0 0
RENL enls enl 50

* input side: VIN source; IN0 through a current sense, IN1..IN7 as copies
VIN inx 0 0
VS0 inx in0 0
EIN1 in1 0 inx 0 1
EIN2 in2 0 inx 0 1
EIN3 in3 0 inx 0 1
EIN4 in4 0 inx 0 1
EIN5 in5 0 inx 0 1
EIN6 in6 0 inx 0 1
EIN7 in7 0 inx 0 1
* output side: OUT = VIN + VDIF
EOUT outp 0 inx 0 1
VDIF out outp 0.01

XDUT in0 in1 in2 in3 in4 in5 in6 in7 out en0 enl enl enl enl enl enl enl vdd 0 tapir_mux8
* DAC bottom-plate stand-in: cap_mim_m3_1 30 x 30 um, about 1.8 pF
XCL out 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

.control
set num_threads=1
let ronv = vector(20)
let k = 0
let la = vector(1)
let lb = vector(1)
let iq_on = vector(1)
let iq_off = vector(1)
* 0 to 0.95 V in 50 mV steps
foreach v 0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95
  alter VIN dc = $v
  op
  let ron = 0.01 / abs(i(VS0))
  let ronv[k] = ron
  let k = k + 1
  destroy
end
let ron_0v_ohm = ronv[0]
let ron_0v45_ohm = ronv[9]
let ron_0v9_ohm = ronv[18]
let ron_0v95_ohm = ronv[19]
let ron_max_ohm = vecmax(ronv)
echo ron_0v_ohm = $&ron_0v_ohm
echo ron_0v45_ohm = $&ron_0v45_ohm
echo ron_0v9_ohm = $&ron_0v9_ohm
echo ron_0v95_ohm = $&ron_0v95_ohm
echo ron_max_ohm = $&ron_max_ohm
* leakage: all off
alter VEN0 dc = 0
alter VIN dc = 0
alter VDIF dc = 0.95
op
let la[0] = abs(i(VDIF))
let iq_on[0] = abs(i(VVDD))
destroy
alter VIN dc = 0.95
alter VDIF dc = -0.95
op
let lb[0] = abs(i(VDIF))
if la > lb
  let leak_na = 1e9 * la
else
  let leak_na = 1e9 * lb
end
let iq_off[0] = abs(i(VVDD))
if iq_on > iq_off
  let iq_na = 1e9 * iq_on
else
  let iq_na = 1e9 * iq_off
end
echo leak_na = $&leak_na
echo iq_na = $&iq_na
.endc
.end
