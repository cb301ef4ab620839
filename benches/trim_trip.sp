tapir-monitor trim_trip: one MSB decision of tapir_core through the DAC, with the trim lines
* The channel's analog core (spice/tapir_top.spice, tapir_core) with its logic lines driven
* from sources in a conversion's timing, for the trim search (python3 -m tapir.trim_search),
* which loads this deck into one ngspice process a condition and drives it: alter VIN and
* the trim sources, run `tran`, read CMP at the strobe's end and REFOUT at the sampling
* instant; REFOUT - VREF from `op`.
*   CMP = 1: TOP above TOPR, the MSB trial (VREFB/2) above VIN: the trip point is above VIN.
* The bench around tapir_core is that of the whole channel (benches/channel.inc): supply
* through 1 ohm, VREF through 100 ohm, 10 uA bias, REFOUT with 20 pF and the thermistor
* divider. No kit device comes before XCORE, so that a seed draws the same mismatch here as
* in the whole channel's decks (tapir_top holds XCORE first).
.include $ROOT/spice/tapir_top.spice
.param vin0=0.45
* ts and tclk are set by the search (tapir/trim_search.py), which runs `tran` to ts + 2 tclk
.param ts=20n
.param tclk=625n

VVDD vsup 0 {vdd}
RVDD vsup vdd 1
VREF vrefsrc 0 0.9
RREF vrefsrc vref 100
IBIAS vdd ibias 10u
RIB vdd ibias 10meg
CPIN refout 0 20p
RPU refout ntc 10k
RNTC ntc 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}

XCORE vdd 0 vref ibias in0 in1 in2 in3 in4 in5 in6 in7 refout
+ en7 en6 en5 en4 en3 en2 en1 en0 trk rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cmp_clk cmp por_n
+ trimc6 trimc5 trimc4 trimc3 trimc2 trimc1 trimc0 trimg5 trimg4 trimg3 trimg2 trimg1 trimg0
+ tapir_core
* CMP and POR_N load nothing more: in tapir_top they feed the logic's adc_bridge, whose
* input has no load (tapir_core holds their wire estimates)

* channel 0: VIN through 10 kohm with 2 pF on the pin (architecture 5)
VIN s0 0 {vin0}
RS0 s0 in0 10k
CP0 in0 0 2p
* the other seven inputs at mid-scale through 10 kohm and 2 pF, so that no off switch of the
* multiplexer has a voltage across it near the trip point
VMID smid 0 0.45
RS1 smid in1 10k
RS2 smid in2 10k
RS3 smid in3 10k
RS4 smid in4 10k
RS5 smid in5 10k
RS6 smid in6 10k
RS7 smid in7 10k
CP1 in1 0 2p
CP2 in2 0 2p
CP3 in3 0 2p
CP4 in4 0 2p
CP5 in5 0 2p
CP6 in6 0 2p
CP7 in7 0 2p

* trim lines: static levels through 10 kohm (architecture 10.1); the search sets each
* source to 0 or vdd with `alter`. Here TC = 64 and TG = 32, no trim.
VTC6 tcs6 0 {vdd}
VTC5 tcs5 0 0
VTC4 tcs4 0 0
VTC3 tcs3 0 0
VTC2 tcs2 0 0
VTC1 tcs1 0 0
VTC0 tcs0 0 0
RTC6 tcs6 trimc6 10k
RTC5 tcs5 trimc5 10k
RTC4 tcs4 trimc4 10k
RTC3 tcs3 trimc3 10k
RTC2 tcs2 trimc2 10k
RTC1 tcs1 trimc1 10k
RTC0 tcs0 trimc0 10k
VTG5 tgs5 0 {vdd}
VTG4 tgs4 0 0
VTG3 tgs3 0 0
VTG2 tgs2 0 0
VTG1 tgs1 0 0
VTG0 tgs0 0 0
RTG5 tgs5 trimg5 10k
RTG4 tgs4 trimg4 10k
RTG3 tgs3 trimg3 10k
RTG2 tgs2 trimg2 10k
RTG1 tgs1 trimg1 10k
RTG0 tgs0 trimg0 10k

* the logic's lines as the dac_bridge drives them (0 to vdd, 1 ns edges), in the timing of
* tapir_sar's conversion (rtl/tapir_sar.sv, 625 ns clock). The operating point is the
* tracking state (c0..c3: EN0, TRK and RST_TOP high, all bits 0, REFOUT and VIN settled),
* so the transient starts ts before the sampling instant:
*   ts            RST_TOP falls (c4, the sampling instant)
*   ts + tclk     TRK and EN0 fall, B9 rises (c5, the MSB trial)
*   ts + 1.5 tclk CMP_CLK rises (the latch decides)
*   ts + 2 tclk   CMP_CLK falls; the logic reads CMP (c6); CMP is read 1 ns before
VEN0 en0 0 pwl(0 {vdd} {ts+tclk} {vdd} {ts+tclk+1n} 0)
VTRK trk 0 pwl(0 {vdd} {ts+tclk} {vdd} {ts+tclk+1n} 0)
VRST rst_top 0 pwl(0 {vdd} {ts} {vdd} {ts+1n} 0)
VB9 b9 0 pwl(0 0 {ts+tclk} 0 {ts+tclk+1n} {vdd})
VCK cmp_clk 0 pwl(0 0 {ts+1.5*tclk} 0 {ts+1.5*tclk+1n} {vdd} {ts+2*tclk} {vdd} {ts+2*tclk+1n} 0)
* the other enables and bits stay low
VEN7 en7 0 0
VEN6 en6 0 0
VEN5 en5 0 0
VEN4 en4 0 0
VEN3 en3 0 0
VEN2 en2 0 0
VEN1 en1 0 0
VB8 b8 0 0
VB7 b7 0 0
VB6 b6 0 0
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

* trtol=1: the default time-step control resolves the latch wrongly at small overdrive
* (benches/offset.sp); klu as in the whole channel's decks (channel.inc); noopiter: the
* operating point's plain Newton start fails here and gmin stepping finds it, so start
* there (each decision's operating point about 0.1 s sooner of 0.5 s, the same solution)
.options method=gear trtol=1 klu noopiter
.save v(cmp) v(refout) v(vref) v(vdd)
.end
