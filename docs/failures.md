# Design failures

Each failure met while building tapir-monitor: what failed, its cause, its fix.
Newest last within each block.

## Logic and its co-simulation

**Whole-circuit run hung when the logic's outputs first changed.** The d_cosim
instance stopped advancing at the first clock edge after the start-up wait.
Cause: Icarus under ngspice 45's d_cosim (simulation="ivlng") hangs on a vector
port wider than 32 bits; the first wrapper had a 35-bit output vector (33 bits
already hang, 32 work, checked with a plain counter). A third vector is taken as
an inout port, so splitting the outputs into two vectors does not serve either.
Fix: the wrapper's output vector is 32 bits; the channel number stays inside the
logic, and the benches read a result's channel from the enable that is high at
its sampling instant.

## Reference buffer (tapir_refbuf)

**Loop bench could not find the core.** signoff includes only the cells that a
deck instantiates, so a deck with only tapir_refbuf_core failed with an unknown
subcircuit. Fix: the loop bench also holds a closed tapir_refbuf, which gives the
supply current, the DC error and a closed-loop cross-check.

**Low DC gain at ff_hot in the first cut.** The mirror output was nearly in
triode (mirror W/L 2.5 at VSG 0.87 V against the second stage's 0.56 V): 47.6 dB
and 5.1 mV of error. Fix: mirror W/L 5, giving 54.6 dB and 2.4 mV.

**Output noise of 72 uV in the first cut.** A 20 uA first stage with a 6.8 pF Cc,
and the 1:13 sink copying the bias diode's noise onto REFOUT. Fix: 40 uA first
stage, Cc 11.6 pF and an RC filter on the sink's gate: 50 uV at tt (.noise
estimate).

**Phase margin above 90 degrees.** Doubling Cc without changing Rz put the zero
below the unity-gain frequency (97 to 106 degrees, closed-loop bandwidth down to
3.5 MHz). Fix: Rz from 3.0 to 1.76 kohm.

## Multiplexer (tapir_mux8)

**Small margin on the switch resistance.** A 10/0.35 um lvt gate measured
1.74 kohm at 0.9 V at ss_cold, 13 % under the 2 kohm limit. Fix: the pfet widened
to 16 um: 1.20 kohm.

## Power-on reset (tapir_por)

**Divider of unequal widths.** Units of 1 and 4 um put the tap above 2/3 of VDD
(narrow devices have another threshold); unequal lengths (16 and 4 um) drifted
apart with temperature and raised the trip by 250 mV at 85 C. Fix: identical unit
devices, the current density set by how many units sit in parallel.

**Reference too dependent on the supply.** A pfet source with VSG = VDD gave vref
a slope of 0.2 to 0.37 V/V; the comparator then had little gain and the up and
down trips of a DC sweep were 200 to 340 mV apart. Fix: vref's length retuned
against the 1:16 pair.

**False early release on the 10 us ramp.** POR_N rose at 0.98 V and released
twice: vref lagged while 0.1 uA charged about 180 fF of gates. Fix: a gate
capacitor from VDD to vref.

**Late release at ss, -40 C on the 10 us ramp.** The divider units carry only nA,
so the tap lagged by 80 mV and release came 150 mV late. Fix: an
accumulation-mode pfet capacitor divider with the DC fraction.

**Late release at 85 C on the 10 us ramp.** About 50 mV late: the comparator was
slow. Fix: tail current doubled.

**Trip bench by DC sweep.** Under signoff's solver settings a DC sweep reported
the up and down trips swapped (negative hysteresis); plain ngspice on the same
file did not: continuation through a bistable circuit depends on the solver.
Fix: the trip bench ramps the supply up and down in a slow transient.

**Self-biased bias trial stuck.** A self-biased bias current settled in a
high-current state (14 uA, one nfet in triode). Dropped from the first cut.
