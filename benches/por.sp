* por: tapir_por on a supply ramp 0 -> vdd in tramp, loaded as in the channel
* POR_N drives the logic through an adc_bridge (threshold about 0.9 V): a gate-like load, here
* 10 fF plus a kit inverter. Figures:
*   release_v  supply voltage (at the block's VDD pin) where POR_N first rises through VDD/2
*              after VDD has passed 0.3 V
*   releases   number of rising crossings of POR_N through VDD/2 after VDD > 0.3 V (must be 1)
*   low_max_v  highest POR_N between VDD = 0.3 V and 1.1 V (stays low before release)
*   idd_ua     supply current at the end of the run, VDD settled
.param tramp=10u
VVDD vdds 0 PWL(0 0 {tramp} {vdd})
RVDD vdds vdd 1
* tramp as a node, so that .control can read it
VTR ptr 0 {tramp}
XDUT vdd 0 porn tapir_por
CL porn 0 10f
XLn lo porn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lo porn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.save v(vdd) v(porn) i(VVDD) v(ptr)
* max step tramp/4000: about 0.45 mV of supply a step on either ramp
.tran {tramp/4000} {tramp*1.1+5u} 0 {tramp/4000}
.control
set num_threads=1
run
let d = v(porn) - 0.5*v(vdd)
let n = length(d)
let p = d gt 0
let p1 = p[1,n-1]
let p0 = p[0,n-2]
let va = v(vdd)
let v1 = va[1,n-1]
let rises = (p1 gt p0) * (v1 gt 0.3)
let releases = mean(rises) * length(rises)
echo releases = $&releases
meas tran t03 when v(vdd)=0.3 rise=1
meas tran trel when d=0 rise=1 from=$&t03
meas tran release_v find v(vdd) at=$&trel
meas tran t11 when v(vdd)=1.1 rise=1
meas tran low_max_v max v(porn) from=$&t03 to=$&t11
let tr = v(ptr)
let tend = tr[0]*1.1 + 5u
let tbeg = tr[0]*1.05 + 4u
meas tran iavg avg i(VVDD) from=$&tbeg to=$&tend
let idd_ua = -1e6*iavg
echo idd_ua = $&idd_ua
.endc
.end
