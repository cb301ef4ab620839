tapir-monitor convert16: the sixteen-channel channel converts IN0..IN15 once each
* Sixteen DC inputs from 2 % to 98 % of 0.9 V in even steps of 6.4 %, each moved to the
* middle of its code for 0.9 V ((code + 0.5) x 0.9 V / 1024), each through 10 kohm with
* 2 pF on its pin; the channel scans 0..15 (HOLD = 0). The supply ramps up in 2 us so
* that the reset starts the logic; its reset synchroniser takes two clocks, then the
* logic waits 32 clocks for REFOUT, then converts.
* Post: python3 -m tapir.measure convert16 (err_lsb, each code) from convert16.raw.
.param fsample=100k
.param fclk={16*fsample}
.param tramp=2u
.param tclk0={tramp}
* ramp, 2 synchroniser and 32 waiting clocks, 16 conversions of 16 clocks, 3 spare clocks
.param tstop={tramp + 1u + (2 + 32 + 16*16 + 3)/fclk}
.include $ROOT/benches/channel16.inc

VVDD vsup 0 pwl(0 0 {tramp} {vdd})
VREF vrefsrc 0 0.9
* scan from channel 0: HOLD = 0, SEL = 0, through 10 kohm
RHOLD 0 hold 10k
RSEL3 0 sel3 10k
RSEL2 0 sel2 10k
RSEL1 0 sel1 10k
RSEL0 0 sel0 10k
* inputs: 10 kohm and 2 pF on each pin
*   IN0    2.0 %  code   20
*   IN1    8.4 %  code   86
*   IN2   14.8 %  code  151
*   IN3   21.2 %  code  217
*   IN4   27.6 %  code  282
*   IN5   34.0 %  code  348
*   IN6   40.4 %  code  413
*   IN7   46.8 %  code  479
*   IN8   53.2 %  code  544
*   IN9   59.6 %  code  610
*   IN10  66.0 %  code  675
*   IN11  72.4 %  code  741
*   IN12  78.8 %  code  806
*   IN13  85.2 %  code  872
*   IN14  91.6 %  code  937
*   IN15  98.0 %  code 1003
VS0 s0 0 0.018018
VS1 s1 0 0.076025
VS2 s2 0 0.133154
VS3 s3 0 0.191162
VS4 s4 0 0.248291
VS5 s5 0 0.306299
VS6 s6 0 0.363428
VS7 s7 0 0.421436
VS8 s8 0 0.478564
VS9 s9 0 0.536572
VS10 s10 0 0.593701
VS11 s11 0 0.651709
VS12 s12 0 0.708838
VS13 s13 0 0.766846
VS14 s14 0 0.823975
VS15 s15 0 0.881982
RS0 s0 in0 10k
RS1 s1 in1 10k
RS2 s2 in2 10k
RS3 s3 in3 10k
RS4 s4 in4 10k
RS5 s5 in5 10k
RS6 s6 in6 10k
RS7 s7 in7 10k
RS8 s8 in8 10k
RS9 s9 in9 10k
RS10 s10 in10 10k
RS11 s11 in11 10k
RS12 s12 in12 10k
RS13 s13 in13 10k
RS14 s14 in14 10k
RS15 s15 in15 10k
CP0 in0 0 2p
CP1 in1 0 2p
CP2 in2 0 2p
CP3 in3 0 2p
CP4 in4 0 2p
CP5 in5 0 2p
CP6 in6 0 2p
CP7 in7 0 2p
CP8 in8 0 2p
CP9 in9 0 2p
CP10 in10 0 2p
CP11 in11 0 2p
CP12 in12 0 2p
CP13 in13 0 2p
CP14 in14 0 2p
CP15 in15 0 2p

.tran 5n {tstop}
.save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15)
.control
run
write convert16.raw
.endc
.end
