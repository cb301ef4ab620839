"""Tests of the trim search's logic over injected measurements (tapir.trim_search).

A known sequence of trip points gives the expected codes, including the choice of the
nearer of the last two; a sample outside the range is reported as a miss with the end
code's residue; a search that does not converge raises. No simulator is run here.
"""

import pytest

from tapir import trim_search as ts
from tapir.trim_search import SearchError, find_trip, search_tc, search_tg

MV = 1e-3


class Comparator:
    """A converter whose trip point (VIN - VREFB/2) at TC = c is t0 + steps[0..c] - steps[0..64],
    with uneven steps; counts the decisions asked of it."""

    def __init__(self, t0, steps):
        self.t0, self.steps = t0, steps
        self.decisions = 0

    def trip_at(self, c):
        return self.t0 + sum(self.steps[:c]) - sum(self.steps[:64])

    def below(self, c):
        def f(x):
            self.decisions += 1
            return x < self.trip_at(c)
        return f

    def above(self, c):
        return self.below(c)(0.0)

    def trip(self, c, is_above, miss=False):
        # the narrow search of the bench, on one side of VREFB/2 to 0.01 mV
        if is_above:
            t = find_trip(self.below(c), 0.0, ts.NARROW_WINDOW, ts.NARROW_RESOLUTION,
                          below_lo=True)
        else:
            t = find_trip(self.below(c), -ts.NARROW_WINDOW, 0.0, ts.NARROW_RESOLUTION,
                          below_hi=False)
        return t.value


def even(step=0.088 * MV):
    return [step] * 127


# ---- find_trip

@pytest.mark.parametrize("trip", [-6.3 * MV, -1.234 * MV, 0.0004 * MV, 5.5 * MV])
def test_find_trip_brackets_within_resolution(trip):
    t = find_trip(lambda x: x < trip, -6.4 * MV, 6.4 * MV, 0.05 * MV)
    assert t.lo <= trip <= t.hi
    assert t.hi - t.lo <= 0.05 * MV * (1 + 1e-9)


@pytest.mark.parametrize("trip", [-9.1 * MV, 7.7 * MV, 20.3 * MV])
def test_find_trip_outside_its_window_moves_the_window(trip):
    t = find_trip(lambda x: x < trip, -6.4 * MV, 6.4 * MV, 0.05 * MV)
    assert t.lo <= trip <= t.hi


def test_find_trip_one_sided_window_checks_its_far_end():
    # the narrow window above VREFB/2 with a trip point beyond it (a step of 0.2 mV)
    seen = []
    f = lambda x: (seen.append(x), x < 0.2 * MV)[1]
    t = find_trip(f, 0.0, ts.NARROW_WINDOW, ts.NARROW_RESOLUTION, below_lo=True)
    assert t.lo <= 0.2 * MV <= t.hi
    assert ts.NARROW_WINDOW in seen


def test_find_trip_far_away_fails():
    with pytest.raises(SearchError):
        find_trip(lambda x: True, -6.4 * MV, 6.4 * MV, 0.05 * MV)


# ---- search_tc

def test_tc_even_steps_predicted_code():
    # untrimmed +1.0 mV: the trip point must come down 11.36 steps; code 64 - 11 = 53
    # leaves +0.032 mV, code 52 -0.056 mV: 53 is nearer
    cmp = Comparator(1.0 * MV, even())
    r = search_tc(cmp.trip_at(64), cmp.above, cmp.trip)
    assert (r.code, r.miss) == (53, False)
    assert r.residue == pytest.approx(cmp.trip_at(53), abs=0.005 * MV)
    assert sorted(r.measured) == [52, 53]


def test_tc_keeps_the_nearer_of_the_last_two_codes():
    # at code 53 the trip point lies +0.06 mV above VREFB/2, at 52 -0.03 mV: the decisions
    # turn between 52 and 53, and 52 is nearer although 53 is the one on the high side
    steps = even()
    steps[52] = 0.09 * MV
    t0 = 0.0
    cmp = Comparator(t0, steps)
    shift = cmp.trip_at(53) - 0.06 * MV
    cmp.t0 -= shift
    assert cmp.trip_at(53) == pytest.approx(0.06 * MV)
    assert cmp.trip_at(52) == pytest.approx(-0.03 * MV)
    r = search_tc(cmp.trip_at(64), cmp.above, cmp.trip)
    assert r.code == 52
    assert r.residue == pytest.approx(-0.03 * MV, abs=0.005 * MV)
    # and the other way round: 53 nearer
    cmp.t0 -= 0.05 * MV
    r = search_tc(cmp.trip_at(64), cmp.above, cmp.trip)
    assert r.code == 53
    assert r.residue == pytest.approx(0.01 * MV, abs=0.005 * MV)


def test_tc_walks_from_a_wrong_prediction():
    # the real step is 0.1 mV, the nominal 0.088: untrimmed -5 mV needs code 114, the
    # prediction is 121; the walk goes down 6 or 7 codes
    cmp = Comparator(-5.0 * MV, even(0.1 * MV))
    r = search_tc(cmp.trip_at(64), cmp.above, cmp.trip)
    assert r.code == 114
    assert r.steps >= 6
    assert abs(r.residue) <= 0.05 * MV + 0.005 * MV


def test_tc_out_of_range_is_a_miss_with_the_end_codes_residue():
    # +6.5 mV untrimmed with 0.088 mV steps: code -10 would be needed
    cmp = Comparator(6.5 * MV, even())
    calls = []
    trip = lambda c, a, miss=False: (calls.append((c, a, miss)), cmp.trip_at(c))[1]
    r = search_tc(cmp.trip_at(64), cmp.above, trip)
    assert calls == [(0, True, True)]            # the end code, flagged as a miss
    assert r.miss
    assert r.code == 0
    assert r.residue == pytest.approx(6.5 * MV - 64 * 0.088 * MV)
    # the same below the range
    cmp = Comparator(-6.0 * MV, even())
    r = search_tc(cmp.trip_at(64), cmp.above, lambda c, a, miss=False: cmp.trip_at(c))
    assert (r.miss, r.code) == (True, 127)
    assert r.residue == pytest.approx(-6.0 * MV + 63 * 0.088 * MV)


def test_tc_miss_reached_by_the_walk():
    # predicted inside the range (code 2) but the steps are short (0.08 mV): 5.5 mV needs
    # 68.75 steps down, more than 64
    cmp = Comparator(5.5 * MV, even(0.08 * MV))
    r = search_tc(5.5 * MV, cmp.above, lambda c, a, miss=False: cmp.trip_at(c))
    assert (r.miss, r.code) == (True, 0)
    assert r.residue > 0


def test_tc_that_does_not_converge_raises():
    # a decision that never turns (the trim does not move the trip point)
    with pytest.raises(SearchError):
        search_tc(0.5 * MV, lambda c: True, lambda c, a, miss=False: 0.0)
    # a prediction far off: the real step is a fifth of the nominal
    cmp = Comparator(2.0 * MV, even(0.0176 * MV))
    with pytest.raises(SearchError):
        search_tc(cmp.trip_at(64), cmp.above, cmp.trip)


# ---- search_tg

def test_tg_brackets_zero_and_keeps_the_nearer():
    # REFOUT - VREF = -1.23 mV + 0.081 mV a step from code 32: zero at 47.19
    gain = lambda g: -1.23 * MV + 0.081 * MV * (g - 32)
    r = search_tg(gain(32), gain)
    assert (r.code, r.miss) == (47, False)
    assert r.residue == pytest.approx(gain(47))
    assert {47, 48} <= set(r.measured)
    # zero at 47.8: 48
    gain2 = lambda g: gain(g) - 0.049 * MV
    assert search_tg(gain2(32), gain2).code == 48


def test_tg_out_of_range_is_a_miss():
    gain = lambda g: 2.9 * MV + 0.08 * MV * (g - 32)
    r = search_tg(gain(32), gain)
    assert (r.miss, r.code) == (True, 0)
    assert r.residue == pytest.approx(gain(0))


def test_tg_that_does_not_converge_raises():
    with pytest.raises(SearchError):
        search_tg(0.5 * MV, lambda g: 0.5 * MV)


# ---- the ngspice layer's pure parts

def test_bits_msb_first_and_range():
    assert ts.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert ts.bits(5, 6) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(SearchError):
        ts.bits(128, 7)


def test_condition_header_replaces_temp_and_vdd_only():
    h = ".param mismatch_factor=1\n.option seed=7 \n.temp -40\n.param vdd=1.62\n.include x.spice\n"
    out = ts.condition_header(h, 1.8, 25.0)
    assert ".temp 25\n" in out and ".param vdd=1.8\n" in out
    assert ".option seed=7" in out and ".include x.spice" in out and "-40" not in out
    assert ts.condition_header(h) == h
    # the vdd line last: its newline stays, so a tt header is the floor's unchanged
    tt = ".option seed=3\n.temp 25\n.param vdd=1.8\n"
    assert ts.condition_header(tt, 1.8, 25.0) == tt
    with pytest.raises(SearchError):
        ts.condition_header(".option seed=7\n.param vdd=1.62\n", 1.8, 25.0)


def test_an_ngspice_error_line_fails_and_the_echo_does_not():
    cmd = "tran 2e-09 1.27e-06\nmeas tran vo find v(cmp) at=1.269e-06"
    ok = ["ngspice 15 -> tran 2e-09 1.27e-06", "No. of Data Rows : 851",
          "ngspice 16 -> meas tran vo find v(cmp) at=1.269e-06",
          "vo                  =  3.018196e-07"]
    ts.check_answer(cmd, ok)
    assert ts.parse_values(ok) == {"vo": pytest.approx(3.018196e-07)}
    for bad in ("Error: measure  vo  find(AT) : out of interval",
                " meas tran vo find v(cmp) at=1.269e-06 failed!",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                "tran simulation(s) aborted",
                "Error: unknown subckt: xcore"):
        with pytest.raises(ts.SpiceError):
            ts.check_answer(cmd, ok[:2] + [bad])


# ---- the record

def _sample(folder, seed, figs):
    d = folder / "spec" / "trim_search" / f"tt_sample_{seed}"
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))


def test_record_lists_each_sample_and_flags_a_failed_one(tmp_path):
    base = {"tc": 70, "tg": 30, "offset_untrimmed_lsb": -0.6, "offset_residue_25c_lsb": 0.02,
            "gain_untrimmed_lsb": 0.2, "gain_residue_25c_lsb": -0.01,
            "offset_trimmed_lsb": 0.05, "gain_trimmed_lsb": -0.02, "trim_out_of_range": 0,
            "decisions": 24, "seconds": 55.0}
    _sample(tmp_path, 1, base)
    _sample(tmp_path, 2, {**base, "offset_trimmed_lsb": -0.05, "trim_out_of_range": 1})
    _sample(tmp_path, 10, {"tc": 3})                        # stopped before its figures
    text, complete = ts.record(tmp_path, "tt", "make trim-search", "abc1234", "today",
                               "extracted")
    assert not complete
    rows = [l for l in text.splitlines() if l.startswith("| ") and l[2].isdigit()]
    assert [r.split("|")[1].strip() for r in rows] == ["1", "2", "10"]
    assert "failed" in rows[2]
    assert "2 of 3 samples ran" in text
    assert "Samples out of the trims' range: 1 (row trim_in_range: not met)" in text
    # mean 0, sigma 0.0707: 3 sigma 0.212 inside 0.5
    line = next(l for l in text.splitlines() if l.startswith("| offset_trimmed_lsb"))
    assert "+-0.5 LSB: met" in line and "+0.212" in line
    with pytest.raises(SearchError):
        ts.record(tmp_path, "ff_hot", "x", "x", "x", "extracted")
