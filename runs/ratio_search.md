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

## 2026-12-22 16:56 UTC, commit 40965f7, extracted DAC core

    python3 -m tapir.ratio_search --corners tt,ss_cold,ff_hot --record runs/ratio_search.md

| corner | VREF (V) | REFOUT (V) | code at zero offset | transition k | VOFF* (LSB) | x | x_ideal | shift x - x(0.9 V) | points on the wrong side | wall time coarse, fine (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.855 | 0.85501 | 512 | 512 | -0.3594 | 512.3594 | 512.0325 | +0.2187 | 0 | 157, 167 |
| tt | 0.900 | 0.90001 | 512 | 512 | -0.1406 | 512.1406 | 512.0312 | +0.0000 | 0 | 165, 177 |
| tt | 0.945 | 0.94501 | 511 | 512 | +0.0469 | 511.9531 | 512.0297 | -0.1875 | 0 | 160, 178 |
| ss_cold | 0.855 | 0.85500 | 984 | 984 | -0.6406 | 984.6406 | 984.3510 | +0.1562 | 0 | 217, 203 |
| ss_cold | 0.900 | 0.90000 | 984 | 984 | -0.4844 | 984.4844 | 984.3514 | +0.0000 | 0 | 199, 198 |
| ss_cold | 0.945 | 0.94500 | 984 | 984 | -0.3281 | 984.3281 | 984.3515 | -0.1562 | 0 | 227, 235 |
| ff_hot | 0.855 | 0.85503 | 130 | 130 | -0.1406 | 130.1406 | 129.9430 | +0.2500 | 0 | 188, 216 |
| ff_hot | 0.900 | 0.90003 | 129 | 130 | +0.1094 | 129.8906 | 129.9367 | +0.0000 | 0 | 182, 224 |
| ff_hot | 0.945 | 0.94503 | 129 | 130 | +0.3281 | 129.6719 | 129.9308 | -0.2187 | 0 | 160, 166 |

| corner | largest shift (fractional LSB) | at VREF (V) |
|---|---|---|
| tt | 0.2187 | 0.855 |
| ss_cold | 0.1562 | 0.945 |
| ff_hot | 0.2500 | 0.855 |

Wall time of the whole search: 37.5 min, at most 2 runs at once (one ngspice thread a run).
Summary (typed in from the table above): x falls as the reference rises at every
corner, by 0.16 to 0.25 LSB for each 5 % step (3.5 to 5.2 LSB per volt of REFOUT),
while x_ideal stays within 0.007 LSB: the thermistor input follows REFOUT, and about
0.4 % of the reference's change (0.2 LSB, 0.18 mV, for 45 mV) appears at the
converter's transition as an offset at its input; its cause is not traced here. The
figure in fractional LSB is 0.25 LSB (ff_hot, 0.855 V), 0.219 at tt and 0.156 at
ss_cold. At ff_hot the thermistor sits 0.11 LSB below the transition to 130, so the
-5 % step moves the whole code from 129 to 130: the ratiometric row's 1 LSB there
(CI run of commit c7cfe16). Every fine pass was monotonic (no point on the wrong
side), and each run's repeated first level gave the same code twice. The plot
doc/plots/ratio_search.png was made from this search's results.json
(`python3 -m tapir.plots ratio`, the second step of make ratio-search).

Not run: the crossings; any temperature but the corner's own; mismatch; other
thermistor codes than the one at each corner's temperature (512, 984, 129); the
logic with its synchroniser (a two-clock later start was run instead, below).

## 2026-12-22 17:37 UTC, commit 40965f7, the first conversion two clocks later

The same bench with the logic built with WAIT = 34 in place of 32 (`iverilog -g2012
-Ptapir_sar_cosim.WAIT=34 -o build/tapir_sar.vvp rtl/tapir_sar.sv
rtl/tapir_sar_cosim.sv` in a scratch work tree of the same commit): every conversion
starts two clocks later, as it does after the reset synchroniser's two clocks. tt,
0.9 V, coarse and fine pass as in the search above, one run each:

    signoff sim benches/extracted.toml ratio_search --corner tt --at vref_v=0.9 --at start_lsb=-1 --at step_lsb=0.25 -j 1 --out build/late_coarse
    signoff sim benches/extracted.toml ratio_search --corner tt --at vref_v=0.9 --at start_lsb=-0.25 --at step_lsb=0.03125 -j 1 --out build/late_fine

| pass | first sampling instant (us) | last result valid (us) | run ends (us) | codes, level by level | x_k512 | wall time (s) |
|---|---|---|---|---|---|---|
| coarse, WAIT = 32 (search above) | 25.128 | 122.003 | 125.125 | 510 511 511 511 512 512 512 512 513 | 512.12 (1/8 LSB) | 165 |
| coarse, WAIT = 34 | 26.378 | 123.253 | 125.125 | 510 511 511 511 512 512 512 512 513 | 512.12 (1/8 LSB) | 157 |
| fine, WAIT = 32 (search above) | 25.128 | 122.003 | 125.125 | 511 511 511 511 512 512 512 512 512 | 512.1406 | 177 |
| fine, WAIT = 34 | 26.378 | 123.253 | 125.125 | 511 511 511 511 512 512 512 512 512 | 512.1406 | 145 |

Ten conversions read in each run, one settled conversion a level; the same codes and
the same x. The deck needs no change for the synchroniser.

## 2026-12-22 22:54 UTC, commit 1a67b16, extracted DAC core

    python3 -m tapir.ratio_search --corners tt,ss_cold -j 2 --out build/rs_a --record build/rs_a.md

| corner | VREF (V) | REFOUT (V) | code at zero offset | transition k | VOFF* (LSB) | x | x_ideal | shift x - x(0.9 V) | points on the wrong side | wall time coarse, fine (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.855 | 0.85501 | 512 | 512 | -0.1406 | 512.1406 | 512.0195 | -0.0000 | 0 | 152, 157 |
| tt | 0.900 | 0.90001 | 512 | 512 | -0.1406 | 512.1406 | 512.0188 | +0.0000 | 0 | 148, 146 |
| tt | 0.945 | 0.94501 | 512 | 512 | -0.1406 | 512.1406 | 512.0182 | +0.0000 | 0 | 142, 154 |
| ss_cold | 0.855 | 0.85500 | 984 | 984 | -0.3906 | 984.3906 | 984.3516 | +0.0312 | 0 | 177, 170 |
| ss_cold | 0.900 | 0.90000 | 984 | 984 | -0.3594 | 984.3594 | 984.3519 | +0.0000 | 0 | 166, 155 |
| ss_cold | 0.945 | 0.94500 | 984 | 984 | -0.3594 | 984.3594 | 984.3483 | +0.0000 | 0 | 156, 142 |

| corner | largest shift (fractional LSB) | at VREF (V) |
|---|---|---|
| tt | 0.0000 | 0.945 |
| ss_cold | 0.0312 | 0.855 |

Wall time of the whole search: 20.2 min, at most 2 runs at once (one ngspice thread a run).

## 2026-12-22 22:54 UTC, commit 1a67b16, extracted DAC core

    python3 -m tapir.ratio_search --corners ff_hot,ff_low_hot -j 2 --out build/rs_b --record build/rs_b.md

| corner | VREF (V) | REFOUT (V) | code at zero offset | transition k | VOFF* (LSB) | x | x_ideal | shift x - x(0.9 V) | points on the wrong side | wall time coarse, fine (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 0.855 | 0.85504 | 130 | 130 | -0.1094 | 130.1094 | 129.9076 | +0.0312 | 0 | 170, 171 |
| ff_hot | 0.900 | 0.90004 | 130 | 130 | -0.0781 | 130.0781 | 129.9053 | +0.0000 | 0 | 156, 166 |
| ff_hot | 0.945 | 0.94504 | 130 | 130 | -0.0781 | 130.0781 | 129.9033 | +0.0000 | 0 | 151, 146 |
| ff_low_hot | 0.855 | 0.85501 | 129 | 130 | +0.0781 | 129.9219 | 129.8554 | -0.0312 | 0 | 152, 153 |
| ff_low_hot | 0.900 | 0.90001 | 129 | 130 | +0.0469 | 129.9531 | 129.8538 | +0.0000 | 0 | 156, 159 |
| ff_low_hot | 0.945 | 0.94501 | 129 | 130 | +0.0469 | 129.9531 | 129.8523 | -0.0000 | 0 | 166, 142 |

| corner | largest shift (fractional LSB) | at VREF (V) |
|---|---|---|
| ff_hot | 0.0312 | 0.855 |
| ff_low_hot | 0.0312 | 0.855 |

Wall time of the whole search: 20.5 min, at most 2 runs at once (one ngspice thread a run).
