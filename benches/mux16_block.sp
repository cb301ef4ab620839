* mux16_block: tapir_mux16 alone at DC and small signal (architecture 10.2's budgets)
* Ron of channel 5 (A = 0101, EN high) from 0 to 0.95 V: IN5 at VIN, OUT at VIN + 10 mV,
* the other inputs following VIN so that the off gates carry nothing; Ron = 10 mV / I(IN5).
* Leakage: channel 5 selected and its input held at 0 V (then 0.95 V), the 15 others at
* 0.95 V (then 0 V), OUT held at IN5: the current of the 15 off gates and of OUT's junctions,
* which the on gate carries from the selected input (the sum of VS5's and VDIF's), the larger.
* Idle: the supply current with EN high and EN low (no static current by design).
* C_OUT: EN low, every input at 0.45 V, OUT at 0.45 V with 1 mV at 1 MHz.

VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VEN ens 0 {vdd}
REN ens en 50
* address 0101 from the logic, 50 ohm
VA3 a3 0 0
VA2 a2s 0 {vdd}
RA2 a2s a2 50
VA1 a1 0 0
VA0 a0s 0 {vdd}
RA0 a0s a0 50

VIN inx 0 0
VS5 inx in5 0
VOTH othe inx 0
EIN0 in0 0 othe 0 1
EIN1 in1 0 othe 0 1
EIN2 in2 0 othe 0 1
EIN3 in3 0 othe 0 1
EIN4 in4 0 othe 0 1
EIN6 in6 0 othe 0 1
EIN7 in7 0 othe 0 1
EIN8 in8 0 othe 0 1
EIN9 in9 0 othe 0 1
EIN10 in10 0 othe 0 1
EIN11 in11 0 othe 0 1
EIN12 in12 0 othe 0 1
EIN13 in13 0 othe 0 1
EIN14 in14 0 othe 0 1
EIN15 in15 0 othe 0 1
EOUT outp 0 inx 0 1
VDIF out outp dc 0.01 ac 0

XDUT in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out a3 a2 a1 a0 en vdd 0 tapir_mux16

.control
set num_threads=1
let ronv = vector(20)
let k = 0
let la = vector(1)
let lb = vector(1)
let iq_on = vector(1)
let iq_off = vector(1)
foreach v 0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95
  alter VIN dc = $v
  op
  let ronv[k] = 0.01 / abs(i(VS5))
  let k = k + 1
  destroy
end
let ron_0v_ohm = ronv[0]
let ron_0v95_ohm = ronv[19]
let ron_max_ohm = vecmax(ronv)
echo ron_0v_ohm = $&ron_0v_ohm
echo ron_0v95_ohm = $&ron_0v95_ohm
echo ron_max_ohm = $&ron_max_ohm
* leakage into the selected input: OUT follows IN5 (VDIF = 0), the others 0.95 V away
alter VDIF dc = 0
alter VIN dc = 0
alter VOTH dc = 0.95
op
let la[0] = abs(i(VS5) - i(VDIF))
let iq_on[0] = abs(i(VVDD))
destroy
alter VIN dc = 0.95
alter VOTH dc = -0.95
op
let lb[0] = abs(i(VS5) - i(VDIF))
destroy
let leak_na = 1e9 * la
if lb > la
  let leak_na = 1e9 * lb
end
echo leak_na = $&leak_na
* EN low: idle current and the capacitance on OUT
alter VEN dc = 0
alter VIN dc = 0.45
alter VOTH dc = 0
alter VDIF ac = 1m
op
let iq_off[0] = abs(i(VVDD))
destroy
let iq_na = 1e9 * iq_on
if iq_off > iq_on
  let iq_na = 1e9 * iq_off
end
echo iq_na = $&iq_na
let iq_on_na = 1e9*iq_on
let iq_off_na = 1e9*iq_off
echo iq_on_na = $&iq_on_na
echo iq_off_na = $&iq_off_na
ac lin 1 1meg 1meg
let cout_ff = 1e15 * abs(imag(i(VDIF))) / (2*pi*1e6*1e-3)
echo cout_ff = $&cout_ff
.endc
.end
