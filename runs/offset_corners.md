# Converter offset at three corners

The offset row (30 fixed-seed mismatch samples of benches/offset.sp: comparator and
buffer on the schematic, the DAC core as signoff/tapir.toml gives it, extracted once
the core has its layout key) at tt, ss_cold and ff_hot; design target: 3-sigma bound
at most 6.4 LSB at each (20 % inside the row's 8 LSB), with the reference buffer's DC
loop gain and phase margin from refbuf_loop at the same corner. Written by
benches/offset_corners.sh; one section a run, oldest first.

Before these attempts (design review R11, same bench and seeds, schematic DAC):
3-sigma bounds -5.3 to +6.9 LSB at tt, -5.8 to +6.7 at ss_cold, -3.9 to +8.2 at
ff_hot; buffer DC loop gain 66 dB at tt, 54.6 dB at ff_hot (refbuf_loop).
Rerun of the tt case on the first cut before any change here
(`signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 2`, 2026-12-22,
commit 6d07cd1): -5.32 to +6.78 LSB, sigma 2.02 LSB; comparator 1.45 mV sigma, buffer
0.54 mV sigma with +1.2 mV mean.

## 2026-12-22 06:41 UTC, commit bdb2b26 with the working tree's blocks (attempt 1, stopped after tt)

Attempt 1. tapir_refbuf: telescopic first stage (nfet_01v8_lvt cascodes biased from
the tail, pfet_01v8_lvt wide-swing cascoded mirror of 320 um^2), 30 uA first stage,
output device L = 0.8. tapir_comp: stage-2 pair 160 um^2 (was 80), stage-2 loads 48
and 24 um^2 (were 3 and 1.5), stage-2 tail at half density; stage-1 pair unchanged at
52 um^2 (Cp/Ca). benches/offset.sp: the same search from the tracking operating
point with 200 ns of tracking instead of 1 us.

| corner | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | 3-sigma bound | refbuf dc_gain_db | refbuf pm_deg | offset bench netlists |
|---|---|---|---|---|---|---|---|---|
| tt | -0.38 | 1.65 | -5.32 | +4.55 | 5.32 | 96.1 | 72.4 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |

ss_cold and ff_hot were not finished: the run was stopped during ss_cold (14 of 30
samples) when the whole-circuit convert bench at tt, 200 kS/s, missed by 31 LSB
(`signoff sim signoff/tapir.toml convert --corner tt -j 2`, speed_stretch row; 0 LSB
at 100 kS/s): the stage-2 pair's gate capacitance slowed stage 1's recovery past the
156 ns half clock. Attempt 2 takes the stage-2 pair back to 80 um^2.

Commands:

    signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 2 --out build/signoff/offset_corners.tt
    signoff sim signoff/tapir.toml refbuf_loop --corner tt -j 1 --out build/signoff/offset_corners.loop.tt

## 2026-12-22 07:06 UTC, commit b107156 with the working tree's blocks (attempt 2)

Attempt 2. As attempt 1, but tapir_comp's stage-2 pair back at 80 um^2 (W = 20, L = 4), its diode loads at 12 um^2 (W/L = 2/6) and the cross-coupled pair at W/L = 1/6: preamp gain 14.7 at tt (13.6 at ss_cold, 15.6 at ff_hot; ac, schematic), and the 200 kS/s conversion at tt comes to 1 LSB (convert bench, extracted core). Two runs of this attempt were stopped within 5 minutes, at tt: one with the cross-coupled pair at 1.1/6 (preamp gain 16.6, but 4 LSB at 200 kS/s), one before the preamp gain was checked.

| corner | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | 3-sigma bound | refbuf dc_gain_db | refbuf pm_deg | offset bench netlists |
|---|---|---|---|---|---|---|---|---|
| tt | -0.20 | 1.74 | -5.41 | +5.02 | 5.41 | 96.1 | 72.4 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |
| ss_cold | -0.21 | 1.84 | -5.74 | +5.32 | 5.74 | 98.8 | 78.4 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |
| ff_hot | -0.21 | 1.73 | -5.39 | +4.98 | 5.39 | 84.1 | 67.2 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |

Commands:

    signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 2 --out build/signoff/offset_corners.tt
    signoff sim signoff/tapir.toml refbuf_loop --corner tt -j 1 --out build/signoff/offset_corners.loop.tt
    signoff sim signoff/tapir.toml offset --corner ss_cold --samples 30 -j 2 --out build/signoff/offset_corners.ss_cold
    signoff sim signoff/tapir.toml refbuf_loop --corner ss_cold -j 1 --out build/signoff/offset_corners.loop.ss_cold
    signoff sim signoff/tapir.toml offset --corner ff_hot --samples 30 -j 2 --out build/signoff/offset_corners.ff_hot
    signoff sim signoff/tapir.toml refbuf_loop --corner ff_hot -j 1 --out build/signoff/offset_corners.loop.ff_hot

Attempt 2 meets the design target at all three corners: the largest 3-sigma bound is
5.74 LSB (ss_cold) against 6.4. At tt the bench's parts are: comparator offset
(referred to VIN) -0.33 mV mean, 1.56 mV sigma; buffer offset (REFOUT - VREF) +0.16 mV
mean, 0.61 mV sigma (the 30 samples' own figures). The same run's whole-circuit
check (`signoff sim signoff/tapir.toml convert --corner C -j 2`, extracted core):
err_lsb 1 at tt, ss_cold and ff_hot at 100 kS/s, idd_ua 261.1 at tt; at 200 kS/s
1 LSB at tt and ff_hot, 16 LSB at ss_cold (the stretch row), also 16 LSB with the
first cut's comparator in place of this one.

## 2026-12-22 15:08 UTC, commit 3dc4e04 with the working tree's blocks

Attempt 2 with tapir_refbuf's IBC from a bias leg of its own (a unit copy into a 1.25 uA/um lvt diode, 1:1 PMOS copy), which brought the 200 kS/s conversion at ss_cold back to 1 LSB; the final blocks.

| corner | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | 3-sigma bound | refbuf dc_gain_db | refbuf pm_deg | offset bench netlists |
|---|---|---|---|---|---|---|---|---|
| tt | +0.08 | 1.37 | -4.03 | +4.19 | 4.19 | 96.1 | 72.4 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |
| ss_cold | +0.06 | 1.39 | -4.12 | +4.24 | 4.24 | 98.8 | 78.4 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |
| ff_hot | +0.08 | 1.35 | -3.97 | +4.13 | 4.13 | 84.1 | 67.2 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |

Commands:

    signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 2 --out build/signoff/offset_corners.tt
    signoff sim signoff/tapir.toml refbuf_loop --corner tt -j 1 --out build/signoff/offset_corners.loop.tt
    signoff sim signoff/tapir.toml offset --corner ss_cold --samples 30 -j 2 --out build/signoff/offset_corners.ss_cold
    signoff sim signoff/tapir.toml refbuf_loop --corner ss_cold -j 1 --out build/signoff/offset_corners.loop.ss_cold
    signoff sim signoff/tapir.toml offset --corner ff_hot --samples 30 -j 2 --out build/signoff/offset_corners.ff_hot
    signoff sim signoff/tapir.toml refbuf_loop --corner ff_hot -j 1 --out build/signoff/offset_corners.loop.ff_hot

This section's parts (the 30 samples' own cmp_offset_mv and buf_offset_mv, read from the
run logs in build/signoff/offset_corners.C): comparator offset referred to VIN, sigma
1.21 / 1.23 / 1.20 mV at tt / ss_cold / ff_hot (attempt 2: 1.56 mV at tt); buffer
offset (REFOUT - VREF) sigma 0.52 / 0.53 / 0.51 mV (0.61 mV). Between the two sections
only IBC's bias leg changed, and with it the comparator's bias current from sample to
sample (the earlier leg copied 4x from a 2 um2 nfet and a 2.5 uA diode); no run here
isolates that term. Largest 3-sigma bound 4.24 LSB (ss_cold), target 6.4: met.

## 2026-12-22, commit 4557562: the comparator's INN on TOPR (design review R19), tt only

The offset row at tt after INN moved from REFOUT to TOPR (extracted core with TOPR;
the other blocks unchanged), same seeds:

    signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 4 --out build/signoff/rec.offset.tt

| corner | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | 3-sigma bound | offset bench netlists |
|---|---|---|---|---|---|---|
| tt | +0.06 | 1.76 | -5.21 | +5.33 | 5.33 | Schematic of tapir_refbuf, tapir_cdac_drv, tapir_comp |

Comparator offset referred to VIN, sigma 1.44 mV (was 1.21 mV): TOPR floats, and the
input pair carries part of TOP's step onto it, so TOP - TOPR is attenuated more (cdac_comp's
cp_ca 0.26 against 0.16 at tt). Buffer sigma 0.53 mV. Bound 5.33 LSB against the 6.4 target:
met at tt; ss_cold and ff_hot not rerun.
