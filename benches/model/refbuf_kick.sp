* model/refbuf_kick: REFOUT's response to one DAC trial's charge, for the model's
* reference residual. tapir_refbuf with the load of refbuf_step (20 pF pin, the
* divider with the NTC at the run's temperature, a 2.2 pF DAC stand-in, the
* comparator's bias diode). At t0 = 2 us, 0.36 pC (the largest trial's, 8 Cu at
* 1.125 V) is drawn from OUT in 2.5 ns, as a plate switching through its gate.
* Prints h0_mv_pc .. h10_mv_pc: OUT - OUT(before) at t0 + (k + 1/2) T, the k-th
* decision after the draw (T = 1/(16 fsample), decisions half a clock after the
* trial), per pC drawn. The model takes REFOUT as linear in these.
.param fsample=100k
.csparam fsample={fsample}
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
VREF vref_s 0 0.9
RREF vref_s vref 100
IB vdd ibias 10u
RIB vdd ibias 10meg
* gain trim at code 32 (100000, no trim): TG5 to VDD, TG4..TG0 to VSS, each through 10 kohm
RTG5 tg5 vdd 10k
RTG4 tg4 0 10k
RTG3 tg3 0 10k
RTG2 tg2 0 10k
RTG1 tg1 0 10k
RTG0 tg0 0 10k
XDUT vref out ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vdd 0 tapir_refbuf
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN out 0 20p
RTOP out in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
XCD1 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD2 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
* 180 uA trapezoid, 0.5 ns edges, 2 ns mean width = 0.36 pC
IKICK out 0 pwl(0 0 2u 0 2.0005u 180u 2.002u 180u 2.0025u 0)
.option reltol=1e-4 vntol=1e-7
.save v(out)
.tran 0.2n 10u 0 1n
.control
run
meas tran vbefore avg v(out) from=1.5u to=1.99u
let tper = 1/(16*fsample)
let t0 = 2u + 0.5*tper
meas tran v0 find v(out) at=$&t0
let h0_mv_pc = (v0 - vbefore)*1e3/0.36
echo "h0_mv_pc = $&h0_mv_pc"
let t1 = 2u + 1.5*tper
meas tran v1 find v(out) at=$&t1
let h1_mv_pc = (v1 - vbefore)*1e3/0.36
echo "h1_mv_pc = $&h1_mv_pc"
let t2 = 2u + 2.5*tper
meas tran v2 find v(out) at=$&t2
let h2_mv_pc = (v2 - vbefore)*1e3/0.36
echo "h2_mv_pc = $&h2_mv_pc"
let t3 = 2u + 3.5*tper
meas tran v3 find v(out) at=$&t3
let h3_mv_pc = (v3 - vbefore)*1e3/0.36
echo "h3_mv_pc = $&h3_mv_pc"
let t4 = 2u + 4.5*tper
meas tran v4 find v(out) at=$&t4
let h4_mv_pc = (v4 - vbefore)*1e3/0.36
echo "h4_mv_pc = $&h4_mv_pc"
let t5 = 2u + 5.5*tper
meas tran v5 find v(out) at=$&t5
let h5_mv_pc = (v5 - vbefore)*1e3/0.36
echo "h5_mv_pc = $&h5_mv_pc"
let t6 = 2u + 6.5*tper
meas tran v6 find v(out) at=$&t6
let h6_mv_pc = (v6 - vbefore)*1e3/0.36
echo "h6_mv_pc = $&h6_mv_pc"
let t7 = 2u + 7.5*tper
meas tran v7 find v(out) at=$&t7
let h7_mv_pc = (v7 - vbefore)*1e3/0.36
echo "h7_mv_pc = $&h7_mv_pc"
let t8 = 2u + 8.5*tper
meas tran v8 find v(out) at=$&t8
let h8_mv_pc = (v8 - vbefore)*1e3/0.36
echo "h8_mv_pc = $&h8_mv_pc"
let t9 = 2u + 9.5*tper
meas tran v9 find v(out) at=$&t9
let h9_mv_pc = (v9 - vbefore)*1e3/0.36
echo "h9_mv_pc = $&h9_mv_pc"
let t10 = 2u + 10.5*tper
meas tran v10 find v(out) at=$&t10
let h10_mv_pc = (v10 - vbefore)*1e3/0.36
echo "h10_mv_pc = $&h10_mv_pc"
.endc
.end
