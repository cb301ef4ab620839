tapir-monitor ratiometric: the thermistor channel with the bench reference stepped
* HOLD = 1, SEL = 7: the channel converts IN7 only. IN7 is the middle node of the
* thermistor divider on REFOUT (10 kohm pull-up, NTC 10 kohm at 25 C, B = 3435,
* at the run's temperature). The bench reference is 0.9 V for the first
* conversion, 0.945 V (+5 %) for the third and 0.855 V (-5 %) for the fifth;
* each step (1 us edge) falls in the middle of the conversion before, so REFOUT
* and the divider have settled for 5 us before the next one tracks.
* Post: python3 -m tapir.measure ratiometric (shift_lsb) from ratiometric.raw:
* the largest code change from the 0.9 V code, over the conversions whose span
* saw a settled reference.
.param fsample=100k
.param fclk={16*fsample}
.param tramp=2u
.param tclk0={tramp}
* first conversion starts after the reset synchroniser's 2 clocks and the 32-clock wait
.param tconv0={tramp + (2 + 32)/fclk}
.param tstep1={tconv0 + 24/fclk}
.param tstep2={tconv0 + 56/fclk}
.param tstop={tconv0 + (5*16 + 3)/fclk}
.include $ROOT/benches/channel.inc

VVDD vsup 0 pwl(0 0 {tramp} {vdd})
VREF vrefsrc 0 pwl(0 0.9 {tstep1} 0.9 {tstep1 + 1u} 0.945 {tstep2} 0.945 {tstep2 + 1u} 0.855)
* hold channel 7: HOLD = 1, SEL = 111, through 10 kohm from the supply
RHOLD vdd hold 10k
RSEL2 vdd sel2 10k
RSEL1 vdd sel1 10k
RSEL0 vdd sel0 10k
* IN7 is the divider's middle node (the pin and its 2 pF); 1 ohm of bench wiring
RW7 ntc in7 1
CP7 in7 0 2p
* the other inputs rest at 0 V through 10 kohm with 2 pF
RS0 0 in0 10k
RS1 0 in1 10k
RS2 0 in2 10k
RS3 0 in3 10k
RS4 0 in4 10k
RS5 0 in5 10k
RS6 0 in6 10k
CP0 in0 0 2p
CP1 in1 0 2p
CP2 in2 0 2p
CP3 in3 0 2p
CP4 in4 0 2p
CP5 in5 0 2p
CP6 in6 0 2p

.tran 5n {tstop}
.save v(in7)
.control
run
write ratiometric.raw
.endc
.end
