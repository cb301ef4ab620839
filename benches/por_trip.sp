* por_trip: trip points of tapir_por on a slow triangle of supply, 0 -> vdd -> 0, 1 ms each way
* (1.8 mV/us: the block's response time moves a trip by well under 1 mV). A dc sweep was not used:
* on this bistable circuit its continuation depends on solver settings.
* Figures: trip_up_v (VDD where POR_N rises through VDD/2), trip_dn_v (VDD where it falls through
* VDD/2 on the way down), hyst_mv = trip_up_v - trip_dn_v.
VVDD vdds 0 PWL(0 0 1m {vdd} 2m 0)
RVDD vdds vdd 1
XDUT vdd 0 porn tapir_por
CL porn 0 10f
XLn lo porn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lo porn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.save v(vdd) v(porn)
.tran 0.5u 2m 0 0.5u
.control
set num_threads=1
run
let d = v(porn) - 0.5*v(vdd)
meas tran t03 when v(vdd)=0.3 rise=1
meas tran tup when d=0 rise=1 from=$&t03
meas tran trip_up_v find v(vdd) at=$&tup
meas tran tdn when d=0 fall=1 from=1m
meas tran trip_dn_v find v(vdd) at=$&tdn
let hyst_mv = 1000*(trip_up_v - trip_dn_v)
echo hyst_mv = $&hyst_mv
.endc
.end
