tapir-monitor crosstalk16: a channel's sampled input after its neighbour's conversion
* tapir_mux16, tapir_cdac_drv and tapir_cdac wired as in tapir_core (spice/tapir_top.spice),
* with its wire estimates; sources in place of the logic, in the sixteen-channel logic's
* timing (architecture 3 and 10.2; 0/vdd, 1 ns edges, 50 ohm, 5 fF of wire on each line):
*   c0..c5 EN and TRK high, c0..c4 RST_TOP high; the address of the next channel changes at
*   c5 + T/2; B9 tried at c5, each bit kept or dropped at the next edge and the next tried,
*   B0's trial left standing at c15 (the logic decides it into data only), all bits 0 at c0.
* REFOUT is an ideal 0.9 V source through 10 ohm (with its 30 fF of wire); the comparator's
* inputs load TOP and TOPR as capacitors, 184 fF and 264 fF (comp_cin's largest INP and INN
* over the four corners, runs/comp_trim.txt), with their 8 fF of wire.
* Every input is a DC level through rs with 2 pF on its pin (as convert.sp).
* Conversion 1 takes the neighbour, channel 7, at vnb; its bits end as the logic leaves
* them for code cnb. Conversion 2 takes channel 8 (7 -> 8 flips every address bit) at 0 V;
* its VIN (the multiplexer's OUT, the DAC's input) is read at the sampling instant, where
* RST_TOP's fall starts (c4 of conversion 2, c20): by vdd/2, half a nanosecond on, the edge's
* own feedthrough already moves VIN by 0.1 to 0.5 mV, the same charge in both runs but read
* on a steep slope, where the two runs' time steps differ (doc/failures.md). The deck runs twice: vnb = 0.9 V with cnb = 1023 (all ones:
* every plate on VREFB when channel 8's tracking starts), then vnb = 0 V with cnb = 0.
* The other fourteen inputs sit at 0.45 V in both.
* Prints xtalk_lsb = |VIN(first) - VIN(second)| in LSB of 0.9 V/1024 (row: <= 0.25 at every
* corner, at the largest source impedance that the datasheet states), vin_full_uv and
* vin_zero_uv (each run's sampled VIN, in uV).
* fclk = 1.6 MHz: 2.5 us of tracking (c0 to c4).

* rs: the largest source impedance that the datasheet states, 20 kohm (the sweep that chose
* it: runs/mux16_source_impedance.md)
.param rs=20k
.param fclk=1.6meg
.param tper={1/fclk}
.param t0=100n
.param vnb=0.9
.param cnb=1023
.param tstop={t0 + 20.5*tper}
.csparam tper={tper}
.csparam t0={t0}

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREFB ref0 0 0.9
RREFB ref0 refout 10

* ---- the inputs: DC levels through rs, 2 pF on each pin --------------------------
VNB nb 0 {vnb}
VUT ut 0 0
VOT ot 0 0.45
RS0 ot in0 {rs}
CP0 in0 0 2p
RS1 ot in1 {rs}
CP1 in1 0 2p
RS2 ot in2 {rs}
CP2 in2 0 2p
RS3 ot in3 {rs}
CP3 in3 0 2p
RS4 ot in4 {rs}
CP4 in4 0 2p
RS5 ot in5 {rs}
CP5 in5 0 2p
RS6 ot in6 {rs}
CP6 in6 0 2p
RS7 nb in7 {rs}
CP7 in7 0 2p
RS8 ut in8 {rs}
CP8 in8 0 2p
RS9 ot in9 {rs}
CP9 in9 0 2p
RS10 ot in10 {rs}
CP10 in10 0 2p
RS11 ot in11 {rs}
CP11 in11 0 2p
RS12 ot in12 {rs}
CP12 in12 0 2p
RS13 ot in13 {rs}
CP13 in13 0 2p
RS14 ot in14 {rs}
CP14 in14 0 2p
RS15 ot in15 {rs}
CP15 in15 0 2p

* ---- the logic's lines -------------------------------------------------------------
* conversion 1 runs c0..c15 (it has tracked since t = 0), conversion 2 from c16
VEN ens 0 pwl(0 {vdd} {t0+5*tper} {vdd} {t0+5*tper+1n} 0 {t0+16*tper} 0 {t0+16*tper+1n} {vdd})
REN ens en 50
VTRK trks 0 pwl(0 {vdd} {t0+5*tper} {vdd} {t0+5*tper+1n} 0 {t0+16*tper} 0 {t0+16*tper+1n} {vdd})
RTRK trks trk 50
VRST rsts 0 pwl(0 {vdd} {t0+4*tper} {vdd} {t0+4*tper+1n} 0 {t0+16*tper} 0 {t0+16*tper+1n} {vdd}
+ {t0+20*tper} {vdd} {t0+20*tper+1n} 0)
RRST rsts rst 50
* address 7 (0111), then 8 (1000) from c5 + T/2
VA3 a3s 0 pwl(0 0 {t0+5.5*tper} 0 {t0+5.5*tper+1n} {vdd})
RA3 a3s a3 50
VA2 a2s 0 pwl(0 {vdd} {t0+5.5*tper} {vdd} {t0+5.5*tper+1n} 0)
RA2 a2s a2 50
VA1 a1s 0 pwl(0 {vdd} {t0+5.5*tper} {vdd} {t0+5.5*tper+1n} 0)
RA1 a1s a1 50
VA0 a0s 0 pwl(0 {vdd} {t0+5.5*tper} {vdd} {t0+5.5*tper+1n} 0)
RA0 a0s a0 50
* bit k of code cnb: 0 until its trial at c(14-k), 1 for a clock, then its value until c16
.param d9={floor(cnb/512)-2*floor(cnb/1024)}
.param d8={floor(cnb/256)-2*floor(cnb/512)}
.param d7={floor(cnb/128)-2*floor(cnb/256)}
.param d6={floor(cnb/64)-2*floor(cnb/128)}
.param d5={floor(cnb/32)-2*floor(cnb/64)}
.param d4={floor(cnb/16)-2*floor(cnb/32)}
.param d3={floor(cnb/8)-2*floor(cnb/16)}
.param d2={floor(cnb/4)-2*floor(cnb/8)}
.param d1={floor(cnb/2)-2*floor(cnb/4)}
VB9 b9s 0 pwl(0 0 {t0+5*tper} 0 {t0+5*tper+1n} {vdd} {t0+6*tper} {vdd}
+ {t0+6*tper+1n} {vdd*d9} {t0+16*tper} {vdd*d9} {t0+16*tper+1n} 0)
RB9 b9s b9 50
VB8 b8s 0 pwl(0 0 {t0+6*tper} 0 {t0+6*tper+1n} {vdd} {t0+7*tper} {vdd}
+ {t0+7*tper+1n} {vdd*d8} {t0+16*tper} {vdd*d8} {t0+16*tper+1n} 0)
RB8 b8s b8 50
VB7 b7s 0 pwl(0 0 {t0+7*tper} 0 {t0+7*tper+1n} {vdd} {t0+8*tper} {vdd}
+ {t0+8*tper+1n} {vdd*d7} {t0+16*tper} {vdd*d7} {t0+16*tper+1n} 0)
RB7 b7s b7 50
VB6 b6s 0 pwl(0 0 {t0+8*tper} 0 {t0+8*tper+1n} {vdd} {t0+9*tper} {vdd}
+ {t0+9*tper+1n} {vdd*d6} {t0+16*tper} {vdd*d6} {t0+16*tper+1n} 0)
RB6 b6s b6 50
VB5 b5s 0 pwl(0 0 {t0+9*tper} 0 {t0+9*tper+1n} {vdd} {t0+10*tper} {vdd}
+ {t0+10*tper+1n} {vdd*d5} {t0+16*tper} {vdd*d5} {t0+16*tper+1n} 0)
RB5 b5s b5 50
VB4 b4s 0 pwl(0 0 {t0+10*tper} 0 {t0+10*tper+1n} {vdd} {t0+11*tper} {vdd}
+ {t0+11*tper+1n} {vdd*d4} {t0+16*tper} {vdd*d4} {t0+16*tper+1n} 0)
RB4 b4s b4 50
VB3 b3s 0 pwl(0 0 {t0+11*tper} 0 {t0+11*tper+1n} {vdd} {t0+12*tper} {vdd}
+ {t0+12*tper+1n} {vdd*d3} {t0+16*tper} {vdd*d3} {t0+16*tper+1n} 0)
RB3 b3s b3 50
VB2 b2s 0 pwl(0 0 {t0+12*tper} 0 {t0+12*tper+1n} {vdd} {t0+13*tper} {vdd}
+ {t0+13*tper+1n} {vdd*d2} {t0+16*tper} {vdd*d2} {t0+16*tper+1n} 0)
RB2 b2s b2 50
VB1 b1s 0 pwl(0 0 {t0+13*tper} 0 {t0+13*tper+1n} {vdd} {t0+14*tper} {vdd}
+ {t0+14*tper+1n} {vdd*d1} {t0+16*tper} {vdd*d1} {t0+16*tper+1n} 0)
RB1 b1s b1 50
VB0 b0s 0 pwl(0 0 {t0+14*tper} 0 {t0+14*tper+1n} {vdd} {t0+16*tper} {vdd}
+ {t0+16*tper+1n} 0)
RB0 b0s b0 50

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
* the comparator's input capacitance
CCMP top 0 184f
CCMPR topr 0 264f

* wire estimates of tapir_core: the logic's lines, VIN, REFOUT, TOP and TOPR to the
* comparator, the gate lines from the drivers to the core
CWEN en 0 5f
CWTRK trk 0 5f
CWRST rst 0 5f
CWA3 a3 0 5f
CWA2 a2 0 5f
CWA1 a1 0 5f
CWA0 a0 0 5f
CWB9 b9 0 5f
CWB8 b8 0 5f
CWB7 b7 0 5f
CWB6 b6 0 5f
CWB5 b5 0 5f
CWB4 b4 0 5f
CWB3 b3 0 5f
CWB2 b2 0 5f
CWB1 b1 0 5f
CWB0 b0 0 5f
CWVIN vin 0 10f
CWREF refout 0 30f
CWTOPC top 0 8f
CWTOPRC topr 0 8f
CWG0 inon 0 3f
CWG1 inonb 0 3f
CWG2 rsti 0 3f
CWG3 rstb 0 3f
CWG4 ron9 0 3f
CWG5 ron8 0 3f
CWG6 ron7 0 3f
CWG7 ron6 0 3f
CWG8 ron5 0 3f
CWG9 ron4 0 3f
CWG10 ron3 0 3f
CWG11 ron2 0 3f
CWG12 ron1 0 3f
CWG13 ron0 0 3f
CWG14 ronb9 0 3f
CWG15 ronb8 0 3f
CWG16 ronb7 0 3f
CWG17 ronb6 0 3f
CWG18 ronb5 0 3f
CWG19 ronb4 0 3f
CWG20 ronb3 0 3f
CWG21 ronb2 0 3f
CWG22 ronb1 0 3f
CWG23 ronb0 0 3f
CWG24 gon9 0 3f
CWG25 gon8 0 3f
CWG26 gon7 0 3f
CWG27 gon6 0 3f
CWG28 gon5 0 3f
CWG29 gon4 0 3f
CWG30 gon3 0 3f
CWG31 gon2 0 3f
CWG32 gon1 0 3f
CWG33 gon0 0 3f
CWG34 gont 0 3f

.tran 0.5n {tstop}
.save v(vin) v(rst) v(vdd) v(in8) v(in7)

.control
run
let tsmp = t0 + 20*tper
meas tran vin_full find v(vin) at=$&tsmp
set vfull = "$&vin_full"
* the same with the neighbour at 0 V, code 0
alterparam vnb=0
alterparam cnb=0
reset
run
let tsmp = t0 + 20*tper
meas tran vin_zero find v(vin) at=$&tsmp
let vin_full = $vfull
let lsb = 0.9/1024
let xtalk_lsb = abs(vin_full - vin_zero)/lsb
let vin_full_uv = 1e6*vin_full
let vin_zero_uv = 1e6*vin_zero
echo "vin_full_uv = $&vin_full_uv"
echo "vin_zero_uv = $&vin_zero_uv"
echo "xtalk_lsb = $&xtalk_lsb"
.endc
.end
