tapir-monitor powerup: the first conversion after a 10 us supply ramp
* VDD rises from 0 to vdd in 10 us (1 ohm source); the clock runs from the start.
* The reset holds the logic until it releases; after the logic's reset
* synchroniser (2 clocks) it waits 32 clocks for REFOUT, then converts IN3
* (HOLD = 1, SEL = 3), a mid-scale input of 0.452 V (515.0 LSB of 0.9 V,
* mid-code) through 10 kohm with 2 pF. The run ends after that first conversion.
* Post: python3 -m tapir.measure powerup (first_err_lsb) from powerup.raw.
.param fsample=100k
.param fclk={16*fsample}
.param tramp=10u
.param tclk0=0
* release no later than the ramp's end, 2 synchroniser and 32 waiting clocks, one
* conversion, spare
.param tstop={tramp + (2 + 32 + 16 + 3)/fclk}
.include $ROOT/benches/channel.inc

VVDD vsup 0 pwl(0 0 {tramp} {vdd})
VREF vrefsrc 0 0.9
* hold channel 3: HOLD = 1, SEL = 011
RHOLD vdd hold 10k
RSEL2 0 sel2 10k
RSEL1 vdd sel1 10k
RSEL0 vdd sel0 10k
VS3 s3 0 0.452
RS3 s3 in3 10k
CP3 in3 0 2p
* the other inputs rest at 0 V through 10 kohm with 2 pF
RS0 0 in0 10k
RS1 0 in1 10k
RS2 0 in2 10k
RS4 0 in4 10k
RS5 0 in5 10k
RS6 0 in6 10k
RS7 0 in7 10k
CP0 in0 0 2p
CP1 in1 0 2p
CP2 in2 0 2p
CP4 in4 0 2p
CP5 in5 0 2p
CP6 in6 0 2p
CP7 in7 0 2p

.tran 5n {tstop}
.save v(s3)
.control
run
write powerup.raw
.endc
.end
