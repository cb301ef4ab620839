* refbuf_margin: headroom of every device of tapir_refbuf (design review R2).
* VDS - VDSAT of each transistor (magnitudes), with VREF at its +5% step, 0.945 V,
* full load (20 pF, divider with the NTC at the run's temperature, DAC stand-in,
* comparator bias diode). Run at 1.62 V, ss and tt, -40 and 85 C.
* Also prints the block's supply current and the output's DC error. The gain trim at code 32.

* --- bench sources (architecture section 5) ---
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* ammeter: the block's own supply current (the bias source is apart)
VIDD vdd vddb 0
* VREF at its +5% step (deck parameter: --at vref_v=...)
.param vref_v=0.945
VREF vref_s 0 {vref_v}
RREF vref_s vref 100
IB vdd ibias 10u
RIB vdd ibias 10meg

* gain trim at code 32 (100000, no trim): TG5 to VDD, TG4..TG0 to VSS, each through 10 kohm
RTG5 tg5 vddb 10k
RTG4 tg4 0 10k
RTG3 tg3 0 10k
RTG2 tg2 0 10k
RTG1 tg1 0 10k
RTG0 tg0 0 10k
XDUT vref out ibias ibc tg5 tg4 tg3 tg2 tg1 tg0 vddb 0 tapir_refbuf

* --- loads ---
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN out 0 20p
RTOP out in7 10k
RNTC in7 0 r={10k*exp(3435*(1/(temper+273.15)-1/298.15))}
XCD1 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCD2 out 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5

.save v(out) v(vref) v(in7) i(vidd)

.control
op
let idd = i(vidd)*1e6
echo "idd_ua = $&idd"
let off = abs(v(out)-v(vref))*1000
echo "offset_mv = $&off"
let idiv = (v(out)-v(in7))/10k*1e6
echo "idiv_ua = $&idiv"
* VDS - VDSAT of each device (magnitudes); the smallest is margin_min_v
let mmin = 10
let margin_mb = abs(@m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mb = $&margin_mb"
if margin_mb < mmin
  let mmin = margin_mb
end
let margin_mt1 = abs(@m.xdut.xcore.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt1 = $&margin_mt1"
if margin_mt1 < mmin
  let mmin = margin_mt1
end
let margin_mt2 = abs(@m.xdut.xcore.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt2 = $&margin_mt2"
if margin_mt2 < mmin
  let mmin = margin_mt2
end
let margin_mt3 = abs(@m.xdut.xcore.xmt3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt3.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt3 = $&margin_mt3"
if margin_mt3 < mmin
  let mmin = margin_mt3
end
let margin_mt4 = abs(@m.xdut.xcore.xmt4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt4.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt4 = $&margin_mt4"
if margin_mt4 < mmin
  let mmin = margin_mt4
end
let margin_mt5 = abs(@m.xdut.xcore.xmt5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt5.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt5 = $&margin_mt5"
if margin_mt5 < mmin
  let mmin = margin_mt5
end
let margin_mt6 = abs(@m.xdut.xcore.xmt6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt6.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt6 = $&margin_mt6"
if margin_mt6 < mmin
  let mmin = margin_mt6
end
let margin_mt7 = abs(@m.xdut.xcore.xmt7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt7.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt7 = $&margin_mt7"
if margin_mt7 < mmin
  let mmin = margin_mt7
end
let margin_mt8 = abs(@m.xdut.xcore.xmt8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt8.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt8 = $&margin_mt8"
if margin_mt8 < mmin
  let mmin = margin_mt8
end
let margin_mt9 = abs(@m.xdut.xcore.xmt9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt9.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mt9 = $&margin_mt9"
if margin_mt9 < mmin
  let mmin = margin_mt9
end
let margin_mta = abs(@m.xdut.xcore.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmta.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mta = $&margin_mta"
if margin_mta < mmin
  let mmin = margin_mta
end
let margin_m7 = abs(@m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m7 = $&margin_m7"
if margin_m7 < mmin
  let mmin = margin_m7
end
let margin_m8 = abs(@m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m8 = $&margin_m8"
if margin_m8 < mmin
  let mmin = margin_m8
end
let margin_m12 = abs(@m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m12 = $&margin_m12"
if margin_m12 < mmin
  let mmin = margin_m12
end
let margin_m9 = abs(@m.xdut.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m9 = $&margin_m9"
if margin_m9 < mmin
  let mmin = margin_m9
end
let margin_m10 = abs(@m.xdut.xcore.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m10 = $&margin_m10"
if margin_m10 < mmin
  let mmin = margin_m10
end
let margin_m11 = abs(@m.xdut.xcore.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m11 = $&margin_m11"
if margin_m11 < mmin
  let mmin = margin_m11
end
let margin_mcb = abs(@m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_mcb = $&margin_mcb"
if margin_mcb < mmin
  let mmin = margin_mcb
end
let margin_mpc = abs(@m.xdut.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mpc = $&margin_mpc"
if margin_mpc < mmin
  let mmin = margin_mpc
end
let margin_m1 = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_m1 = $&margin_m1"
if margin_m1 < mmin
  let mmin = margin_m1
end
let margin_m2 = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_m2 = $&margin_m2"
if margin_m2 < mmin
  let mmin = margin_m2
end
let margin_a1 = abs(@m.xdut.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_a1 = $&margin_a1"
if margin_a1 < mmin
  let mmin = margin_a1
end
let margin_a2 = abs(@m.xdut.xcore.xa2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_a2 = $&margin_a2"
if margin_a2 < mmin
  let mmin = margin_a2
end
let margin_m1c = abs(@m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_m1c = $&margin_m1c"
if margin_m1c < mmin
  let mmin = margin_m1c
end
let margin_m2c = abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_m2c = $&margin_m2c"
if margin_m2c < mmin
  let mmin = margin_m2c
end
let margin_m3 = abs(@m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m3 = $&margin_m3"
if margin_m3 < mmin
  let mmin = margin_m3
end
let margin_m4 = abs(@m.xdut.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m4 = $&margin_m4"
if margin_m4 < mmin
  let mmin = margin_m4
end
let margin_m3c = abs(@m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m3c = $&margin_m3c"
if margin_m3c < mmin
  let mmin = margin_m3c
end
let margin_m4c = abs(@m.xdut.xcore.xm4c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm4c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m4c = $&margin_m4c"
if margin_m4c < mmin
  let mmin = margin_m4c
end
let margin_m6 = abs(@m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_m6 = $&margin_m6"
if margin_m6 < mmin
  let mmin = margin_m6
end
echo "margin_min_v = $&mmin"
* second-stage transconductance (R9: >= 1.8 mS) and first-stage pair gm
let gm2 = @m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]*1000
let gm1 = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
echo "gm2_ms = $&gm2"
echo "gm1_us = $&gm1"
.endc
.end
