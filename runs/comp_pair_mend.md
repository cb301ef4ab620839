# tapir_comp: the stage-1 pair at 13/2 (26 um^2) in place of 26/2 (52 um^2)

One mend in the input stage, tried once the offset trim was in place (the pair may trade
area for gate capacitance). Schematic blocks; the offset row's DAC core extracted
(build/gds from `python layout/tapir_cdac.py`); 2026-12-23. "before" is the 26/2 pair with
the trim at code 64 (the netlist of commit e460e52 on main; runs/comp_trim.txt), "mend" the
same tree with only XM1/XM2 at W = 13, L = 2. The mend was not taken: spice/tapir_comp.spice
keeps the 26/2 pair (doc/failures.md, signoff/pending cdac_cp_ca).

Commands (design benches: benches/design.toml; the row: signoff/tapir.toml):

    signoff sim benches/design.toml comp_cin comp_noise cdac_comp pedestal --corner tt,ff_hot -j 2
    signoff sim benches/design.toml cdac_droop offset --corner ff_hot -j 1
    signoff sim benches/design.toml comp_trim --corner ff_hot --at full=0 -j 1
    signoff sim signoff/tapir.toml offset --corner tt --samples 30 -j 2

| figure | tt before | tt mend | ff_hot before | ff_hot mend |
|---|---|---|---|---|
| cmp_cin_ff (INP) | 169.7 | 86.7 | 164.7 | 84.2 |
| cmp_cx_ff (INP to the held INN) | 105.6 | 54.7 | 102.5 | 53.3 |
| cmp_cinn_ff (INN, with the trim's 2 Ct) | 238.5 | 155.4 | 223.1 | 142.7 |
| cp_ca, cdac_comp | 0.257 | 0.137 | 0.292 | 0.155 |
| cp_ca, pedestal | 0.246 | 0.127 | 0.281 | 0.145 |
| ped_lsb, pedestal (schematic core) | -0.042 | -0.047 | -0.090 | -0.106 |
| dac_err_lsb, cdac_comp | 0.016 | 0.009 | 0.037 | 0.057 |
| decisions_wrong, cdac_comp | 0 | 0 | 0 | 0 |
| droop_lsb, cdac_droop (bits 0) | 1.404 | | 1.850 | 0.918 |
| preamp_gain, comp_noise | 14.74 | 13.02 | 15.64 | 13.85 |
| cmp_noise_top_uv (at INP) | 58.8 | 66.3 | 66.3 | 74.7 |
| cmp_noise_est_uv (x 1.2, R6's bound) | 70.6 | 79.6 | 79.6 | 89.6 |
| cmp_noise_top_uv x (1 + cp_ca of cdac_comp) | 73.9 | 75.4 | 85.7 | 86.3 |
| trim_noise_uv | 7.62 | 8.12 | 8.51 | 9.13 |
| trim step, mean of 127 (mV at VIN; comp_trim full=0) | 0.08736 | | 0.08740 | 0.08723 |
| offset row, 3 sigma of 30 samples (LSB) | 5.32 | 6.45 | | |
| comparator offset sigma at VIN (mV) | 1.44 | 1.80 | | |

Reading: the coupling and Cp/Ca halve (R6's 0.2 met at both corners), and the floating
TOPR's drift after a large step halves (cdac_droop 1.85 -> 0.92 LSB at ff_hot). The noise
at INP rises (the narrower pair's gm/ID and flicker, and a preamp gain of 13 to 13.9 under
R6's 15), so the noise referred to VIN through the measured Cp/Ca stays where it was (75.4
against 73.9 uV at tt, 86.3 against 85.7 at ff_hot); cmp_noise_est_uv, taken at the fixed
bound 1.2, rises by 9 to 10 uV and past 85 at ff_hot. The comparator's offset sigma rises
to 1.80 mV, which the trim's +-5.5 mV covers to 3.1 sigma only (4 sigma would take steps of
0.113 mV, past R23's 0.1). Not run with the mend: the whole channel (convert, 200 kS/s),
ss_cold and ff_low_hot.
