* pedestal: the top-plate reset's pedestal at the comparator, TOP - TOPR (design review
* R19), and its move with the reference. tapir_cdac with its drivers and tapir_comp, as in
* cdac_comp.sp, through the sampling instant and two settled DAC states; one run at each
* bench reference VREF = 0.9, 0.855 and 0.945 V (through 100 ohm, 20 pF on the node).
* Timing as cdac_comp.sp (fclk = 1.6 MHz, T = 625 ns, c0 at 100 ns): TRK and RST_TOP rise
* at c0, RST_TOP falls at c4 (2.6 us, the sampling instant), TRK falls at c5 (3.225 us)
* with every bit 0; B5 (32 LSB, MSB side) is set at 3.55 us. CMP_CLK stays low (no latch
* kickback). VIN = 16 LSB of 0.9 V (14.06 mV) through 10 kohm, 2 pF on the pin.
* Cp/Ca: the DAC step of B5 against TOP - TOPR's step, both states 16 LSB from balance
* (VIN at 16 LSB: every bit 0, then B5): cp_ca = 32 LSB / (d1 - d0) - 1, where d0 and d1 are
* TOP - TOPR settled before and after B5 (it takes in the attenuation of TOP by the
* array's strays and the comparator's input, and TOPR's share of TOP's step through the
* input pair, as the comparator sees them).
* Prints, at VREF = 0.9 V: ped_lsb = (TOP - TOPR) 20 ns before TRK falls, times (1 + Cp/Ca),
* in LSB of VREFB/1024 (signed); ped_top_mv (the same at TOP, mV); cp_ca;
* ped_lsb_0v855 and ped_lsb_0v945 (ped_lsb at the other references, each in its own LSB);
* ped_vref_lsb = the larger |ped_lsb(0.855) - ped_lsb(0.9)|, |ped_lsb(0.945) - ped_lsb(0.9)|
* (per 5 % of VREFB).

.param vin=0.0140625

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF vref0 0 0.9
RREF vref0 vrefb 100
CREF vrefb 0 20p
VIN vin0 0 {vin}
RIN vin0 vin 10k
CIN vin 0 2p
IIB vdd ib 10u
RIB vdd ib 10Meg

* logic outputs (bridge levels 0/vdd, 2 ns edges, 50 ohm)
VTRK trk0 0 pwl(0 0 100n 0 102n {vdd} 3225n {vdd} 3227n 0)
RTRK trk0 trk 50
VRST rst0 0 pwl(0 0 100n 0 102n {vdd} 2600n {vdd} 2602n 0)
RRST rst0 rst 50
VB5 b50 0 pwl(0 0 3550n 0 3552n {vdd})
RB5 b50 b5 50
RCK 0 ck 50
RB9 0 b9 50
RB8 0 b8 50
RB7 0 b7 50
RB6 0 b6 50
RB4 0 b4 50
RB3 0 b3 50
RB2 0 b2 50
RB1 0 b1 50
RB0 0 b0 50

* the DAC: its drivers and its core, wired by the gate lines
XDRV trk rst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
XCMP top topr ck out ib vrefb trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
* OUT's load: the logic's input stands in as a minimum kit inverter
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.option trtol=1
.tran 0.5n 3.9u
.save v(top) v(topr) v(vrefb)

.control
set num_threads=1
* the sampling instant's reference, TOP - TOPR before TRK falls, and the B5 step
let tsmp = 2.595e-6
let tp = 3.205e-6
let t0s = 3.52e-6
let t1s = 3.895e-6
set refs = ( 0.9 0.855 0.945 )
* results kept as shell variables, which outlive each run's plot
set peds = ( )
set cps = ( )
set pmv = ( )
foreach r $refs
  alter VREF dc = $r
  run
  let dtr = v(top) - v(topr)
  meas tran vrfm find v(vrefb) at=$&tsmp
  meas tran dp find dtr at=$&tp
  meas tran d0 find dtr at=$&t0s
  meas tran d1 find dtr at=$&t1s
  let lsb = vrfm/1024
  let cpca = 32*lsb/(d1 - d0) - 1
  let ped = dp*(1 + cpca)/lsb
  let pedmv = 1000*dp
  echo "ref $r: vrefb_v $&vrfm cp_ca $&cpca ped_top_mv $&pedmv ped_lsb $&ped"
  set peds = ( $peds "$&ped" )
  set cps = ( $cps "$&cpca" )
  set pmv = ( $pmv "$&pedmv" )
end
let p0 = $peds[1]
let pl = $peds[2]
let ph = $peds[3]
let ped_lsb = p0
let cp_ca = $cps[1]
let ped_top_mv = $pmv[1]
let ped_lsb_0v855 = pl
let ped_lsb_0v945 = ph
let ped_vref_lsb = abs(pl - p0)
if abs(ph - p0) > ped_vref_lsb
  let ped_vref_lsb = abs(ph - p0)
end
echo "cp_ca = $&cp_ca"
echo "ped_top_mv = $&ped_top_mv"
echo "ped_lsb = $&ped_lsb"
echo "ped_lsb_0v855 = $&ped_lsb_0v855"
echo "ped_lsb_0v945 = $&ped_lsb_0v945"
echo "ped_vref_lsb = $&ped_vref_lsb"
.endc
.end
