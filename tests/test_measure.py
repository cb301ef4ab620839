"""Tests of the raw reader and the whole-circuit measurements.

Runs are built here as arrays with known answers: a code ramp, a SAR with its
comparator's sense swapped, results in both orders, and cut or garbled files.
"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tapir import measure
from tapir.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TCLK = 625e-9


def sar(vin, vrefb, swapped=False):
    """A 10-bit SAR with an ideal comparator: cmp = 1 when the DAC is above VIN."""
    code = 0
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        cmp = trial * vrefb / 1024 > vin
        if swapped:
            cmp = not cmp
        if not cmp:
            code = trial
    return code


def make_run(results, vins, vrefb=0.9):
    """A run as the convert bench saves it: results is a list of (chan, code), one
    conversion each 16 clocks, sampled at clock 4 and valid at clock 15."""
    n = len(results)
    t = np.arange(0, (16 * n + 4) * TCLK, TCLK / 8)
    run = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(refout)": np.full_like(t, vrefb),
           "i(vvdd)": np.full_like(t, -250e-6)}
    rst = np.zeros_like(t)
    valid = np.zeros_like(t)
    bits = {k: np.zeros_like(t) for k in range(10)}
    ens = {k: np.zeros_like(t) for k in range(8)}
    for i, (chan, code) in enumerate(results):
        c0 = 16 * i * TCLK
        rst[(t >= c0) & (t < c0 + 4 * TCLK)] = VDD
        ens[chan][(t >= c0) & (t < c0 + 5 * TCLK)] = VDD
        v = (t >= c0 + 15 * TCLK) & (t < c0 + 16 * TCLK)
        valid[v] = VDD
        for k in range(10):
            if code >> k & 1:
                bits[k][t >= c0 + 15 * TCLK] = VDD
            else:
                bits[k][t >= c0 + 15 * TCLK] = 0.0
    run["v(xtop.rst_top)"] = rst
    run["v(valid)"] = valid
    for k in range(10):
        run[f"v(d{k})"] = bits[k]
    for k in range(8):
        run[f"v(xtop.en{k})"] = ens[k]
    for k, vin in vins.items():
        run[f"v(s{k})"] = np.full_like(t, vin)
    return run


VINS = {k: f * 0.9 for k, f in enumerate([0.02, 0.16, 0.30, 0.44, 0.58, 0.72, 0.86, 0.98])}


def test_ideal_code_floor_and_clip():
    assert measure.ideal_code(0.45, 0.9) == 512
    assert measure.ideal_code(0.45 - 1e-6, 0.9) == 511
    assert measure.ideal_code(-0.1, 0.9) == 0
    assert measure.ideal_code(0.95, 0.9) == 1023
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(0.4, 0.0)


def test_known_code_ramp_is_decoded():
    codes = [0, 1, 2, 511, 512, 700, 1022, 1023]
    run = make_run(list(enumerate(codes)), VINS)
    convs = measure.conversions(run, prefix="xtop.")
    assert [c.code for c in convs] == codes
    assert [c.chan for c in convs] == list(range(8))
    assert all(abs(c.vrefb - 0.9) < 1e-12 for c in convs)
    # the sampling instant is the fall of RST_TOP at clock 4 of each conversion
    assert convs[3].t_sample == pytest.approx((16 * 3 + 4) * TCLK, abs=TCLK / 8)


def test_ideal_sar_meets_and_error_counts_lsb():
    results = [(k, sar(v, 0.9)) for k, v in VINS.items()]
    figs = measure.measure_convert(make_run(results, VINS))
    assert figs["err_lsb"] == 0
    assert figs["idd_ua"] == pytest.approx(250.0)
    # every code 3 LSB high: error 3, not 1.5 or 6
    shifted = [(k, c + 3) for k, c in results]
    assert measure.measure_convert(make_run(shifted, VINS))["err_lsb"] == 3


def test_swapped_comparator_sense_fails():
    results = [(k, sar(v, 0.9, swapped=True)) for k, v in VINS.items()]
    figs = measure.measure_convert(make_run(results, VINS))
    assert figs["err_lsb"] > 100


def test_reference_is_read_at_the_sampling_instant():
    results = [(k, sar(v, 0.9)) for k, v in VINS.items()]
    run = make_run(results, VINS)
    # REFOUT 1 % high at every sampling instant: the ideal codes move, the error shows it
    run["v(refout)"] = np.full_like(run["time"], 0.909)
    assert measure.measure_convert(run)["err_lsb"] == pytest.approx(10, abs=1)


def test_missing_channel_or_vector_fails():
    results = [(k, sar(v, 0.9)) for k, v in list(VINS.items())[:7]]
    with pytest.raises(measure.MeasureError):
        measure.measure_convert(make_run(results, VINS))
    run = make_run([(k, sar(v, 0.9)) for k, v in VINS.items()], VINS)
    del run["v(d3)"]
    with pytest.raises(measure.MeasureError):
        measure.measure_convert(run)


def test_two_enables_at_sampling_fail():
    run = make_run([(k, sar(v, 0.9)) for k, v in VINS.items()], VINS)
    run["v(xtop.en5)"] = run["v(xtop.en5)"] + run["v(xtop.en4)"]
    with pytest.raises(measure.MeasureError):
        measure.conversions(run, prefix="xtop.")


@pytest.mark.parametrize("sense,expect", [("max", 3.0), ("min", -1.0)])
def test_worst_in_both_orders(sense, expect):
    vals = [-1.0, 3.0, 0.5]
    assert measure.worst(vals, sense) == expect
    assert measure.worst(list(reversed(vals)), sense) == expect


def test_worst_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan], "max")


def test_raw_reader_reads_ngspice_file():
    run = read_raw(CASES / "rc_step.raw")
    t, v = run["time"], run["v(out)"]
    assert len(t) == 501
    # v(out) = 1 - exp(-t / 1 us) after the 1 ns step
    i = np.searchsorted(t, 1e-6)
    assert v[i] == pytest.approx(1 - math.exp(-(t[i] - 0.5e-9) / 1e-6), abs=5e-3)


def test_truncated_raw_fails(tmp_path):
    data = (CASES / "rc_step.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_missing_empty_and_garbled_raw_fail(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nthis is not a header\n")
    with pytest.raises(RawError):
        read_raw(garbled)


def test_cli_fails_on_truncated_file(tmp_path, capsys):
    data = (CASES / "rc_step.raw").read_bytes()
    cut = tmp_path / "convert.raw"
    cut.write_bytes(data[: len(data) // 2])
    assert measure.main(["convert", "--raw", str(cut)]) == 1
    assert "truncated" in capsys.readouterr().err


def ratiometric_run(codes_by_conv, levels_by_conv):
    """The ratiometric bench's run: channel 7 held, the bench reference at the given
    level during each conversion (None: a step inside that conversion)."""
    run = make_run([(7, c) for c in codes_by_conv], {7: 0.45})
    t = run["time"]
    vref = np.full_like(t, 0.9)
    for i, lv in enumerate(levels_by_conv):
        span = (t >= 16 * i * TCLK) & (t < 16 * (i + 1) * TCLK)
        vref[span] = 0.9 if lv is None else lv
        if lv is None:                        # a step in the middle of the conversion
            mid = (t >= (16 * i + 8) * TCLK) & (t < 16 * (i + 1) * TCLK)
            vref[mid] = levels_by_conv[i + 1]
    run["v(vrefsrc)"] = vref
    return run


def test_ratiometric_shift_from_the_nominal_code():
    # 0.9 V nominal first; unsettled conversions (None) hold wrong codes that must be skipped
    run = ratiometric_run([512, 900, 511, 100, 514], [0.9, None, 0.945, None, 0.855])
    figs = measure.measure_ratiometric(run)
    assert figs["shift_lsb"] == 2
    assert figs["code_900mv"] == 512 and figs["code_945mv"] == 511 and figs["code_855mv"] == 514


def test_ratiometric_needs_three_settled_levels():
    run = ratiometric_run([512, 900, 511, 100, 514], [0.9, None, 0.945, 0.945, 0.945])
    with pytest.raises(measure.MeasureError):
        measure.measure_ratiometric(run)


def test_powerup_takes_the_first_conversion():
    vin = 0.452
    good = sar(vin, 0.9)
    figs = measure.measure_powerup(make_run([(3, good + 2), (3, good)], {3: vin}))
    assert figs["first_err_lsb"] == 2
    assert figs["first_code"] == good + 2


def brownout_run(codes, vins, vlow=1.4, vhigh=1.62, n_low=2, por_n=True):
    """The brownout bench's run: the first n_low conversions at the static level vlow,
    one across the step, the rest at vhigh; POR_N high from the start when por_n."""
    run = make_run([(3, c) for c in codes], vins)
    t = run["time"]
    t_step0 = 16 * n_low * TCLK                   # the step starts as conversion n_low begins
    t_step1 = t_step0 + 16 * TCLK                 # and ends as the next one begins
    vdd = np.where(t < t_step0, vlow,
                   np.where(t < t_step1, vlow + (vhigh - vlow) * (t - t_step0) / (t_step1 - t_step0),
                            vhigh))
    run["v(vdd)"] = vdd
    run["v(plow)"] = np.full_like(t, vlow)
    run["v(por_n)"] = vdd if por_n else np.zeros_like(t)
    return run


def test_brownout_known_codes_and_error():
    vin = 0.452
    good = sar(vin, 0.9)
    # two conversions at the low level (codes printed as they are), one across the step,
    # then three at 1.62 V, one of them 3 LSB high
    codes = [good - 40, good - 41, 7, good, good + 3, good]
    figs = measure.measure_brownout(brownout_run(codes, {3: vin}))
    assert figs["vlow_v"] == pytest.approx(1.4)
    assert figs["vhigh_v"] == pytest.approx(1.62)
    assert figs["low_count"] == 2
    assert (figs["low_code_1"], figs["low_code_2"]) == (good - 40, good - 41)
    assert figs["step_count"] == 1 and figs["step_code_1"] == 7
    assert figs["high_count"] == 3
    assert figs["high_err_lsb"] == 3
    assert figs["high_ideal"] == good


def test_brownout_swapped_comparator_sense_fails_the_error():
    vin = 0.452
    bad = sar(vin, 0.9, swapped=True)
    figs = measure.measure_brownout(brownout_run([bad] * 5, {3: vin}))
    assert figs["high_err_lsb"] > 100


def test_brownout_hang_fails():
    vin = 0.452
    good = sar(vin, 0.9)
    # every result at the low level or across the step: none after the step is a hang
    run = brownout_run([good, good, good], {3: vin})
    with pytest.raises(measure.MeasureError, match="hangs"):
        measure.measure_brownout(run)


def test_brownout_missing_or_garbled_input_fails(tmp_path):
    vin = 0.452
    good = sar(vin, 0.9)
    run = brownout_run([good] * 6, {3: vin})
    del run["v(plow)"]
    with pytest.raises(measure.MeasureError):
        measure.measure_brownout(run)
    run = brownout_run([good] * 6, {3: vin})
    run["v(plow)"] = np.full_like(run["time"], 1.7)    # a static level above the final one
    with pytest.raises(measure.MeasureError):
        measure.measure_brownout(run)
    data = (CASES / "rc_step.raw").read_bytes()
    cut = tmp_path / "brownout.raw"
    cut.write_bytes(data[: len(data) // 2])
    assert measure.main(["brownout", "--raw", str(cut)]) == 1


# --- ratio_search: the code transition against a staircase offset ---

def search_run(vntc, vos, levels, refout=0.9, first_repeat=True, sign=1, extra_level=False,
               flip=None):
    """The ratio_search bench's run: channel 7 held; the staircase VOFF = v(in7s) - v(ntc)
    at levels[i] for conversion i (+1 with the repeated first level), stepping at clock 8
    of the conversion before. An ideal quantizer with input offset vos converts
    vntc + sign * VOFF against refout. flip: index of a conversion whose code is 1 off."""
    lv = ([levels[0]] if first_repeat else []) + list(levels)
    codes = []
    for i, v in enumerate(lv):
        code = int(min(1023, max(0, math.floor(1024 * (vntc + sign * v + vos) / refout))))
        if flip is not None and i == flip:
            code += 1
        codes.append(code)
    run = make_run([(7, c) for c in codes], {}, vrefb=refout)
    t = run["time"]
    voff = np.full_like(t, lv[0])
    for i in range(1, len(lv)):
        voff[t >= (16 * (i - 1) + 8) * TCLK] = lv[i]
    if extra_level:                     # a level that no conversion converts
        voff[t >= (16 * (len(lv) - 1) + 8) * TCLK] = lv[-1] + 1e-3
    run["v(ntc)"] = np.full_like(t, vntc)
    run["v(in7s)"] = vntc + voff
    return run


LSB9 = 0.9 / 1024


def coarse_levels(start=-1.0, step=0.25, n=9, lsb=LSB9):
    return [(start + i * step) * lsb for i in range(n)]


def test_search_finds_known_fractional_code():
    # undisturbed input at 512.30 LSB, converter offset +0.40 LSB: read as 512.70 LSB
    vntc, vos = 512.30 * LSB9, 0.40 * LSB9
    figs = measure.measure_ratio_search(search_run(vntc, vos, coarse_levels()))
    assert figs["levels"] == 9 and figs["repeat_disagree"] == 0
    assert figs["step_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figs["start_lsb"] == pytest.approx(-1.0, abs=1e-6)
    assert figs["x_ideal"] == pytest.approx(512.30, abs=1e-6)
    # inputs 511.70 to 513.70 LSB: codes 511 to 513, both transitions bracketed;
    # to 512 between -0.75 and -0.5 LSB, to 513 between +0.25 and +0.5 LSB:
    # midpoints -0.625 and +0.375, so x = 512.625 from each (1/8 LSB resolution)
    assert (figs["code_first"], figs["code_last"]) == (511, 513)
    assert figs["voff_lsb_k512"] == pytest.approx(-0.625, abs=1e-6)
    assert figs["voff_lsb_k513"] == pytest.approx(0.375, abs=1e-6)
    assert figs["bracket_lo_lsb_k513"] == pytest.approx(0.25, abs=1e-6)
    assert figs["bracket_hi_lsb_k513"] == pytest.approx(0.5, abs=1e-6)
    assert figs["x_k512"] == pytest.approx(512.625, abs=1e-6)
    assert figs["x_k513"] == pytest.approx(512.625, abs=1e-6)
    # the fine pass over the bracket in 1/32 LSB: to 513 between 9/32 and 10/32 LSB,
    # x = 513 - 19/64 = 512.703, within 1/64 LSB of 512.70
    figs = measure.measure_ratio_search(search_run(vntc, vos, coarse_levels(start=0.25, step=1 / 32)))
    assert figs["voff_lsb_k513"] == pytest.approx(19 / 64, abs=1e-6)
    assert figs["x_k513"] == pytest.approx(512.703125, abs=1e-6)
    assert figs["wrong_side_k513"] == 0


def test_search_lsb_follows_refout():
    # REFOUT 5 % high, input and offset scaled with it (ratiometric): the same x
    ref = 0.945
    lsb = ref / 1024
    fine = coarse_levels(start=0.25, step=1 / 32, lsb=lsb)
    figs = measure.measure_ratio_search(search_run(512.30 * lsb, 0.40 * lsb, fine, refout=ref))
    assert figs["refout_v"] == pytest.approx(ref)
    assert figs["x_k513"] == pytest.approx(512.703125, abs=1e-6)
    # a fixed offset of 0.40 LSB of 0.9 V is 0.381 LSB of 0.945 V: x = 512.681 read as
    # 512.672 (between 10/32 and 11/32 LSB), not 512.703
    figs = measure.measure_ratio_search(search_run(512.30 * lsb, 0.40 * LSB9, fine, refout=ref))
    assert figs["x_k513"] == pytest.approx(513 - 21 / 64, abs=1e-6)


def test_search_swapped_offset_sign_fails():
    run = search_run(512.30 * LSB9, 0.40 * LSB9, coarse_levels(), sign=-1)
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.measure_ratio_search(run)


def test_search_counts_a_flipped_point_and_disagreeing_repeat():
    vntc, vos = 512.30 * LSB9, 0.40 * LSB9
    # conversion 3 converts level 2 (-0.5 LSB, code 512) and reads 513: two points on
    # the wrong side of the transition to 513, which the count moves down one step
    figs = measure.measure_ratio_search(search_run(vntc, vos, coarse_levels(), flip=3))
    assert figs["wrong_side_k513"] == 2
    assert figs["x_k513"] == pytest.approx(512.875, abs=1e-6)
    assert figs["wrong_side_k512"] == 0
    # conversion 0, the repeat of level 0, reads one high: counted, the later one taken
    figs = measure.measure_ratio_search(search_run(vntc, vos, coarse_levels(), flip=0))
    assert figs["repeat_disagree"] == 1
    assert figs["x_k513"] == pytest.approx(512.625, abs=1e-6)


def test_search_without_a_transition_names_it():
    # inputs 512.30 to 512.55 LSB: code 512 throughout
    pts, _ = measure.search_points(search_run(512.30 * LSB9, 0.0, coarse_levels(start=0.0, step=1 / 32)))
    assert {p.code for p in pts} == {512}
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.transition(pts, 513)


def test_search_missing_level_vector_or_file_fails(tmp_path):
    run = search_run(512.30 * LSB9, 0.40 * LSB9, coarse_levels(), extra_level=True)
    with pytest.raises(measure.MeasureError, match="no settled conversion"):
        measure.measure_ratio_search(run)
    run = search_run(512.30 * LSB9, 0.40 * LSB9, coarse_levels())
    del run["v(in7s)"]
    with pytest.raises(measure.MeasureError):
        measure.measure_ratio_search(run)
    data = (CASES / "rc_step.raw").read_bytes()
    cut = tmp_path / "ratio_search.raw"
    cut.write_bytes(data[: len(data) // 2])
    assert measure.main(["ratio_search", "--raw", str(cut)]) == 1


# --- the reference buffer's loop gain (complex AC data) ---

def two_pole(f, a0=1e4, p1=100.0, p2=3e6):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_loop_margins_of_a_known_two_pole_loop():
    f = np.logspace(0, 9, 361)               # 40 points a decade, as the bench sweeps
    fine = np.logspace(5, 7, 200001)
    mag = np.abs(two_pole(fine))
    fu = fine[np.argmin(np.abs(mag - 1))]
    pm = 180 - math.degrees(math.atan(fu / 100.0) + math.atan(fu / 3e6))
    gain, ugf, margin = measure.loop_margins(f, two_pole(f))
    assert gain == pytest.approx(80.0, abs=0.01)
    assert ugf == pytest.approx(fu, rel=0.01)          # about 0.95 MHz
    assert margin == pytest.approx(pm, abs=0.3)        # about 72.5 degrees
    # a third pole near the crossing takes margin away: caught, not the same figure
    _, _, worse = measure.loop_margins(f, two_pole(f) / (1 + 1j * f / 2e6))
    assert worse < margin - 20


def test_loop_margins_swapped_sign_or_no_crossing_fail():
    f = np.logspace(0, 9, 361)
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.loop_margins(f, -two_pole(f))
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(f[:100], two_pole(f[:100]))    # sweep ends before unity gain
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(f[::-1], two_pole(f[::-1]))


def test_ac_raw_reader_reads_ngspice_file():
    from tapir.raw import read_ac_raw
    run = read_ac_raw(CASES / "rc_ac.raw")
    f, h = run["frequency"], run["h"]
    assert len(f) == 51 and f[0] == pytest.approx(1e3)
    i = np.argmin(np.abs(f - 158489.3))                 # 10^5.2, next to fc = 159.155 kHz
    expect = 1 / (1 + 1j * f[i] / 159154.9)
    assert h[i] == pytest.approx(expect, rel=1e-6)
    assert 20 * np.log10(abs(h[i])) == pytest.approx(-2.99, abs=0.02)
    assert np.degrees(np.angle(h[i])) == pytest.approx(-44.88, abs=0.05)


def test_ac_raw_reader_fails_on_real_cut_or_garbled_files(tmp_path):
    from tapir.raw import read_ac_raw
    with pytest.raises(RawError, match="real data"):
        read_ac_raw(CASES / "rc_step.raw")
    with pytest.raises(RawError, match="complex data"):
        read_raw(CASES / "rc_ac.raw")
    data = (CASES / "rc_ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-40])
    with pytest.raises(RawError, match="truncated"):
        read_ac_raw(cut)
    with pytest.raises(RawError):
        read_ac_raw(tmp_path / "none.raw")


# ---- convert16: the 16-channel channel (tapir.measure convert16). Runs are built in the
# 16-channel logic's timing: MEN high from c0 to c5, the address MSEL[3:0] moving half a
# clock after MEN falls (design review R25), RST_TOP falling at c4, VALID high in c15.

# the bench's sixteen inputs: 2 % to 98 % of 0.9 V in even steps, each at the middle
# of its code for 0.9 V (benches/convert16.sp)
VINS16 = {k: (math.floor(1024 * (0.02 + k * 0.064)) + 0.5) * 0.9 / 1024 for k in range(16)}


def make_run16(results, vins, vrefb=0.9):
    """A convert16 run: results is a list of (chan, code), one conversion each 16
    clocks; the address of conversion i is set half a clock into c5 of the one before."""
    n = len(results)
    t = np.arange(0, (16 * n + 4) * TCLK, TCLK / 8)
    run = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(refout)": np.full_like(t, vrefb),
           "i(vvdd)": np.full_like(t, -250e-6)}
    rst = np.zeros_like(t)
    men = np.zeros_like(t)
    valid = np.zeros_like(t)
    bits = {k: np.zeros_like(t) for k in range(10)}
    msel = {k: np.zeros_like(t) for k in range(4)}
    for i, (chan, code) in enumerate(results):
        c0 = 16 * i * TCLK
        rst[(t >= c0) & (t < c0 + 4 * TCLK)] = VDD
        men[(t >= c0) & (t < c0 + 5 * TCLK)] = VDD
        addr = (t >= c0 - 10.5 * TCLK) if i else (t >= 0)
        for k in range(4):
            msel[k][addr] = VDD if chan >> k & 1 else 0.0
        valid[(t >= c0 + 15 * TCLK) & (t < c0 + 16 * TCLK)] = VDD
        for k in range(10):
            bits[k][t >= c0 + 15 * TCLK] = VDD if code >> k & 1 else 0.0
    run["v(xtop.rst_top)"] = rst
    run["v(xtop.men)"] = men
    run["v(valid)"] = valid
    for k in range(10):
        run[f"v(d{k})"] = bits[k]
    for k in range(4):
        run[f"v(xtop.msel{k})"] = msel[k]
    for k, vin in vins.items():
        run[f"v(s{k})"] = np.full_like(t, vin)
    return run


def ideal16():
    return [(k, sar(v, 0.9)) for k, v in VINS16.items()]


def test_known_codes_channels_and_error():
    results = ideal16()
    run = make_run16(results, VINS16)
    convs = measure.conversions(run, prefix="xtop.", nch=16)
    assert [c.chan for c in convs] == list(range(16))
    assert [c.code for c in convs] == [c for _, c in results]
    figs = measure.BENCHES["convert16"](run)
    assert figs["err_lsb"] == 0
    assert figs["code_ch0"] == 20 and figs["code_ch15"] == 1003
    assert all(figs[f"code_ch{k}"] == figs[f"ideal_ch{k}"] for k in range(16))
    # every code 2 LSB low: error 2
    low = [(k, c - 2) for k, c in results]
    assert measure.measure_convert16(make_run16(low, VINS16))["err_lsb"] == 2


def test_reference_at_the_sampling_instant_moves_the_ideal_codes():
    run = make_run16(ideal16(), VINS16)
    run["v(refout)"] = np.full_like(run["time"], 0.909)    # 1 % high
    assert measure.measure_convert16(run)["err_lsb"] == pytest.approx(10, abs=1)


def test_missing_conversion_fails():
    # fifteen conversions: channel 15 never converts
    results = ideal16()[:15]
    with pytest.raises(measure.MeasureError, match="converted channels"):
        measure.measure_convert16(make_run16(results, VINS16))
    # sixteen conversions, but channel 9 twice and channel 10 never
    results = ideal16()
    results[10] = (9, results[9][1])
    with pytest.raises(measure.MeasureError, match="converted channels"):
        measure.measure_convert16(make_run16(results, VINS16))


def test_men_low_at_the_sampling_instant_fails():
    run = make_run16(ideal16(), VINS16)
    t = run["time"]
    run["v(xtop.men)"][(t >= 16 * 3 * TCLK) & (t < (16 * 3 + 5) * TCLK)] = 0.0
    with pytest.raises(measure.MeasureError, match="MEN low"):
        measure.measure_convert16(run)


@pytest.mark.parametrize("line", ["men", "msel3", "msel2", "msel1", "msel0"])
def test_missing_multiplexer_line_fails(line):
    run = make_run16(ideal16(), VINS16)
    del run[f"v(xtop.{line})"]
    with pytest.raises(measure.MeasureError, match=line):
        measure.measure_convert16(run)


def test_an_eight_channel_run_is_not_read_as_sixteen():
    # the 8-channel bench saves EN0..EN7 and no address: convert16 fails on it
    run = make_run16(ideal16(), VINS16)
    for k in range(4):
        del run[f"v(xtop.msel{k})"]
    del run["v(xtop.men)"]
    for k in range(8):
        run[f"v(xtop.en{k})"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError):
        measure.measure_convert16(run)
