* channel16.inc: the bench around spice/tapir_top16.spice (sixteen inputs), as
* channel.inc is around tapir_top: the same sources, loads, trims and options. Each deck
* adds its own supply source VVDD (node vsup), reference source VREF (node vrefsrc), HOLD
* and SEL levels (nodes hold, sel3..sel0) and input pins in0..in15, and sets fclk.
* Architecture 5: every source has a real impedance and real edges.
.include $ROOT/spice/tapir_top16.spice
.model tapir_sar16_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tapir_sar16.vvp"]

* supply through 1 ohm
RVDD vsup vdd 1
* clock: 0 to vdd, 2 ns edges, 50 ohm; starts at tclk0
VCLK clks 0 pulse(0 {vdd} {tclk0} 2n 2n {0.5/fclk - 2n} {1/fclk})
RCLK clks clk 50
* reference through 100 ohm
RREF vrefsrc vref 100
* bias: 10 uA from the supply, 10 Mohm across
IBIAS vdd ibias 10u
RIB vdd ibias 10meg
* REFOUT pin: 20 pF and the thermistor divider, 10 kohm from the pin to node ntc
* and an NTC of 10 kohm at 25 C, B = 3435, at the run's temperature
CPIN refout 0 20p
RPU refout ntc 10k
RNTC ntc 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}

* the trims as static levels through 10 kohm, each bit a copy of VDD or 0 (as the ties of
* HOLD and SEL): trimc, the comparator's offset trim (64: no trim), and trimg, the
* reference buffer's gain trim (32: no trim)
.param trimc=64
.param trimg=32
ETRIMC6 trimc6s 0 vdd 0 {floor(trimc/64) - 2*floor(trimc/128)}
RTRIMC6 trimc6s trimc6 10k
ETRIMC5 trimc5s 0 vdd 0 {floor(trimc/32) - 2*floor(trimc/64)}
RTRIMC5 trimc5s trimc5 10k
ETRIMC4 trimc4s 0 vdd 0 {floor(trimc/16) - 2*floor(trimc/32)}
RTRIMC4 trimc4s trimc4 10k
ETRIMC3 trimc3s 0 vdd 0 {floor(trimc/8) - 2*floor(trimc/16)}
RTRIMC3 trimc3s trimc3 10k
ETRIMC2 trimc2s 0 vdd 0 {floor(trimc/4) - 2*floor(trimc/8)}
RTRIMC2 trimc2s trimc2 10k
ETRIMC1 trimc1s 0 vdd 0 {floor(trimc/2) - 2*floor(trimc/4)}
RTRIMC1 trimc1s trimc1 10k
ETRIMC0 trimc0s 0 vdd 0 {floor(trimc/1) - 2*floor(trimc/2)}
RTRIMC0 trimc0s trimc0 10k
ETRIMG5 trimg5s 0 vdd 0 {floor(trimg/32) - 2*floor(trimg/64)}
RTRIMG5 trimg5s trimg5 10k
ETRIMG4 trimg4s 0 vdd 0 {floor(trimg/16) - 2*floor(trimg/32)}
RTRIMG4 trimg4s trimg4 10k
ETRIMG3 trimg3s 0 vdd 0 {floor(trimg/8) - 2*floor(trimg/16)}
RTRIMG3 trimg3s trimg3 10k
ETRIMG2 trimg2s 0 vdd 0 {floor(trimg/4) - 2*floor(trimg/8)}
RTRIMG2 trimg2s trimg2 10k
ETRIMG1 trimg1s 0 vdd 0 {floor(trimg/2) - 2*floor(trimg/4)}
RTRIMG1 trimg1s trimg1 10k
ETRIMG0 trimg0s 0 vdd 0 {floor(trimg/1) - 2*floor(trimg/2)}
RTRIMG0 trimg0s trimg0 10k

XTOP vdd 0 vref ibias clk hold sel3 sel2 sel1 sel0
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 refout
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid por_n
+ trimc6 trimc5 trimc4 trimc3 trimc2 trimc1 trimc0 trimg5 trimg4 trimg3 trimg2 trimg1 trimg0
+ tapir_top16
* result readout: the bridges' outputs see a light load
CL9 d9 0 10f
CL8 d8 0 10f
CL7 d7 0 10f
CL6 d6 0 10f
CL5 d5 0 10f
CL4 d4 0 10f
CL3 d3 0 10f
CL2 d2 0 10f
CL1 d1 0 10f
CL0 d0 0 10f
CLV valid 0 10f

* trtol=1: the default time-step control can resolve the comparator's latch wrongly at
* small overdrive (seen on the DAC and comparator bench); it costs no time here.
* klu: the KLU solver, 10 to 15 % faster on this netlist with the same codes
* (convert at 200 kS/s, tt: 92 s with the default solver, 79 s with KLU); the
* benches here run no .noise, which KLU breaks. The step stays at 5 ns: 20 ns
* moved a code by 1 LSB.
.options method=gear trtol=1 klu
.save time v(vdd) v(refout) v(vrefsrc) v(valid) v(por_n) i(vvdd)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xtop.rst_top) v(xtop.men) v(xtop.msel3) v(xtop.msel2) v(xtop.msel1) v(xtop.msel0)
