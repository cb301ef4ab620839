* refbuf_step: REFOUT recovery after the worst DAC trial's charge kick
* (architecture section 4: 8 Cu * (0.9 + 0.225 V) = 0.36 pC drawn in a step, back
* within 0.25 LSB = 0.22 mV in half a clock, 312 ns). tapir_refbuf with its full
* load: 20 pF pin, divider with the NTC at the run's temperature, DAC stand-in of
* 2.2 pF, comparator bias diode. The DAC's switching charge is a bench stimulus:
* 0.36 pC drawn from OUT in 2.5 ns at 2 us, then 0.36 pC returned at 4 us.
* settle_ns is the worse of the two: the last time |v(out) - v(before)| > 0.22 mV.

* --- bench sources (architecture section 5) ---
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* reference input (deck parameter: --at vref_v=0.855,0.945 for the +-5% steps)
.param vref_v=0.9
VREF vref_s 0 {vref_v}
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

* --- loads ---
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN out 0 20p
RTOP out in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
XCD1 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD2 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
* DAC trial charge: 180 uA trapezoid, 0.5 ns edges, 2 ns mean width = 0.36 pC
IKICK out 0 pwl(0 0 2u 0 2.0005u 180u 2.002u 180u 2.0025u 0 4u 0 4.0005u -180u 4.002u -180u 4.0025u 0)

.option reltol=1e-4 vntol=1e-7
.save v(out)
.tran 0.2n 6u 0 1n

.control
run
meas tran vbefore avg v(out) from=1.5u to=1.99u
meas tran vlow min v(out) from=2u to=3u
meas tran vhigh max v(out) from=4u to=5u
let dip = (vbefore - vlow)*1000
let bump = (vhigh - vbefore)*1000
echo "dip_mv = $&dip"
echo "bump_mv = $&bump"
let err = abs(v(out) - vbefore)
meas tran tdn when err=0.22m fall=last from=2u to=3.99u
meas tran tup when err=0.22m fall=last from=4u to=6u
let sdn = (tdn - 2u)*1e9
let sup = (tup - 4u)*1e9
echo "settle_draw_ns = $&sdn"
echo "settle_return_ns = $&sup"
let s = sdn
if sup > sdn
  let s = sup
end
echo "settle_ns = $&s"
.endc
.end
