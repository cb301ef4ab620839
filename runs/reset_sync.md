# The logic's reset synchroniser in the whole channel (design review R13)

rtl/tapir_sar.sv releases its internal reset through two flops on CLK, so each
conversion starts two clocks later after POR_N rises (trk first rises 35 rising edges
after the release, 32 of them the start-up wait). Each whole-circuit deck was read for
room at its end, and convert.sp, ratiometric.sp and powerup.sp gained the two clocks
(in tstop, or in ratiometric's tconv0, which its reference steps and tstop follow), so
every deck keeps the margin it had:

| deck | end of the run | last VALID fall (tt), before | after |
|---|---|---|---|
| convert (100 kS/s) | tramp + 1 us + (2 + 32 + 128 + 3) clocks | 102.0 us of 104.9 | 103.3 us of 106.1 |
| convert (200 kS/s) | same | 52.3 us of 53.9 | 52.9 us of 54.6 |
| ratiometric | tconv0 + 83 clocks, tconv0 = tramp + (2 + 32) clocks | (not run) | 73.9 us of 75.1 |
| powerup | tramp + (2 + 32 + 16 + 3) clocks | (not run) | 39.4 us of 43.1 (POR_N rose at 7.88 us, 1.418 V; a release at 1.55 V of a 1.62 V ramp, the latest the startup rows allow, comes at 9.57 us, which leaves about 2 us) |
| brownout | 125 us, fixed | (runs/brownout.md) | not run: a release as late as the step (about 75 us at vlow 1.2 V) still leaves two conversions before 125 us by count (the wait is 34 clocks, 21.3 us) |

Schematic netlists with the extracted DAC core, as signoff/tapir.toml gives them; the
"before" runs are of the parent commit 24601db's logic and decks in the same working
tree, the "after" runs of commit 6c923b0's (both on 2026-12-22).

    $ make logic && signoff sim signoff/tapir.toml convert --corner tt -j 1 --out build/signoff/conv_tt_before   # 24601db
    convert tt: code_ch0=20, ideal_ch0=20, code_ch1=164, ideal_ch1=163, code_ch2=307, ideal_ch2=307, code_ch3=450, ideal_ch3=450, code_ch4=593, ideal_ch4=593, code_ch5=737, ideal_ch5=737, code_ch6=880, ideal_ch6=880, code_ch7=1003, ideal_ch7=1003, err_lsb=1, idd_ua=278.62, vrefb_v=0.90001
    convert tt fsample=200k: code_ch0=20, ideal_ch0=20, code_ch1=164, ideal_ch1=163, code_ch2=307, ideal_ch2=307, code_ch3=450, ideal_ch3=450, code_ch4=594, ideal_ch4=593, code_ch5=737, ideal_ch5=737, code_ch6=880, ideal_ch6=880, code_ch7=1003, ideal_ch7=1003, err_lsb=1, idd_ua=279.15, vrefb_v=0.90001

    $ make logic && signoff sim signoff/tapir.toml convert --corner tt -j 1 --out build/signoff/conv_tt           # 6c923b0
    convert tt: code_ch0=20, ideal_ch0=20, code_ch1=164, ideal_ch1=163, code_ch2=307, ideal_ch2=307, code_ch3=450, ideal_ch3=450, code_ch4=593, ideal_ch4=593, code_ch5=737, ideal_ch5=737, code_ch6=880, ideal_ch6=880, code_ch7=1003, ideal_ch7=1003, err_lsb=1, idd_ua=278.62, vrefb_v=0.90001
    convert tt fsample=200k: code_ch0=20, ideal_ch0=20, code_ch1=164, ideal_ch1=163, code_ch2=307, ideal_ch2=307, code_ch3=450, ideal_ch3=450, code_ch4=594, ideal_ch4=593, code_ch5=737, ideal_ch5=737, code_ch6=880, ideal_ch6=880, code_ch7=1003, ideal_ch7=1003, err_lsb=1, idd_ua=279.15, vrefb_v=0.90001

    $ signoff sim signoff/tapir.toml powerup --corner tt -j 1 --out build/signoff/pu_tt                           # 6c923b0
    powerup tt temp=-40: first_code=514, first_ideal=514, first_err_lsb=0, first_valid_us=38.753
    powerup tt temp=85: first_code=514, first_ideal=514, first_err_lsb=0, first_valid_us=38.753

    $ signoff sim signoff/tapir.toml ratiometric --corner tt -j 1 --out build/signoff/ratio_tt                    # 6c923b0
    ratiometric tt: code_855mv=512, code_900mv=512, code_945mv=511, shift_lsb=1

The eight codes at tt are the same at 100 and 200 kS/s, and so is the supply current;
every sampling instant and result comes 2 clocks later (1.25 us at 1.6 MHz, 0.625 us
at 3.2 MHz; POR_N rose at 2.341 us in both runs). The powerup and ratiometric rows
hold at tt; neither was run before the change.

## Every row at its corners, with the synchroniser

`signoff run signoff/tapir.toml --only faults -j 2 -v --out build/signoff/faults`
(2026-12-22) first runs every row on a clean copy of the working tree, whose logic,
decks and benches were those of commit 6c923b0 (its signoff/pending was still the
parent's, so the four logic rows stood as pending rows that nothing failed under). Every
row but the model's two (not built) was met on the schematic with the extracted DAC core:

| row | worst | where |
|---|---|---|
| function_tt | 1 LSB | tt |
| voltage_reading | 1 LSB | tt, ss_cold, ff_hot alike |
| ratiometric | 1 LSB | tt (ss_cold 0, ff_hot 1) |
| startup_release | 1.466 V | ss_cold temp=85 tramp=10u |
| startup_once | 1 | every case |
| startup_first_conversion | 0 LSB | every case (first VALID at 38.1 to 40.0 us of 43.1) |
| loaded_reference | 67.17 deg | ff_hot |
| offset | 4.194 LSB | tt, 3 sigma of 30 samples |
| power | 278.62 uA | tt |
| speed_stretch | 1 LSB | tt, ss_cold, ff_hot |
| logic_bench | 0 | (sar_logic) |
| logic_setup_slack | 27.655 ns | (sar_flow) |
| logic_hold_slack | 0.233 ns | (sar_flow) |
| logic_route | 0 | (sar_flow) |

Codes of convert: tt as above; ss_cold 20, 164, 307, 450, 594, 737, 880, 1003; ff_hot
20, 163, 306, 450, 593, 737, 880, 1003. Both faults of the configuration were caught
(sar_trial_kept by logic_bench with 60 failures, por_hysteresis_gate by startup_once).
The whole run took 43 minutes on 2 cores. brownout.sp was not run.
