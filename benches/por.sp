* por: tapir_por on a supply ramp 0 -> vdd in tramp, loaded as in the channel
* POR_N drives the logic through an adc_bridge (threshold about 0.9 V): a gate-like load, here
* 10 fF plus a kit inverter. Figures:
*   release_v  supply voltage (at the block's VDD pin) where POR_N first rises through VDD/2
*              after VDD has passed 0.3 V
*   releases   reset transitions after VDD has passed 0.3 V, POR_N read against VDD/2 at every
*              sample: every rise, every fall after the first rise, plus 2 when POR_N ends the
*              run low (must be 1). A fall before any rise is POR_N settling low from a level
*              that leakage alone sets near 0.3 V (doc/failures.md, Benches) and is not
*              counted. One release that holds reads 1; chatter 3 or more; a release that
*              falls back low for good 4; no release 2; POR_N never low 0
*   rises, falls, end_high  the parts of that count (end_high 1: POR_N above VDD/2 at the end)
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
* The count reads the samples alone, no measure. Each measure below has a name of its own that
* nothing sets before it: a failed one is undefined, and a line that uses it errs and voids the
* run (a failed measure keeps an old value only where one exists).
let win = v1 gt 0.3
let up = (p1 gt p0) * win
let dn = (p0 gt p1) * win
let rises = floor(mean(up) * length(up) + 0.5)
let falls = floor(mean(dn) * length(dn) + 0.5)
let end_high = p[n-1]
* level at the window's start: the crossings alternate, so it is the end's level undone
let start_high = end_high - rises + falls
let lead_fall = start_high * (falls gt 0)
let releases = rises + falls - lead_fall + 2 * (1 - end_high)
echo rises = $&rises
echo falls = $&falls
echo end_high = $&end_high
echo releases = $&releases
meas tran t03 when v(vdd)=0.3 rise=1
* release_v only when POR_N rose: with no rise, trel would fail and release_v rest on it
if rises gt 0
  meas tran trel when d=0 rise=1 from=$&t03
  meas tran release_v find v(vdd) at=$&trel
else
  echo no release: release_v not measured
end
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
