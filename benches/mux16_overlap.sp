tapir-monitor mux16_overlap: tapir_mux16's gates across channel changes, in the logic's timing
* tapir_mux16 alone, its A3..A0 and EN from sources in the sixteen-channel logic's timing
* (architecture 3 and 10.2): EN rises at c0 of each conversion and falls at c5 with TRK;
* the address of the next channel changes half a clock later (c5 + T/2), while EN is low.
* Sources 0/vdd, 1 ns edges, 50 ohm, with the 5 fF wire estimate of tapir_core on each line.
* Seventeen conversions take the channels 7 8 15 0 3 4 11 12 5 10 6 9 1 14 2 13 7: sixteen
* changes among them all those where every address bit flips (7-8, 15-0, 4-11, 5-10, 6-9,
* 1-14, 2-13) and the three-bit ones 3-4 and 11-12, so that every line of both
* predecoders falls and rises, and every channel is selected once.
* fclk = 1.6 MHz (100 kS/s) or 3.2 MHz (200 kS/s), from the row's at.
*
* A gate is on while its nfet's gate (en) is above vton or its pfet's gate (enb) is below
* vtop. vton = 0.35 V lies under the lvt nfet's threshold at every corner (0.38 V at ff,
* 85 C; 0.45 V at tt; 1 uA at W/L = 10/0.35, VDS = 50 mV); vtop = 0.75 V lies above the
* gate voltage at which the lvt pfet, its source at the top of the input range (0.95 V),
* carries 1.6 uA (0.67 V at ff, 85 C, 1.98 V; 0.72 V at 1.62 V). Both err towards "on".
* For each change the window runs from c5 - T/4 of the old channel's conversion to c5 - T/4
* of the new one's. gap = (first time the new gate is on) - (time the old gate is last
* off, so that an old gate on again counts); if any other gate is on in the window, the
* change's figure is minus the time that such a gate was on (at least 1 ps): an overlap.
* Prints gap_ns, the smallest over the sixteen changes (row: >= 0 at every corner).

.param fclk=1.6meg
.param tper={1/fclk}
.param t0=100n
* the address changes adr clocks after c5 (the logic's half clock; 0 puts it on EN's edge)
.param adr=0.5
.param vton=0.35
.param vtop=0.75
.param tstop={t0 + 262*tper}
.csparam tper={tper}
.csparam t0={t0}
.csparam vton={vton}
.csparam vtop={vtop}

VDD vdd0 0 {vdd}
RDD vdd0 vdd 1

* ---- the logic's lines ----------------------------------------------------------
* EN (men): high from c0 to c5 of every conversion
VEN ens 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {5*tper-1n} {16*tper})
REN ens en 50
CWEN en 0 5f
* A3..A0 (msel): the next channel at c5 + adr*T of each conversion
VA3 a3s 0 pwl(0 0 {t0+(5+adr)*tper} 0 {t0+(5+adr)*tper+1n} {vdd} {t0+(37+adr)*tper} {vdd}
+ {t0+(37+adr)*tper+1n} 0 {t0+(85+adr)*tper} 0 {t0+(85+adr)*tper+1n} {vdd} {t0+(117+adr)*tper} {vdd}
+ {t0+(117+adr)*tper+1n} 0 {t0+(133+adr)*tper} 0 {t0+(133+adr)*tper+1n} {vdd} {t0+(149+adr)*tper} {vdd}
+ {t0+(149+adr)*tper+1n} 0 {t0+(165+adr)*tper} 0 {t0+(165+adr)*tper+1n} {vdd} {t0+(181+adr)*tper} {vdd}
+ {t0+(181+adr)*tper+1n} 0 {t0+(197+adr)*tper} 0 {t0+(197+adr)*tper+1n} {vdd} {t0+(213+adr)*tper} {vdd}
+ {t0+(213+adr)*tper+1n} 0 {t0+(229+adr)*tper} 0 {t0+(229+adr)*tper+1n} {vdd} {t0+(245+adr)*tper} {vdd}
+ {t0+(245+adr)*tper+1n} 0)
RA3 a3s a3 50
CWA3 a3 0 5f
VA2 a2s 0 pwl(0 {vdd} {t0+(5+adr)*tper} {vdd} {t0+(5+adr)*tper+1n} 0 {t0+(21+adr)*tper} 0
+ {t0+(21+adr)*tper+1n} {vdd} {t0+(37+adr)*tper} {vdd} {t0+(37+adr)*tper+1n} 0 {t0+(69+adr)*tper} 0
+ {t0+(69+adr)*tper+1n} {vdd} {t0+(85+adr)*tper} {vdd} {t0+(85+adr)*tper+1n} 0 {t0+(101+adr)*tper} 0
+ {t0+(101+adr)*tper+1n} {vdd} {t0+(133+adr)*tper} {vdd} {t0+(133+adr)*tper+1n} 0 {t0+(149+adr)*tper} 0
+ {t0+(149+adr)*tper+1n} {vdd} {t0+(165+adr)*tper} {vdd} {t0+(165+adr)*tper+1n} 0 {t0+(197+adr)*tper} 0
+ {t0+(197+adr)*tper+1n} {vdd} {t0+(213+adr)*tper} {vdd} {t0+(213+adr)*tper+1n} 0 {t0+(229+adr)*tper} 0
+ {t0+(229+adr)*tper+1n} {vdd})
RA2 a2s a2 50
CWA2 a2 0 5f
VA1 a1s 0 pwl(0 {vdd} {t0+(5+adr)*tper} {vdd} {t0+(5+adr)*tper+1n} 0 {t0+(21+adr)*tper} 0
+ {t0+(21+adr)*tper+1n} {vdd} {t0+(37+adr)*tper} {vdd} {t0+(37+adr)*tper+1n} 0 {t0+(53+adr)*tper} 0
+ {t0+(53+adr)*tper+1n} {vdd} {t0+(69+adr)*tper} {vdd} {t0+(69+adr)*tper+1n} 0 {t0+(85+adr)*tper} 0
+ {t0+(85+adr)*tper+1n} {vdd} {t0+(101+adr)*tper} {vdd} {t0+(101+adr)*tper+1n} 0 {t0+(133+adr)*tper} 0
+ {t0+(133+adr)*tper+1n} {vdd} {t0+(165+adr)*tper} {vdd} {t0+(165+adr)*tper+1n} 0 {t0+(197+adr)*tper} 0
+ {t0+(197+adr)*tper+1n} {vdd} {t0+(229+adr)*tper} {vdd} {t0+(229+adr)*tper+1n} 0 {t0+(245+adr)*tper} 0
+ {t0+(245+adr)*tper+1n} {vdd})
RA1 a1s a1 50
CWA1 a1 0 5f
VA0 a0s 0 pwl(0 {vdd} {t0+(5+adr)*tper} {vdd} {t0+(5+adr)*tper+1n} 0 {t0+(21+adr)*tper} 0
+ {t0+(21+adr)*tper+1n} {vdd} {t0+(37+adr)*tper} {vdd} {t0+(37+adr)*tper+1n} 0 {t0+(53+adr)*tper} 0
+ {t0+(53+adr)*tper+1n} {vdd} {t0+(69+adr)*tper} {vdd} {t0+(69+adr)*tper+1n} 0 {t0+(85+adr)*tper} 0
+ {t0+(85+adr)*tper+1n} {vdd} {t0+(101+adr)*tper} {vdd} {t0+(101+adr)*tper+1n} 0 {t0+(117+adr)*tper} 0
+ {t0+(117+adr)*tper+1n} {vdd} {t0+(133+adr)*tper} {vdd} {t0+(133+adr)*tper+1n} 0 {t0+(165+adr)*tper} 0
+ {t0+(165+adr)*tper+1n} {vdd} {t0+(197+adr)*tper} {vdd} {t0+(197+adr)*tper+1n} 0 {t0+(229+adr)*tper} 0
+ {t0+(229+adr)*tper+1n} {vdd})
RA0 a0s a0 50
CWA0 a0 0 5f

* ---- the inputs and OUT ----------------------------------------------------------
* even channels at 0 V, odd at 0.9 V, through 10 kohm; OUT carries the DAC's bottom plates
* while tracking (about 2.2 pF) and the 10 fF wire estimate of tapir_core
VLO lo 0 0
VHI hi 0 0.9
RI0 lo in0 10k
RI1 hi in1 10k
RI2 lo in2 10k
RI3 hi in3 10k
RI4 lo in4 10k
RI5 hi in5 10k
RI6 lo in6 10k
RI7 hi in7 10k
RI8 lo in8 10k
RI9 hi in9 10k
RI10 lo in10 10k
RI11 hi in11 10k
RI12 lo in12 10k
RI13 hi in13 10k
RI14 lo in14 10k
RI15 hi in15 10k
COUT out 0 2.2p

XDUT in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out a3 a2 a1 a0 en
+ vdd 0 tapir_mux16

* tstep is also the largest step ngspice takes (at 0.1 ns the 164 us ran over 12 minutes);
* the sources' breakpoints and the truncation-error control resolve each edge
* steps of up to 50 ns between the edges (the sources' corners are breakpoints, so every
* edge is still stepped finely): 11 s a run at ff_low_hot in place of 55 s with 5 ns, the
* same gap to 0.1 ns (6874.7 against 6874.6) and the same overlap under the fault
* mux16_enable_gating (-0.1747 ns at ff_low_hot, -0.1678 at tt)
.tran 5n {tstop} 0 50n
.save v(en) v(a3) v(a2) v(a1) v(a0)
* the gate lines as top-level nodes, read by the control below: B sources take the inner
* nets by name in every view (the schematic's xdut.xcK.en; the extraction's xdut.xcK_en,
* which layout/tapir_mux16.py labels, so that a drawn fault keeps the names)
BGN0 gn0 0 V=v(xdut.xc0.en)
BGP0 gp0 0 V=v(xdut.xc0.enb)
BGN1 gn1 0 V=v(xdut.xc1.en)
BGP1 gp1 0 V=v(xdut.xc1.enb)
BGN2 gn2 0 V=v(xdut.xc2.en)
BGP2 gp2 0 V=v(xdut.xc2.enb)
BGN3 gn3 0 V=v(xdut.xc3.en)
BGP3 gp3 0 V=v(xdut.xc3.enb)
BGN4 gn4 0 V=v(xdut.xc4.en)
BGP4 gp4 0 V=v(xdut.xc4.enb)
BGN5 gn5 0 V=v(xdut.xc5.en)
BGP5 gp5 0 V=v(xdut.xc5.enb)
BGN6 gn6 0 V=v(xdut.xc6.en)
BGP6 gp6 0 V=v(xdut.xc6.enb)
BGN7 gn7 0 V=v(xdut.xc7.en)
BGP7 gp7 0 V=v(xdut.xc7.enb)
BGN8 gn8 0 V=v(xdut.xc8.en)
BGP8 gp8 0 V=v(xdut.xc8.enb)
BGN9 gn9 0 V=v(xdut.xc9.en)
BGP9 gp9 0 V=v(xdut.xc9.enb)
BGN10 gn10 0 V=v(xdut.xc10.en)
BGP10 gp10 0 V=v(xdut.xc10.enb)
BGN11 gn11 0 V=v(xdut.xc11.en)
BGP11 gp11 0 V=v(xdut.xc11.enb)
BGN12 gn12 0 V=v(xdut.xc12.en)
BGP12 gp12 0 V=v(xdut.xc12.enb)
BGN13 gn13 0 V=v(xdut.xc13.en)
BGP13 gp13 0 V=v(xdut.xc13.enb)
BGN14 gn14 0 V=v(xdut.xc14.en)
BGP14 gp14 0 V=v(xdut.xc14.enb)
BGN15 gn15 0 V=v(xdut.xc15.en)
BGP15 gp15 0 V=v(xdut.xc15.enb)
.save v(gn0) v(gp0) v(gn1) v(gp1) v(gn2) v(gp2) v(gn3) v(gp3) v(gn4) v(gp4) v(gn5) v(gp5) v(gn6) v(gp6) v(gn7) v(gp7)
.save v(gn8) v(gp8) v(gn9) v(gp9) v(gn10) v(gp10) v(gn11) v(gp11) v(gn12) v(gp12) v(gn13) v(gp13) v(gn14) v(gp14) v(gn15) v(gp15)

.control
run
* on-state of each gate: 1 while its nfet or its pfet may conduct
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let on{$j} = ((v(gn{$j}) gt vton) + (v(gp{$j}) lt vtop)) gt 0
end
compose seq values 7 8 15 0 3 4 11 12 5 10 6 9 1 14 2 13 7
let gapmin = 1
let i = 0
while i < 16
  let old = seq[i]
  let new = seq[i + 1]
  let ws = t0 + (16*i + 5)*tper - tper/4
  let we = ws + 16*tper
  let inw = (time gt ws) * (time lt we)
  * read on the simulator's time points (10 to 40 ps apart on the edges): ngspice's meas
  * when returned the end of EN's edge for a crossing 30 ps later (doc/failures.md).
  * The old gate is off from the first point after its last point on in the window (so a
  * second turn-on of the old gate moves its off time); the new one is on from its first
  * point on
  let tlast = vecmax(time * on{$&old} * inw)
  let toff = vecmin(time + 1*((time le tlast) + (1 - inw)))
  let ton = vecmin(time + 1*(1 - on{$&new} * inw))
  let gap = ton - toff
  * any other gate on in the window: an overlap, whatever the gap
  let bad = 0
  let wrong = 0
  let k = 0
  while k < 16
    if k ne old
      if k ne new
        let onk = on{$&k} * inw
        if vecmax(onk) > 0
          let bad = 1
          meas tran ink integ on{$&k} from=$&ws to=$&we
          let wrong = wrong + ink
        end
      end
    end
    let k = k + 1
  end
  let fig = gap
  if bad > 0
    let fig = -1e-12
    if wrong > 1e-12
      let fig = -wrong
    end
    if gap < fig
      let fig = gap
    end
  end
  let fig_ns = fig*1e9
  let toff_ns = (toff - ws)*1e9
  let ton_ns = (ton - ws)*1e9
  echo "change $&old to $&new: old off at $&toff_ns ns, new on at $&ton_ns ns, other gates on $&bad, gap $&fig_ns ns"
  if fig < gapmin
    let gapmin = fig
  end
  let i = i + 1
end
let gap_ns = gapmin*1e9
echo "gap_ns = $&gap_ns"
.endc
.end
