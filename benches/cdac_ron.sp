* cdac_ron: on-resistance of every switch of tapir_cdac at a chosen level (design-review R1)
* DC operating points. 10 uA is drawn out of each switched node of the DAC (the bottom
* plates P9..P0 and PT, and TOP and LTOP) through a bench current source; the node's drop
* below its source, over 10 uA, is the on-resistance of the one switch that is on:
*   track : TRK = 1, RST_TOP = 1: plates through their VIN gates, TOP and LTOP through
*           their reset gates to VREFB
*   ref   : TRK = 0, B9..B0 = 1: plates through their VREFB gates
* VIN and VREFB are ideal sources at .param vlev (0.95 V by default, the top of the
* reference range). The time constant of each bottom plate, Ron times its units'
* capacitance (34 fF a unit, nominal), shows the scaling of widths with bit weight.
.param vlev=0.95
VVDD vdd 0 {vdd}
VVIN vin 0 {vlev}
VREFB vrefb 0 {vlev}
VTRK trk 0 {vdd}
VRST rst_top 0 {vdd}
VB b 0 0
* the DAC: its drivers and its core, wired by the gate lines
XDRV trk rst_top b b b b b b b b b b inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
* 10 uA drawn out of each switched node
I9 xdac.p9 0 10u
I8 xdac.p8 0 10u
I7 xdac.p7 0 10u
I6 xdac.p6 0 10u
I5 xdac.p5 0 10u
I4 xdac.p4 0 10u
I3 xdac.p3 0 10u
I2 xdac.p2 0 10u
I1 xdac.p1 0 10u
I0 xdac.p0 0 10u
IT xdac.pt 0 10u
ITOP top 0 10u
ILTOP xdac.ltop 0 10u
.control
op
* the bits' high level is the supply
let vddlev = v(vdd)
set vddv = "$&vddlev"
let lev = v(vin)
let rtop = (lev - v(top)) / 10u
let rltop = (lev - v(xdac.ltop)) / 10u
let rin9 = (lev - v(xdac.p9)) / 10u
let rin5 = (lev - v(xdac.p5)) / 10u
let rin4 = (lev - v(xdac.p4)) / 10u
let rin0 = (lev - v(xdac.p0)) / 10u
let rint = (lev - v(xdac.pt)) / 10u
let tin9 = rin9 * 16 * 34f * 1e9
let tin0 = rin0 * 34f * 1e9
echo "ron_top_rst_ohm = $&rtop"
echo "ron_ltop_rst_ohm = $&rltop"
echo "ron_vin_b9_ohm = $&rin9"
echo "ron_vin_b5_ohm = $&rin5"
echo "ron_vin_b4_ohm = $&rin4"
echo "ron_vin_b0_ohm = $&rin0"
echo "ron_vin_term_ohm = $&rint"
echo "tau_vin_b9_ns = $&tin9"
echo "tau_vin_b0_ns = $&tin0"
alter vtrk dc = 0
alter vrst dc = 0
alter vb dc = $vddv
op
let lev = v(vrefb)
let rref9 = (lev - v(xdac.p9)) / 10u
let rref5 = (lev - v(xdac.p5)) / 10u
let rref4 = (lev - v(xdac.p4)) / 10u
let rref0 = (lev - v(xdac.p0)) / 10u
let tref9 = rref9 * 16 * 34f * 1e9
let tref0 = rref0 * 34f * 1e9
echo "ron_ref_b9_ohm = $&rref9"
echo "ron_ref_b5_ohm = $&rref5"
echo "ron_ref_b4_ohm = $&rref4"
echo "ron_ref_b0_ohm = $&rref0"
echo "tau_ref_b9_ns = $&tref9"
echo "tau_ref_b0_ns = $&tref0"
.endc
.end
