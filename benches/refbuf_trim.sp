* refbuf_trim: the gain trim of tapir_refbuf, TG5..TG0 (architecture 10.1, design review R24).
* DC operating points at every code 0..63 with the channel's load on REFOUT (20 pF, the
* thermistor divider at the run's temperature, the DAC stand-in and the comparator's bias diode
* as refbuf_step; the DAC's trial charge does not bear on DC). TG levels from sources through
* 10 kohm, as the decks tie them. Prints, per code, dv_mv_CODE = REFOUT - VREF in mV; then
* off32_mv (code 32, no trim), range_lo_mv and range_hi_mv (codes 0 and 63 less code 32: the trim's
* own contribution, whose move over temperature and supply is the drift), step_min_mv and
* step_max_mv over the 63 steps, step_mean_mv, idd_ua, iladder_ua, and an estimate of REFOUT's
* noise from .noise (10 Hz to 1 GHz, rms) at codes 32, 0 and 63: noise32_uv, noise0_uv, noise63_uv.
* .noise needs the default sparse solver: KLU gives wrong noise in ngspice 45.
.options sparse
.param vref_v=0.9
.csparam vdd_v={vdd}

VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* ammeter: the block's own supply current (the bias source is apart)
VIDD vdd vddb 0
VREF vref_s 0 dc {vref_v} ac 1
RREF vref_s vref 100
IB vdd ibias 10u
RIB vdd ibias 10meg

* trim code, bit by bit (0 or VDD) through 10 kohm; 100000 to start
VTG5 tgs5 0 {vdd}
VTG4 tgs4 0 0
VTG3 tgs3 0 0
VTG2 tgs2 0 0
VTG1 tgs1 0 0
VTG0 tgs0 0 0
RTG5 tgs5 tg5 10k
RTG4 tgs4 tg4 10k
RTG3 tgs3 tg3 10k
RTG2 tgs2 tg2 10k
RTG1 tgs1 tg1 10k
RTG0 tgs0 tg0 10k

XDUT vref out ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vddb 0 tapir_refbuf

* --- loads (as refbuf_step) ---
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN out 0 20p
RTOP out in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
XCD1 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD2 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
* the ladder's element alone at its share of the drop (0.9 V / 22): its resistance at this corner
* and temperature; the 22 elements from T56 to VSS carry the ladder's whole current
VRE re 0 0.041
XRE re 0 0 sky130_fd_pr__res_high_po_0p35 L=9.5



.control
let vd = vdd_v
let code = 0
set smin = 1
set smax = -1
set ssum = 0
while code < 64
  let b5 = floor(code/32)
  let rr = code - 32*b5
  let b4 = floor(rr/16)
  let rr = rr - 16*b4
  let b3 = floor(rr/8)
  let rr = rr - 8*b3
  let b2 = floor(rr/4)
  let rr = rr - 4*b2
  let b1 = floor(rr/2)
  let b0 = rr - 2*b1
  let x5 = b5*vd
  let x4 = b4*vd
  let x3 = b3*vd
  let x2 = b2*vd
  let x1 = b1*vd
  let x0 = b0*vd
  alter vtg5 dc = $&x5
  alter vtg4 dc = $&x4
  alter vtg3 dc = $&x3
  alter vtg2 dc = $&x2
  alter vtg1 dc = $&x1
  alter vtg0 dc = $&x0
  op
  let dvc = (v(out) - v(vref))*1000
  echo "dv_mv_$&code = $&dvc"
  if code = 0
    set dv0 = $&dvc
  end
  if code = 32
    set dv32 = $&dvc
    let idd = i(vidd)*1e6
    let ilad = v(xdut.xcore.t56)/(22*0.041/i(vre))*(-1e6)
    set iladv = $&ilad
    set iddv = $&idd
  end
  if code = 63
    set dv63 = $&dvc
  end
  if code > 0
    let pv = $prev
    let st = dvc - pv
    let mn = $smin
    let mx = $smax
    let sm = $ssum
    if st < mn
      set smin = $&st
    end
    if st > mx
      set smax = $&st
    end
    let sm = sm + st
    set ssum = $&sm
  end
  set prev = $&dvc
  let code = code + 1
end
let off32_mv = $dv32
let range_lo_mv = $dv0 - $dv32
let range_hi_mv = $dv63 - $dv32
let step_min_mv = $smin
let step_max_mv = $smax
let step_mean_mv = $ssum/63
let idd_ua = $iddv
echo "off32_mv = $&off32_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "idd_ua = $&idd_ua"
let iladder_ua = $iladv
echo "iladder_ua = $&iladder_ua"
* noise at codes 32, 0 and 63
alter vtg5 dc = $&vd
alter vtg4 dc = 0
alter vtg3 dc = 0
alter vtg2 dc = 0
alter vtg1 dc = 0
alter vtg0 dc = 0
noise v(out) vref dec 20 10 1g
let noise32_uv = onoise_total*1e6
echo "noise32_uv = $&noise32_uv"
alter vtg5 dc = 0
noise v(out) vref dec 20 10 1g
let noise0_uv = onoise_total*1e6
echo "noise0_uv = $&noise0_uv"
alter vtg4 dc = $&vd
alter vtg3 dc = $&vd
alter vtg2 dc = $&vd
alter vtg1 dc = $&vd
alter vtg0 dc = $&vd
noise v(out) vref dec 20 10 1g
let noise63_uv = onoise_total*1e6
echo "noise63_uv = $&noise63_uv"
.endc
.end
