* refbuf_loop: loop gain and phase margin of tapir_refbuf with its full load: the
* 20 pF pin, the 10 k + NTC divider at the run's temperature, and the channel's
* own next stage on REFOUT: the DAC (tapir_cdac_drv and the core tapir_cdac, its
* VREFB on REFOUT) and the comparator (tapir_comp, INN on the DAC's TOPR, IB fed by
* the buffer's IBC).
* DAC state: tracking with the top plates reset, TRK = 1 and RST_TOP = 1, every
* bottom plate on VIN and TOP, LTOP and TOPR on REFOUT (TOPR's 32 units through its
* reset TG; the figures below are from before TOPR). That state puts the most
* capacitance on REFOUT: the whole array (about 2.2 pF) in series with VIN's
* source (10 kohm, 2 pF on the pin), 2.35 pF at 100 kHz and 1.53 pF at 5 MHz at
* tt, against 0.45 pF with every bit 1 after tracking (the plates on VREFB, TOP
* floating in series with them) and 0.19 pF with every bit 0 (ac of the DAC and
* comparator alone with REFOUT driven, schematic).
* The loop is broken at the feedback wire OUT -> FB of tapir_refbuf_core (the
* one wire that tapir_refbuf closes) by Middlebrook's double injection: a series
* voltage source and a shunt current source, both 0 V / 0 A at DC, so the
* operating point is the closed loop's. T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Prints dc_gain_db (T at 1 Hz), ugf_hz and pm_deg; writes T (complex, against
* frequency) to refbuf_loop_ac.raw.
* A second, closed instance of tapir_refbuf with the same load (its own copy of
* the DAC and comparator) gives the block's supply current, its DC error against
* VREF and the closed-loop response from VREF, whose peaking cross-checks the
* margin.

* --- bench sources (architecture section 5) ---
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* reference input (deck parameter: --at vref_v=0.855,0.945 for the +-5% steps)
.param vref_v=0.9
VREF vref_s 0 {vref_v}
RREF vref_s vref 100
IB vdd ibias 10u
RIB vdd ibias 10meg

* --- device under test, loop open at FB ---
XDUT vref fb refout ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vdd 0 tapir_refbuf_core
* gain trim code 32 (no trim): TG5 through 10 kohm to VDD, the others to VSS
RTG5 tg5 vdd 10k
RTG4 tg4 0 10k
RTG3 tg3 0 10k
RTG2 tg2 0 10k
RTG1 tg1 0 10k
RTG0 tg0 0 10k
VINJ j refout dc 0 ac 1
VIR j fb dc 0
IINJ 0 j dc 0 ac 0

* --- loads ---
* pin capacitor (off chip)
CPIN refout 0 20p
* thermistor divider: 10 k pull-up, NTC 10 k at 25 C, B = 3435, at the run's temperature
RTOP refout in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
* the input the DAC tracks: mid-scale through the bench's 10 kohm with 2 pF on the pin
* (deck parameter rin: --at rin=1 drives VIN stiffly, the whole array on REFOUT)
.param rin=10k
VIN s 0 0.45
RS s vin {rin}
CPS vin 0 2p
* the DAC: its drivers and its core, wired by the gate lines
XDRV trk rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin refout top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
* the comparator: INP on TOP, INN on TOPR, CLK low (the half clock in which the
* DAC settles and REFOUT recovers), bias from the buffer's IBC
XCMP top topr cclk cout ibc refout trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
* the logic's input load on OUT
CLOUT cout 0 5f
* logic levels (bridge outputs, 0/vdd through 50 ohm): tracking, top plates reset
VTRK trks 0 {vdd}
RTRK trks trk 50
VRST rsts 0 {vdd}
RRST rsts rst_top 50
VCK cks 0 0
RCK cks cclk 50
RB9 0 b9 50
RB8 0 b8 50
RB7 0 b7 50
RB6 0 b6 50
RB5 0 b5 50
RB4 0 b4 50
RB3 0 b3 50
RB2 0 b2 50
RB1 0 b1 50
RB0 0 b0 50

* --- closed instance, its own supply, bias sources and load ---
VDD2 vdd2_s 0 {vdd}
RVDD2 vdd2_s vdd2 1
* ammeter: the buffer's own supply current (the bias source and the other
* blocks are apart; the comparator's bias comes through IBC and is counted)
VIDD2 vdd2 vddc 0
VREF2 vref2_s 0 {vref_v} ac 1
RREF2 vref2_s vref2 100
IB2 vdd2 ibias2 10u
RIB2 vdd2 ibias2 10meg
XCL vref2 out2 ibias2 ibc2 tg52 tg42 tg32 tg22 tg12 tg02 vddc 0 tapir_refbuf
RTG52 tg52 vdd2 10k
RTG42 tg42 0 10k
RTG32 tg32 0 10k
RTG22 tg22 0 10k
RTG12 tg12 0 10k
RTG02 tg02 0 10k
CPIN2 out2 0 20p
RTOP2 out2 in72 10k
RNTC2 in72 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
VIN2 s2 0 0.45
RS2 s2 vin2 {rin}
CPS2 vin2 0 2p
XDRV2 trk rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon2 inonb2 rsti2 rstb2
+ ron29 ron28 ron27 ron26 ron25 ron24 ron23 ron22 ron21 ron20
+ ronb29 ronb28 ronb27 ronb26 ronb25 ronb24 ronb23 ronb22 ronb21 ronb20
+ gon29 gon28 gon27 gon26 gon25 gon24 gon23 gon22 gon21 gon20 gont2 vdd2 0 tapir_cdac_drv
XDAC2 vin2 out2 top2 topr2 inon2 inonb2 rsti2 rstb2
+ ron29 ron28 ron27 ron26 ron25 ron24 ron23 ron22 ron21 ron20
+ ronb29 ronb28 ronb27 ronb26 ronb25 ronb24 ronb23 ronb22 ronb21 ronb20
+ gon29 gon28 gon27 gon26 gon25 gon24 gon23 gon22 gon21 gon20 gont2 vdd2 0 tapir_cdac
XCMP2 top2 topr2 cclk cout2 ibc2 out2 trk trim62 trim52 trim42 trim32 trim22 trim12 trim02 vdd2 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM62 trim62 vdd2 10k
RTRIM52 trim52 0 10k
RTRIM42 trim42 0 10k
RTRIM32 trim32 0 10k
RTRIM22 trim22 0 10k
RTRIM12 trim12 0 10k
RTRIM02 trim02 0 10k
CLOUT2 cout2 0 5f

.save v(refout) v(fb) v(vref) v(in7) i(vinj) i(vir) v(out2) v(vref2) v(vref2_s) v(in72) i(vidd2)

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
let tv = -ac1.v(refout)/ac1.v(fb)
let ti = ac2.i(vinj)/ac2.i(vir)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
* the loop gain T against frequency, for the datasheet's plot (python3 -m tapir.plots loop)
write refbuf_loop_ac.raw tl
let g0 = tdb[0]
echo "dc_gain_db = $&g0"
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
* the closed instance's response to VREF2: its peaking cross-checks the margin
let clm = db(ac1.v(out2)/ac1.v(vref2_s))
meas ac peak_db max clm
meas ac f3db_hz when clm=-3 fall=1
.endc
.end
