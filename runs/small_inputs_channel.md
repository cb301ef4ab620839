# The whole channel on small inputs at ff_low_hot (design review R20)

The whole channel (spice/tapir_top.spice with the logic in d_cosim; DAC core extracted
from build/gds/tapir_cdac.gds, other blocks schematic), bench convert with small = 1:
eight inputs whose LSB half runs high, codes 21, 24, 26, 28, 30, 31, 62 and 94, each at
the middle of its code for 0.9 V (0.018896, 0.021533, 0.023291, 0.025049, 0.026807,
0.027686, 0.054932, 0.083057 V), and, for comparison, the convert bench's own eight
inputs (small = 0). Judged against floor(1024 VIN / REFOUT) as the convert row does.
Command: `signoff sim benches/extracted.toml convert --corner ff_low_hot --at small=0,1`
(the 200 kS/s runs come with it).

## Before the LTOP and top-plate reset repair

2026-12-22, commit baeeebb's decks on the core of commit cea7922 (the signed-off design:
LTOP's reset pfet with its gate and n-well on VDD, TOP's reset alone).

| inputs | fsample | codes (ideal) | err_lsb |
|---|---|---|---|
| small = 1 | 100k | 21 (21), 23 (24), 27 (26), 31 (28), 31 (30), 31 (31), 63 (62), 95 (94) | 3 |
| small = 1 | 200k | 20 (21), 25 (24), 27 (26), 31 (28), 31 (30), 31 (31), 63 (62), 95 (94) | 3 |
| small = 0 | 100k | 19 (20), 163 (163), 305 (307), 449 (450), 592 (593), 736 (737), 879 (880), 1002 (1003) | 2 |
| small = 0 | 200k | 20 (20), 163 (163), 306 (307), 449 (450), 593 (593), 736 (737), 880 (880), 1002 (1003) | 1 |

Inputs of codes 26 to 30 read up to 3 LSB high: LTOP rose above the 1.62 V supply in
the last trials and its reset pfet drained it. The convert bench's own inputs read up
to 2 LSB low, the top-plate pedestal of about -0.8 LSB at this corner (R19).

## After the repair

2026-12-22, commit 52d141f (netlists, decks and layout script): LTOP's reset
pfet standard Vt 1/0.5 with gate and n-well on VDD, TOPR (TOP's replica) on the
comparator's other input, the core redrawn and extracted (13 x 12 units).

| inputs | fsample | codes (ideal) | err_lsb |
|---|---|---|---|
| small = 1 | 100k | 21 (21), 24 (24), 26 (26), 28 (28), 30 (30), 31 (31), 62 (62), 94 (94) | 0 |
| small = 1 | 200k | 21 (21), 24 (24), 26 (26), 28 (28), 30 (30), 31 (31), 62 (62), 96 (94) | 2 |
| small = 0 | 100k | 20 (20), 164 (163), 306 (307), 450 (450), 594 (593), 737 (737), 880 (880), 1003 (1003) | 1 |
| small = 0 | 200k | 20 (20), 163 (163), 306 (307), 450 (450), 593 (593), 737 (737), 880 (880), 1003 (1003) | 1 |

At 100 kS/s every small input reads its code. At 200 kS/s (the speed stretch) the input
of code 94 reads 96: the trial of bit 5 (96, 1.5 LSB above the input) was kept, the
decision after six kept trials far below balance. The same input read 95 before the
repair. Not run: the other corners, mismatch.
