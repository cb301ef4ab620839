tapir-monitor convert: the whole channel converts IN0..IN7 once each
* Eight DC inputs at 2, 16, 30, 44, 58, 72, 86 and 98 % of 0.9 V, each through
* 10 kohm with 2 pF on its pin; the channel scans 0..7 (HOLD = 0). The supply
* ramps up in 2 us so that the reset starts the logic; its reset synchroniser takes
* two clocks, then the logic waits 32 clocks for REFOUT, then converts.
* fsample = 100k, or 200k for the speed stretch row.
* Post: python3 -m tapir.measure convert (err_lsb, idd_ua) from convert.raw.
.param fsample=100k
.param fclk={16*fsample}
.param tramp=2u
.param tclk0={tramp}
* ramp, 2 synchroniser and 32 waiting clocks, 8 conversions of 16 clocks, 3 spare clocks
.param tstop={tramp + 1u + (2 + 32 + 8*16 + 3)/fclk}
.include $ROOT/benches/channel.inc

VVDD vsup 0 pwl(0 0 {tramp} {vdd})
VREF vrefsrc 0 0.9
* scan from channel 0: HOLD = 0, SEL = 0, through 10 kohm
RHOLD 0 hold 10k
RSEL2 0 sel2 10k
RSEL1 0 sel1 10k
RSEL0 0 sel0 10k
* inputs: 10 kohm and 2 pF on each pin
* small = 1 (outside CI, design review R20): eight small inputs whose LSB half runs
* high, where LTOP rises above a 1.62 V supply: codes 21, 24, 26, 28, 30, 31 (LSB
* half 21 to 31), 62 and 94 (near the top of the next two 32-code groups), each at
* the middle of its code for 0.9 V
.param small=0
VS0 s0 0 {small ? 0.018896 : 0.018}
VS1 s1 0 {small ? 0.021533 : 0.144}
VS2 s2 0 {small ? 0.023291 : 0.270}
VS3 s3 0 {small ? 0.025049 : 0.396}
VS4 s4 0 {small ? 0.026807 : 0.522}
VS5 s5 0 {small ? 0.027686 : 0.648}
VS6 s6 0 {small ? 0.054932 : 0.774}
VS7 s7 0 {small ? 0.083057 : 0.882}
RS0 s0 in0 10k
RS1 s1 in1 10k
RS2 s2 in2 10k
RS3 s3 in3 10k
RS4 s4 in4 10k
RS5 s5 in5 10k
RS6 s6 in6 10k
RS7 s7 in7 10k
CP0 in0 0 2p
CP1 in1 0 2p
CP2 in2 0 2p
CP3 in3 0 2p
CP4 in4 0 2p
CP5 in5 0 2p
CP6 in6 0 2p
CP7 in7 0 2p

.tran 5n {tstop}
.save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
.control
run
write convert.raw
.endc
.end
