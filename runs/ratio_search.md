# Ratiometric reading in fractional LSB: the thermistor code's transition

The ratiometric row (bench ratiometric) counts whole codes: the thermistor code moves
by at most 1 LSB when the bench reference steps by +5 % and -5 %. This record finds
where the thermistor input sits between codes, to 1/64 LSB, at each reference.

Bench ratio_search (benches/ratio_search.sp, run through benches/extracted.toml, which
includes signoff/tapir.toml: its cells, the DAC core as its Magic extraction,
capacitance only; the other blocks schematic): the whole channel holding IN7, the
middle node of the divider on REFOUT (10 kohm, NTC 10 kohm at 25 C, B = 3435, at the
run's temperature, 20 pF on the pin), with a bench source VOFF in series between the
divider's middle node and the IN7 pin. VOFF is a staircase of nine levels, one a
conversion, each stepping in four clocks after the sampling instant of the conversion
before; the bench reference is constant in a run. For each corner
`python3 -m tapir.ratio_search` (make ratio-search) runs:

- coarse: at 0.855, 0.9 and 0.945 V, VOFF from -1 to +1 LSB in 1/4 LSB;
- k: the code transition nearest zero offset in the 0.9 V run;
- fine: at each reference, VOFF in 1/32 LSB over the 1/4 LSB that brackets transition k.

x = k - VOFF*/LSB, with LSB = REFOUT/1024 at the sampling instants and VOFF* the middle
of the fine bracket: the undisturbed thermistor voltage's fractional code as the
converter reads it (its offset, pedestal and the DNL of transition k included),
within 1/64 LSB. x_ideal = 1024 v(ntc)/REFOUT at the sampling instants, the same
input on an ideal converter. The figure of a corner is the largest |x(VREF) - x(0.9 V)|
at 0.855 and 0.945 V, in fractional LSB. "points on the wrong side" counts fine-pass
conversions whose code disagrees with a monotonic staircase (0: monotonic).

Start of the conversions: the deck reads each conversion's offset at its own sampling
instant and needs one settled conversion a level; a start two clocks later (the
logic's two-flop reset synchroniser) moves each sampling instant from clock 4 to
clock 6 after the step's clock, and the run ends five clocks after the tenth result.
The runs below are on the logic without the synchroniser unless a section says so.

Sections, oldest first, each written by the command it names.
