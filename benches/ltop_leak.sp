* ltop_leak: the current that LTOP's reset draws from LTOP with the reset off (design
* review R20). tapir_cdac's LTOP is held by a source at 1.55, 1.65 and 1.75 V (10 us
* each), RST_TOP low, TRK low (every plate on VSS through its driver), VREFB 0.9 V, VIN
* 0 V. LTOP is the core's inner node, reached by its flattened name (xdac.ltop), so this
* bench runs on the schematic core.
* Then the reset is checked: LTOP is released at 1.75 V and RST_TOP raised for 2.5 us (the
* sampling phase's length), and again from 0.03 V: settle_hi_mv and settle_lo_mv, |LTOP -
* VREFB| at the end, in mV (about 2 mV is 0.1 LSB at TOP, since LTOP reaches TOP about 35x
* attenuated); at ss, 1.62 V, -40 C this is the reset's slowest case.
* Prints ileak_na (current out of LTOP at 1.75 V, nA, the budget's figure: every path from
* LTOP together), ileak_1v55_na, ileak_1v65_na and ileak_0v03_na (the same at 1.55, 1.65 and
* 0.03 V; negative: into LTOP), settle_hi_mv and settle_lo_mv.
.include $ROOT/spice/tapir_cdac_drv.spice

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1
VREF vrefb 0 0.9
VIN vin 0 0
VTRK trk 0 0
VRST rst 0 pwl(0 0 32.1u 0 32.102u {vdd} 34.6u {vdd} 34.602u 0 38.1u 0 38.102u {vdd} 40.6u {vdd} 40.602u 0)
VB b 0 0

XDRV trk rst b b b b b b b b b b inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac_drv
XDAC vin vrefb top topr inon inonb rsti rstb
+ ron9 ron8 ron7 ron6 ron5 ron4 ron3 ron2 ron1 ron0
+ ronb9 ronb8 ronb7 ronb6 ronb5 ronb4 ronb3 ronb2 ronb1 ronb0
+ gon9 gon8 gon7 gon6 gon5 gon4 gon3 gon2 gon1 gon0 gont vdd 0 tapir_cdac
* LTOP held at 1.55, 1.65 and 1.75 V, 10 us each, through a switch that opens at 32 us,
* closes at 35 us with the source at VREFB (where the reset left LTOP), which then ramps
* LTOP to 0.03 V; the switch opens again at 38 us
VLT lsrc 0 pwl(0 1.55 10u 1.55 11u 1.65 21u 1.65 22u 1.75 32u 1.75 34.7u 1.75 34.8u 0.9 35.2u 0.9 36u 0.03)
VSWC swc 0 pwl(0 1 32u 1 32.001u 0 35u 0 35.001u 1 38u 1 38.001u 0)
SLT lsrc xdac.ltop swc 0 swlt
.model swlt sw(vt=0.5 vh=0 ron=1 roff=1e15)

.options method=gear reltol=1e-5 abstol=1e-15
.save i(VLT) v(xdac.ltop)
.tran 20n 41u
.control
set num_threads=1
run
* i(VLT) is the current into the source's + node: the current out of LTOP is -i(VLT)
meas tran i175 avg i(VLT) from=31u to=32u
meas tran i155 avg i(VLT) from=9u to=10u
meas tran i165 avg i(VLT) from=20u to=21u
meas tran lh find v(xdac.ltop) at=34.59u
meas tran ll find v(xdac.ltop) at=40.59u
meas tran i003 avg i(VLT) from=37.5u to=38u
let settle_hi_mv = 1000*abs(lh - 0.9)
let settle_lo_mv = 1000*abs(ll - 0.9)
let ileak_na = -1e9*i175
let ileak_1v55_na = -1e9*i155
let ileak_1v65_na = -1e9*i165
let ileak_0v03_na = -1e9*i003
echo "ileak_na = $&ileak_na"
echo "ileak_1v55_na = $&ileak_1v55_na"
echo "ileak_1v65_na = $&ileak_1v65_na"
echo "ileak_0v03_na = $&ileak_0v03_na"
echo "settle_hi_mv = $&settle_hi_mv"
echo "settle_lo_mv = $&settle_lo_mv"
.endc
.end
