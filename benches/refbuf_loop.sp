* refbuf_loop: loop gain and phase margin of tapir_refbuf with its full load
* (20 pF pin, 10 k + NTC divider at the run's temperature, DAC reference load).
* The loop is broken at the feedback wire OUT -> FB of tapir_refbuf_core (the
* one wire that tapir_refbuf closes) by Middlebrook's double injection: a series
* voltage source and a shunt current source, both 0 V / 0 A at DC, so the
* operating point is the closed loop's. T = (Tv*Ti - 1)/(Tv + Ti + 2).

* A second, closed instance of tapir_refbuf with the same load gives the block's
* supply current, its DC error against VREF and the closed-loop response from
* VREF, whose peaking cross-checks the margin.

* --- bench sources (architecture section 5) ---
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* ammeter: the block's own supply current
VIDD vdd vddb 0
* reference input (deck parameter: --at vref_v=0.855,0.945 for the +-5% steps)
.param vref_v=0.9
VREF vref_s 0 {vref_v}
RREF vref_s vref 100
IB vdd ibias 10u
RIB vdd ibias 10meg

* --- device under test, loop open at FB ---
XDUT vref fb out ibias ibc vddb 0 tapir_refbuf_core
VINJ j out dc 0 ac 1
VIR j fb dc 0
IINJ 0 j dc 0 ac 0

* --- loads ---
* comparator bias input: a diode-connected nfet sinks IBC
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pin capacitor (off chip)
CPIN out 0 20p
* thermistor divider: 10 k pull-up, NTC 10 k at 25 C, B = 3435, at the run's temperature
RTOP out in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
* DAC reference load: 2.2 pF of cap_mim_m3_1 standing in for 64 units of 34 fF
XCD1 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD2 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5

* --- closed instance, its own supply and bias sources ---
VDD2 vdd2_s 0 {vdd}
RVDD2 vdd2_s vdd2 1
VIDD2 vdd2 vddc 0
VREF2 vref2_s 0 {vref_v} ac 1
RREF2 vref2_s vref2 100
IB2 vdd2 ibias2 10u
RIB2 vdd2 ibias2 10meg
XCL vref2 out2 ibias2 ibc2 vddc 0 tapir_refbuf
XLC2 ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN2 out2 0 20p
RTOP2 out2 in72 10k
RNTC2 in72 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
XCD3 out2 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD4 out2 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5

.save v(out) v(fb) v(vref) v(in7) i(vinj) i(vir) i(vidd) v(out2) v(vref2) v(vref2_s) v(in72) i(vidd2)

.control
op
* supply current of the closed block (its own meter; the bias source is apart)
let idd = i(vidd2)*1e6
echo "idd_ua = $&idd"
* the divider's share of it, and the block's own current
let idiv = (v(out2)-v(in72))/10k*1e6
let iown = idd - idiv
echo "idiv_ua = $&idiv"
echo "idd_own_ua = $&iown"
let off = (v(out2)-v(vref2))*1000
let offa = abs(off)
echo "offset_signed_mv = $&off"
echo "offset_mv = $&offa"
echo "vout_v = $&v(out2)"
echo "vin7_v = $&v(in72)"
* run 1: voltage injection (and the closed instance's response to VREF2)
ac dec 40 1 1g
* run 2: current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let clm = db(ac1.v(out2)/ac1.v(vref2_s))
meas ac peak_db max clm
meas ac f3db_hz when clm=-3 fall=1
let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.i(vinj)/ac2.i(vir)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let g0 = tdb[0]
echo "dc_gain_db = $&g0"
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc
.end
