tapir-monitor brownout: the channel at a static low supply, then stepped to 1.62 V
* Architecture 4 (start-up) and design review R5: on a slow ramp the reset releases
* between 1.2 and 1.55 V, and the channel converts below the specified supply until VDD
* reaches 1.62 V. Here VDD rises in 20 us to the static level vlow (1.2, 1.4 or 1.55 V),
* stays there 50 us (release, the logic's 2 synchroniser clocks and 32-clock wait, and
* two or more conversions if the reset has released), then rises to 1.62 V in 10 us and
* stays there 45 us (the wait again if the reset releases only now, and two or more
* conversions). The logic converts IN3 (HOLD = 1, SEL = 3), a mid-scale DC input of
* 0.452 V through 10 kohm with 2 pF.
* The bridges and the clock swing 0 to {vdd}, the corner's supply, as in every
* whole-circuit deck; the channel's own supply is this deck's VVDD.
* Post: python3 -m tapir.measure brownout from brownout.raw: the codes at the low level
* (printed, not judged), the count of results after VDD reaches 1.62 V (a hang shows as
* none) and their largest error against floor(1024 VIN / VREFB).
.param vlow=1.4
.param vhigh=1.62
.param fsample=100k
.param fclk={16*fsample}
.param tclk0=0
.param tlow=20u
.param tstep=70u
.param tend=80u
.param tstop=125u
.include $ROOT/benches/channel.inc

VVDD vsup 0 pwl(0 0 {tlow} {vlow} {tstep} {vlow} {tend} {vhigh} {tstop} {vhigh})
VREF vrefsrc 0 0.9
* hold channel 3: HOLD = 1, SEL = 011
RHOLD vdd hold 10k
RSEL2 0 sel2 10k
RSEL1 vdd sel1 10k
RSEL0 vdd sel0 10k
VS3 s3 0 0.452
* the static level as a node, for the measure
VPL plow 0 {vlow}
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
.save v(s3) v(plow)
.control
run
write brownout.raw
.endc
.end
