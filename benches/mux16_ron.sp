* mux16_ron: on-resistance at 0.95 V of each of tapir_mux16's sixteen channels in turn
* (architecture 10.2, R1: Ron <= 2 kohm at 0.95 V). EN high through 50 ohm; the address
* A3..A0 steps from 0 to 15 (the logic's 50 ohm). Every input sits at 0.95 V, each through
* its own current sense, and OUT at 0.96 V, so that the off gates carry nothing: the
* selected channel's Ron = 10 mV / I(VS<k>). Prints the largest and the smallest of the
* sixteen, and the channel of the largest.

VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VEN ens 0 {vdd}
REN ens en 50
VA3 a3s 0 0
RA3 a3s a3 50
VA2 a2s 0 0
RA2 a2s a2 50
VA1 a1s 0 0
RA1 a1s a1 50
VA0 a0s 0 0
RA0 a0s a0 50

VIN inx 0 0.95
VS0 inx in0 0
VS1 inx in1 0
VS2 inx in2 0
VS3 inx in3 0
VS4 inx in4 0
VS5 inx in5 0
VS6 inx in6 0
VS7 inx in7 0
VS8 inx in8 0
VS9 inx in9 0
VS10 inx in10 0
VS11 inx in11 0
VS12 inx in12 0
VS13 inx in13 0
VS14 inx in14 0
VS15 inx in15 0
EOUT outp 0 inx 0 1
VDIF out outp 0.01

XDUT in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out a3 a2 a1 a0 en vdd 0 tapir_mux16

.control
set num_threads=1
let ron = vector(16)
let vd = vector(1)
let k = 0
op
let vd[0] = v(vdds)
destroy
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor(k / 8)
  let b2 = floor(k / 4) - 2 * b3
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b0 = k - 2 * floor(k / 2)
  let va3 = b3 * vd
  let va2 = b2 * vd
  let va1 = b1 * vd
  let va0 = b0 * vd
  alter VA3 dc = $&va3
  alter VA2 dc = $&va2
  alter VA1 dc = $&va1
  alter VA0 dc = $&va0
  op
  let ron[k] = 0.01 / abs(i(VS$ch))
  destroy
  let k = k + 1
end
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_max_ch = 0
let j = 0
while j < 16
  if ron[j] = ron_max_ohm
    let ron_max_ch = j
  end
  let j = j + 1
end
echo ron_max_ohm = $&ron_max_ohm
echo ron_min_ohm = $&ron_min_ohm
echo ron_max_ch = $&ron_max_ch
print ron
.endc
.end
