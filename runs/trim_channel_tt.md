# The whole channel in 19 mismatch samples at tt, untrimmed and trimmed

Only 19 of the search's 30 samples are here: the record was cut short, and the others did not run.

Made by `python3 -m tapir.trim_record --search build/trim_search/tt --corner tt --done-only --out runs/trim_channel_tt.md` (tapir/trim_record.py): the whole channel (spice/tapir_top.spice, the logic in d_cosim, the DAC core extracted), benches/convert.sp's eight inputs, each sample's seed and trim codes from the trim search's run folder. Errors are code - floor(1024 VIN / 0.9 V), the bench's external reference.

| seed | tc | tg | untrimmed errors ch0..ch7 | worst | trimmed errors ch0..ch7 | worst |
|---|---|---|---|---|---|---|
| 1 | 64 | 33 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 2 | 84 | 9 | +2 +2 +1 +1 +1 +0 +0 +0 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 3 | 70 | 35 | +0 +1 +0 +1 +1 +0 +1 +1 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 4 | 81 | 29 | +2 +2 +1 +2 +2 +1 +1 +2 | 2 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 |
| 5 | 81 | 31 | +1 +2 +1 +2 +2 +2 +1 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 6 | 80 | 33 | +1 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 7 | 68 | 48 | +0 +1 +0 +1 +2 +1 +2 +2 | 2 | +0 +0 +0 +0 +0 +0 +0 +0 | 0 |
| 8 | 86 | 26 | +2 +3 +2 +2 +2 +2 +2 +2 | 3 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 |
| 9 | 78 | 39 | +1 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 10 | 102 | 32 | +3 +4 +3 +3 +4 +4 +4 +4 | 4 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 11 | 64 | 36 | +0 +0 -1 +0 +1 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 12 | 76 | 20 | +1 +1 +0 +0 +1 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 13 | 27 | 31 | -4 -3 -4 -4 -3 -4 -4 -4 | 4 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 14 | 65 | 29 | +0 +0 +0 +0 +0 +0 +0 +0 | 0 | +0 +0 +0 +0 +1 +0 +0 +0 | 1 |
| 15 | 62 | 27 | +0 +0 -1 +0 +0 -1 -1 -1 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 16 | 55 | 55 | -1 +0 -1 +0 +1 +1 +1 +1 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 17 | 95 | 42 | +3 +4 +3 +4 +4 +4 +4 +4 | 4 | +0 +0 +0 +0 +0 +0 +0 +0 | 0 |
| 18 | 75 | 36 | +1 +1 +0 +1 +2 +1 +1 +1 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 19 | 82 | 29 | +2 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 |

untrimmed: errors mean +0.95 LSB, sigma 1.66 LSB over 152 conversions; worst 4 LSB; samples with an error over 1 LSB: 12 of 19

trimmed: errors mean -0.06 LSB, sigma 0.33 LSB over 152 conversions; worst 1 LSB; samples with an error over 1 LSB: 0 of 19
