# The sixteen-channel configuration's largest source impedance

The rows crosstalk and leakage of signoff/tapir16.toml, each at most 0.25 LSB of
0.9 V/1024, are judged at the largest source impedance R_S that the datasheet states
(design review R25). This record sweeps R_S on the block benches and picks it.
Schematic netlists throughout (tapir_mux16, tapir_cdac_drv and tapir_cdac from spice/;
the drawn tapir_mux16 does not exist yet, so `--schematic` also keeps tapir_cdac's
schematic); not extracted.

- crosstalk (benches/crosstalk16.sp): channel 8 sampled at 0 V after channel 7 converted
  at 0.9 V (code 1023) against after channel 7 at 0 V (code 0), 1.6 MHz (2.5 us of
  tracking); every input through R_S with 2 pF on its pin.
- leakage (benches/mux16_leak.sp): channel 8 selected while tracking, DC, at 0 V with the
  fifteen others at 0.9 V and the reverse; |v(in8) - level|, the larger. Corners ff_hot and
  ff_low_hot only (the row's corners: leakage is largest hot and fast).

## 2026-12-23 06:30 UTC, commit c03b833, schematic

    signoff sim signoff/tapir16.toml leakage --corner ff_hot,ff_low_hot --schematic \
        --at rs=10k,20k,30k,50k,100k,200k -j 2 --out /tmp/hC_lks
    signoff sim signoff/tapir16.toml crosstalk --corner tt,ss_cold,ff_hot,ff_low_hot \
        --schematic --at rs=10k,20k,30k,50k,100k -j 2 --out /tmp/hC_xts

The crosstalk sweep took 29.8 minutes at -j 2; its runs that started after 06:50 read the
decks with two comment lines added (the rs comment), the same circuit and control.
At this commit the crosstalk deck read VIN where RST_TOP falls through 0.95 vdd; the
measure returned the start of the fall, c20 (tsmp = 12.6 us in every run), where commit
832aca7 reads it by name.

crosstalk.xtalk_lsb (LSB):

| R_S | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|
| 10 kohm | 0.001451 | 0.0002532 | 0.00262 | 0.003233 |
| 20 kohm | 0.00253 | 0.0001737 | 0.004844 | 0.006143 |
| 30 kohm | 0.003669 | 0.001132 | 0.006874 | 0.009012 |
| 50 kohm | 0.006276 | 0.2703 | 0.01482 | 0.01976 |
| 100 kohm | 2.497 | 5.392 | 1.4 | 1.507 |

leakage.leak_lsb (LSB; the multiplexer alone, leak_mux_lsb, is 0.1126 of the 0.1367 at
20 kohm, ff_hot; the current through R_S is 5.8 to 6.0 nA at every R_S):

| R_S | ff_hot | ff_low_hot |
|---|---|---|
| 10 kohm | 0.06847 | 0.06827 |
| 20 kohm | 0.1367 | 0.1363 |
| 30 kohm | 0.2047 | 0.2041 |
| 50 kohm | 0.3399 | 0.3389 |
| 100 kohm | 0.6739 | 0.6719 |
| 200 kohm | 1.325 | 1.321 |

Plot: doc/plots/mux16_source_impedance.png (`python3 -m tapir.plots rs --values
/tmp/hC_xts/spec/values.csv,/tmp/hC_lks/spec/values.csv --rs 20k --commit c03b833
--made-by ...`).

## Choice: 20 kohm

Margin asked of each row at the stated R_S: at least 30 % inside its 0.25 LSB (at most
0.175 LSB), for the drawn multiplexer's extraction and the spread beyond the corners.
Leakage decides: it grows as R_S (6 nA of the fifteen off lvt gates at VGS = 0, OUT's
junctions and the DAC's off switches), 0.137 LSB at 20 kohm (45 % inside) and 0.205 at
30 kohm (18 % inside). Crosstalk stays under 0.01 LSB up to 30 kohm at every corner; it
reaches 0.27 LSB at 50 kohm, ss_cold, where 2.5 us of tracking is about 10 time constants
of R_S with the pin's 2 pF and the DAC's bottom plates, and 1.4 to 5.4 LSB at 100 kohm.
20 kohm is the largest figure of the 10-20-50 series, and the largest of 10 to 30 kohm in
steps of 10, that holds the margin; the decks' .param rs is 20k and the rows run there.

## 2026-12-23 07:15 UTC, commit 832aca7, schematic: the rows at 20 kohm

    signoff sim signoff/tapir16.toml crosstalk --schematic -j 2 --out /tmp/hC_xtr
    signoff sim signoff/tapir16.toml crosstalk --schematic --at fclk=3.2meg -j 2 --out /tmp/hC_xtr32
    signoff sim signoff/tapir16.toml leakage --schematic -j 2 --out /tmp/hC_lkr

| row | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|
| crosstalk.xtalk_lsb, 1.6 MHz (the row) | 0.00079 | 0.0018 | 0.0057 | 0.0086 |
| crosstalk.xtalk_lsb, 3.2 MHz (1.25 us of tracking; no row) | 0.00004 | 0.105 | 0.0045 | 0.0058 |
| leakage.leak_lsb (the row) | - | - | 0.1367 | 0.1363 |

Read at c20 by name, the crosstalk figures at 20 kohm moved from the sweep's by up to
0.003 LSB (a few uV of VIN, within the runs' time-step noise).

## 2026-12-23 08:25 UTC, commit c35c587, extracted: the rows at sign-off

`signoff run signoff/tapir16.toml -j 8` (SIGNOFF PASS), with the drawn tapir_mux16 (its
gates at lvt 8/0.35 and 13/0.35, 0.8 of the sizes of the sweep above) and tapir_cdac
extracted, tapir_cdac_drv schematic:

| row | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|
| crosstalk.xtalk_lsb (the row) | 0.0024 | 0.0061 | 0.0034 | 0.0053 |
| leakage.leak_lsb (the row) | - | - | 0.1110 | 0.1104 |

The leakage through 20 kohm is 4.88 nA at ff_hot (leakage.leak_na), of which the
multiplexer alone 0.0872 LSB (leak_mux_lsb): the smaller gates leak less than the sweep's.
The sweep was not rerun on the drawn multiplexer; its leakage being lower, 20 kohm keeps
at least the margin chosen above (0.111 LSB, 56 % inside the row).
