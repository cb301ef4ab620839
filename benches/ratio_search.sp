tapir-monitor ratio_search: the thermistor code's transition against a staircase offset
* The ratiometric bench (HOLD = 1, SEL = 7; IN7 is the middle node of the thermistor
* divider on REFOUT: 10 kohm pull-up, NTC 10 kohm at 25 C, B = 3435, at the run's
* temperature) with one bench source, VOFF, in series between the divider's middle
* node ntc and the IN7 pin. VOFF is a staircase of nine levels,
*   level i = (start_lsb + i * step_lsb) * vref_v / 1024,   i = 0..8,
* one level a conversion: level 0 holds for the first two conversions after the
* start-up wait (the first one is a repeat), and level i steps in (100 ns edge) at
* clock 8 of the conversion before the one that converts it, four clocks after that
* conversion's sampling instant, so IN7 has 8 clocks to settle before tracking.
* The bench reference is constant at vref_v for the whole run (one level a run).
* A start two clocks later (a reset synchroniser in the logic) moves each sampling
* instant to clock 6 of the conversion before the next step: every level still
* falls on one conversion, and the post script reads each conversion's offset from
* the waveform at its own sampling instant, not from this schedule. The run ends
* five clocks after the tenth conversion's result would be valid, so a result two
* clocks late is still read.
* Passes (one run each): coarse, start_lsb = -1, step_lsb = 1/4 (2 LSB in 1/4 LSB);
* fine, step_lsb = 1/32 over the 1/4 LSB bracket that the coarse run found.
* Post: python3 -m tapir.measure ratio_search (ratio_search.raw): for each code
* transition k that the staircase brackets, x_k = k - VOFF*/LSB with LSB = REFOUT/1024
* at the sampling instants and VOFF* the offset at the transition: the fractional
* code of the undisturbed thermistor voltage as the converter reads it.
.param fsample=100k
.param fclk={16*fsample}
.param vref_v=0.9
.param start_lsb=-1
.param step_lsb=0.25
.param lsb={vref_v/1024}
.param tramp=2u
.param tclk0={tramp}
* first conversion starts after the 32-clock wait
.param tconv0={tramp + 32/fclk}
* level i (i = 1..8) steps in at clock 8 of conversion i, 16 clocks apart
.param tst={tconv0 + 24/fclk}
.param tq={16/fclk}
.param te=100n
.param tstop={tconv0 + (10*16 + 5)/fclk}
.include $ROOT/benches/channel.inc

VVDD vsup 0 pwl(0 0 {tramp} {vdd})
VREF vrefsrc 0 {vref_v}
* hold channel 7: HOLD = 1, SEL = 111, through 10 kohm from the supply
RHOLD vdd hold 10k
RSEL2 vdd sel2 10k
RSEL1 vdd sel1 10k
RSEL0 vdd sel0 10k
* the staircase offset: v(in7s) - v(ntc); an ideal bench source in the bench's
* wiring, outside the IP, loaded only by the pin's 2 pF and the multiplexer
VOFF in7s ntc pwl(0 {start_lsb*lsb}
+ {tst} {start_lsb*lsb}                      {tst + te} {(start_lsb + 1*step_lsb)*lsb}
+ {tst + 1*tq} {(start_lsb + 1*step_lsb)*lsb} {tst + 1*tq + te} {(start_lsb + 2*step_lsb)*lsb}
+ {tst + 2*tq} {(start_lsb + 2*step_lsb)*lsb} {tst + 2*tq + te} {(start_lsb + 3*step_lsb)*lsb}
+ {tst + 3*tq} {(start_lsb + 3*step_lsb)*lsb} {tst + 3*tq + te} {(start_lsb + 4*step_lsb)*lsb}
+ {tst + 4*tq} {(start_lsb + 4*step_lsb)*lsb} {tst + 4*tq + te} {(start_lsb + 5*step_lsb)*lsb}
+ {tst + 5*tq} {(start_lsb + 5*step_lsb)*lsb} {tst + 5*tq + te} {(start_lsb + 6*step_lsb)*lsb}
+ {tst + 6*tq} {(start_lsb + 6*step_lsb)*lsb} {tst + 6*tq + te} {(start_lsb + 7*step_lsb)*lsb}
+ {tst + 7*tq} {(start_lsb + 7*step_lsb)*lsb} {tst + 7*tq + te} {(start_lsb + 8*step_lsb)*lsb})
* 1 ohm of bench wiring to the pin, and the pin's 2 pF
RW7 in7s in7 1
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
.save v(in7) v(in7s) v(ntc)
.control
run
write ratio_search.raw
.endc
.end
