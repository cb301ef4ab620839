# Brownout: the channel at a static low supply, then at 1.62 V (design review R5)

Made by `make brownout` (sh benches/brownout.sh tt) on 2026-12-22, commit
5defbda (with the working tree's files), on the **schematic** netlists
(whole channel, spice/tapir_top.spice with the logic in d_cosim; no extraction).
Deck benches/brownout.sp: VDD rises in 20 us to vlow, stays there 50 us, rises to 1.62 V in 10 us
and stays 45 us; the logic holds IN3 (0.452 V DC through 10 kohm, 2 pF). The bridges and the
clock swing to the corner's vdd, as in every whole-circuit deck. Figures (tapir/measure.py,
brownout): release_v and releases of POR_N; low_code_k, the results while VDD sits at vlow
(printed, not judged); step_code_k, results whose span crosses the step; high_count and
high_code_k, the results once VDD is at 1.62 V (none would be a hang), high_err_lsb their largest
distance from floor(1024 VIN / VREFB), VREFB read at each sampling instant.

$ signoff sim benches/design.toml brownout --corner tt --at vlow=1.2,1.4,1.55 -j 2 --out build/signoff/design.brownout.tt
    brownout tt vlow=1.2: vlow_v=1.2, vhigh_v=1.6198, releases=1, release_v=1.4009, low_count=0, step_count=0, high_count=2, high_code_1=513, high_code_2=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=104.38
    brownout tt vlow=1.4: vlow_v=1.4, vhigh_v=1.6198, releases=1, release_v=1.3997, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.89999, step_count=1, step_code_1=512, high_count=4, high_code_1=513, high_code_2=513, high_code_3=513, high_code_4=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=90.003
    brownout tt vlow=1.55: vlow_v=1.55, vhigh_v=1.6198, releases=1, release_v=1.4151, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.9, step_count=1, step_code_1=513, high_count=4, high_code_1=513, high_code_2=513, high_code_3=513, high_code_4=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=88.128

Summary (tt, the kept reset): at 1.2 V the reset does not release (no result at the low level);
it releases on the step at 1.401 V, and after the start-up wait two results come at 1.62 V before
the deck ends. At 1.4 V it releases at 1.400 V, as VDD arrives there, and at 1.55 V at 1.415 V;
three results come at the low level (code 513), the step does not reset the logic, and four results
follow at 1.62 V. No hang at any level; the results at 1.62 V are code 513 against the ideal 514
(high_err_lsb = 1). ss_cold and ff_hot process and temperature were not run.

## Earlier reset cuts, same deck and corner, same date (schematic)

### Second cut of tapir_por (commit b107156)

$ signoff sim benches/design.toml brownout --corner tt --at vlow=1.2,1.4,1.55 -j 2 --out build/signoff/design.brownout.tt
    brownout tt vlow=1.2: vlow_v=1.2, vhigh_v=1.6199, releases=1, release_v=1.3548, low_count=0, step_count=0, high_count=3, high_code_1=513, high_code_2=513, high_code_3=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=103.13
    brownout tt vlow=1.4: vlow_v=1.4, vhigh_v=1.6198, releases=1, release_v=1.3575, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.89999, step_count=1, step_code_1=512, high_count=4, high_code_1=513, high_code_2=513, high_code_3=513, high_code_4=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=89.378
    brownout tt vlow=1.55: vlow_v=1.55, vhigh_v=1.6198, releases=1, release_v=1.3581, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.9, step_count=2, step_code_1=513, step_code_2=513, high_count=3, high_code_1=513, high_code_2=513, high_code_3=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=97.503

Summary (tt): at 1.2 V the reset does not release (no result at the low level); it releases on the
step at 1.355 V, and after the start-up wait three results come at 1.62 V. At 1.4 and 1.55 V it
releases at 1.358 V and three results come at the low level (code 513); the step does not reset the
logic, and three or four results follow at 1.62 V. No hang at any level; the results at 1.62 V are
code 513 against the ideal 514 (high_err_lsb = 1). ss_cold and ff_hot process and temperature were
not run.

### Third cut of tapir_por (tried, not kept)

$ signoff sim benches/design.toml brownout --corner tt --at vlow=1.2,1.4,1.55 -j 2 --out build/signoff/design.brownout.tt
    brownout tt vlow=1.2: vlow_v=1.2, vhigh_v=1.6199, releases=2, release_v=1.1693, low_count=0, step_count=0, high_count=3, high_code_1=513, high_code_2=513, high_code_3=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=103.75
    brownout tt vlow=1.4: vlow_v=1.4, vhigh_v=1.6198, releases=1, release_v=1.1971, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.89999, step_count=2, step_code_1=512, step_code_2=512, high_count=3, high_code_1=513, high_code_2=513, high_code_3=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=96.878
    brownout tt vlow=1.55: vlow_v=1.55, vhigh_v=1.6198, releases=1, release_v=1.2161, low_count=3, low_code_1=513, low_code_2=513, low_code_3=513, low_vrefb_v=0.9, step_count=2, step_code_1=513, step_code_2=513, high_count=3, high_code_1=513, high_code_2=513, high_code_3=513, high_ideal=514, high_err_lsb=1, high_first_valid_us=95.628

Here POR_N rose at 1.17 to 1.22 V on the deck's 20 us ramp, and twice at vlow = 1.2 V: the
intermediate-ramp fault recorded in runs/por_trip_table.md (third-cut section).
