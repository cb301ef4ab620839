"""Tests of the convert16 measurement (the 16-channel channel, tapir.measure convert16).

Runs are built as arrays with known answers, in the 16-channel logic's timing: MEN high
from c0 to c5, the address MSEL[3:0] moving half a clock after MEN falls (design review
R25), RST_TOP falling at c4 (the sampling instant) and VALID high in c15.
"""

import math

import numpy as np
import pytest

from tapir import measure

VDD = 1.8
TCLK = 625e-9


def sar(vin, vrefb):
    """A 10-bit SAR with an ideal comparator: cmp = 1 when the DAC is above VIN."""
    code = 0
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        if not trial * vrefb / 1024 > vin:
            code = trial
    return code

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
