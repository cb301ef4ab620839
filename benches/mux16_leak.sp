tapir-monitor mux16_leak: the off gates' leakage through the source impedance, DC
* Channel 8 selected (A = 1000, EN high) while tracking: tapir_mux16 with tapir_cdac_drv and
* tapir_cdac on its OUT as in tapir_core (TRK and RST_TOP high, B9..B0 low: every bottom
* plate on VIN, the VREFB and VSS switches off), REFOUT an ideal 0.9 V through 10 ohm.
* Every input is a DC level through rs (2 pF on each pin, as convert.sp, idle at DC).
* Channel 8's level is 0 V with the fifteen others at 0.9 V, then 0.9 V with the others at
* 0 V: the fifteen off gates' leakage, OUT's junctions and the DAC's off switches on VIN
* all flow through the on gate and rs, and shift channel 8's pin from its source.
* A second tapir_mux16 alone (OUT open but for its 10 fF of wire), in the same two states,
* gives the multiplexer's share.
* Prints leak_lsb = the larger |v(in8) - level| of the two states in LSB of 0.9 V/1024 (row:
* <= 0.25 at ff_hot and ff_low_hot), leak_mux_lsb (the multiplexer alone) and
* leak_na (the current through rs that makes leak_lsb).

* rs: the largest source impedance that the datasheet states, 20 kohm (the sweep that chose
* it: runs/mux16_source_impedance.md)
.param rs=20k
.csparam rs={rs}

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREFB ref0 0 0.9
RREFB ref0 refout 10

* ---- the logic's lines, static: channel 8 tracking -------------------------------
VEN ens 0 {vdd}
REN ens en 50
VTRK trks 0 {vdd}
RTRK trks trk 50
VRST rsts 0 {vdd}
RRST rsts rst 50
VA3 a3s 0 {vdd}
RA3 a3s a3 50
RA2 0 a2 50
RA1 0 a1 50
RA0 0 a0 50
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

* ---- the inputs: channel 8 from VSEL, the others from VOTH, each through rs ----------
VSEL sel 0 0
VOTH oth 0 0.9
RS0 oth in0 {rs}
CP0 in0 0 2p
RS1 oth in1 {rs}
CP1 in1 0 2p
RS2 oth in2 {rs}
CP2 in2 0 2p
RS3 oth in3 {rs}
CP3 in3 0 2p
RS4 oth in4 {rs}
CP4 in4 0 2p
RS5 oth in5 {rs}
CP5 in5 0 2p
RS6 oth in6 {rs}
CP6 in6 0 2p
RS7 oth in7 {rs}
CP7 in7 0 2p
RS8 sel in8 {rs}
CP8 in8 0 2p
RS9 oth in9 {rs}
CP9 in9 0 2p
RS10 oth in10 {rs}
CP10 in10 0 2p
RS11 oth in11 {rs}
CP11 in11 0 2p
RS12 oth in12 {rs}
CP12 in12 0 2p
RS13 oth in13 {rs}
CP13 in13 0 2p
RS14 oth in14 {rs}
CP14 in14 0 2p
RS15 oth in15 {rs}
CP15 in15 0 2p
* the multiplexer alone, on copies of the same levels
RM0 oth m0 {rs}
RM1 oth m1 {rs}
RM2 oth m2 {rs}
RM3 oth m3 {rs}
RM4 oth m4 {rs}
RM5 oth m5 {rs}
RM6 oth m6 {rs}
RM7 oth m7 {rs}
RM8 sel m8 {rs}
RM9 oth m9 {rs}
RM10 oth m10 {rs}
RM11 oth m11 {rs}
RM12 oth m12 {rs}
RM13 oth m13 {rs}
RM14 oth m14 {rs}
RM15 oth m15 {rs}

* ---- the blocks, wired as in tapir_core ---------------------------------------------
XMUX in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 vin a3 a2 a1 a0 en
+ vdd 0 tapir_mux16
XDRV trk rst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin refout top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
CCMP top 0 184f
CCMPR topr 0 264f
CWVIN vin 0 10f
XMUXA m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mout a3 a2 a1 a0 en
+ vdd 0 tapir_mux16
CWMOUT mout 0 10f

.control
let lsb = 0.9/1024
* kept outside the operating points' plots, which destroy drops
let ea = vector(1)
let ma = vector(1)
let eb = vector(1)
let mb = vector(1)
* channel 8 at 0 V, the others at 0.9 V
op
let ea[0] = abs(v(in8))
let ma[0] = abs(v(m8))
destroy
* channel 8 at 0.9 V, the others at 0 V
alter VSEL dc = 0.9
alter VOTH dc = 0
op
let eb[0] = abs(v(in8) - 0.9)
let mb[0] = abs(v(m8) - 0.9)
destroy
let e = ea
if eb > ea
  let e = eb
end
let m = ma
if mb > ma
  let m = mb
end
let leak_lsb = e/lsb
let leak_mux_lsb = m/lsb
let leak_na = 1e9*e/rs
let leak_0v_uv = 1e6*ea
let leak_0v9_uv = 1e6*eb
echo "leak_0v_uv = $&leak_0v_uv"
echo "leak_0v9_uv = $&leak_0v9_uv"
echo "leak_na = $&leak_na"
echo "leak_mux_lsb = $&leak_mux_lsb"
echo "leak_lsb = $&leak_lsb"
.endc
.end
