# The whole channel in 21 mismatch samples at ff_hot, untrimmed and trimmed

Only 21 of the search's 30 samples are here: the record was cut short, and the others did not run.

Made by `python3 -m tapir.trim_record --search build/trim_search/ff_hot --corner ff_hot --done-only --out runs/trim_channel_ff_hot.md` (tapir/trim_record.py): the whole channel (spice/tapir_top.spice, the logic in d_cosim, the DAC core extracted), benches/convert.sp's eight inputs, each sample's seed and trim codes from the trim search's run folder. Errors are code - floor(1024 VIN / 0.9 V), the bench's external reference.

| seed | tc | tg | untrimmed errors ch0..ch7 | worst | trimmed errors ch0..ch7 | worst |
|---|---|---|---|---|---|---|
| 1 | 66 | 32 | +0 +1 -1 +0 +1 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 2 | 86 | 10 | +2 +2 +1 +1 +1 +0 +0 +0 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 3 | 70 | 34 | +0 +1 +0 +0 +1 +0 +1 +1 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 4 | 82 | 29 | +1 +2 +1 +2 +2 +1 +1 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 5 | 82 | 31 | +1 +2 +1 +2 +2 +2 +1 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 6 | 82 | 33 | +2 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 7 | 69 | 48 | +0 +1 +0 +1 +2 +2 +2 +2 | 2 | +0 +0 +0 +0 +0 +0 +0 +0 | 0 |
| 8 | 88 | 26 | +2 +3 +2 +2 +2 +2 +2 +2 | 3 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 |
| 9 | 78 | 39 | +1 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 10 | 104 | 32 | +3 +4 +3 +4 +4 +4 +4 +4 | 4 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 11 | 65 | 36 | +0 +1 -1 +0 +1 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 12 | 77 | 20 | +1 +1 +0 +0 +1 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 13 | 27 | 31 | -4 -3 -4 -4 -3 -4 -4 -4 | 4 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 14 | 66 | 29 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 | +0 +0 +0 +0 +0 +0 +0 +0 | 0 |
| 15 | 62 | 28 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 16 | 56 | 55 | -1 +0 -1 +0 +1 +1 +1 +1 | 1 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 17 | 97 | 41 | +3 +4 +3 +4 +4 +4 +4 +4 | 4 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 18 | 77 | 36 | +1 +1 +0 +1 +2 +1 +1 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 19 | 83 | 29 | +2 +2 +1 +2 +2 +2 +2 +2 | 2 | +0 +1 +0 +0 +0 +0 +0 +0 | 1 |
| 20 | 85 | 24 | +2 +2 +1 +2 +2 +1 +1 +1 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |
| 21 | 73 | 43 | +1 +1 +0 +1 +2 +2 +2 +2 | 2 | +0 +0 -1 +0 +0 +0 +0 +0 | 1 |

untrimmed: errors mean +1.05 LSB, sigma 1.59 LSB over 168 conversions; worst 4 LSB; samples with an error over 1 LSB: 14 of 21

trimmed: errors mean -0.09 LSB, sigma 0.32 LSB over 168 conversions; worst 1 LSB; samples with an error over 1 LSB: 0 of 21
