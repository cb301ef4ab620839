* cdac_droop: the held charge on TOP through one conversion (design review R1). After
* the sampling instant TOP floats; its reset switch (off, up to 0.45 V across it), the
* junctions on TOP and LTOP and the comparator's input leak it away. The comparator
* compares TOP with TOPR, which floats too (its switch off with 0 V across it): the
* droop is read on TOP - TOPR. VIN is sampled,
* then every bit is set to {bits} (0: TOP about 0.44 V below VREFB; 1: about 0.44 V
* above it, the two ends of a conversion's swing) and TOP is watched for 11 clocks
* (6.9 us, c4 to c15 at 1.6 MHz), the time a decision can wait.
* Prints droop_lsb: |the drift of TOP - TOPR| over those 6.9 us referred to the input (divided by
* the attenuation Ca/(Ca+Cp), read from the same run), in LSB of VREFB/1024; and
* (LTOP is inside the core and is not probed, so that the extracted core can stand in.)
.param bits=0
.include $ROOT/spice/tapir_cdac_drv.spice

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF vref0 0 0.9
RREF vref0 vrefb 100
CREF vrefb 0 20p
VIN vin0 0 0.45
RIN vin0 vin 10k
CIN vin 0 2p
IIB vdd ib 10u
RIB vdd ib 10Meg

VTRK trk0 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
RTRK trk0 trk 50
VRST rst0 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
RRST rst0 rst 50
VB bv 0 {bits*vdd}
RB bv b 50
VCK ck 0 0
* bits as a node, so that .control can read it
VPB pb 0 {bits}

XDRV trk rst b b b b b b b b b b inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
* the comparator's inputs on TOP and TOPR (clock held low: gate and junction leakage)
XCMP top topr ck out ib vrefb trk trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 tapir_comp
* trim code 64 (no trim, tapir_comp's TC6..TC0): TC6 through 10 kohm to VDD, the others to VSS
RTRIM6 trim6 vdd 10k
RTRIM5 trim5 0 10k
RTRIM4 trim4 0 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k

.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.save v(top) v(topr) v(vrefb) v(vin) v(pb)
.tran 5n 9u 0 20n
.control
set num_threads=1
run
let dtr = v(top) - v(topr)
meas tran vs find dtr at=0.95u
meas tran vset find dtr at=1.8u
meas tran vend find dtr at=8.7u
meas tran vinm find v(vin) at=0.95u
meas tran vrb find v(vrefb) at=0.95u
* TOP moved by (DAC - VIN)*att when the plates were set
meas tran pbits find v(pb) at=0.95u
let dac = pbits*vrb*1023/1024
let att = (vset - vs)/(dac - vinm)
let droop_lsb = abs(vend - vset)/att/(vrb/1024)
echo att = $&att
echo droop_lsb = $&droop_lsb
.endc
.end
