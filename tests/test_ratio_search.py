"""Tests of the ratiometric search's figure and its choice of transition.

The figure is the largest |x(VREF) - x(0.9 V)|: known values, unequal shifts given in
both orders, and missing or garbled input, which must fail.
"""

import json
import math

import pytest

from tapir import measure, ratio_search
from tapir.ratio_search import SearchError, pick_transition, shift_figure


def test_shift_is_the_larger_distance_from_the_nominal():
    # +0.05 LSB at 0.945 V, -0.125 LSB at 0.855 V: 0.125 at 0.855 V, not 0.175 or 0.05
    xs = {0.855: 512.575, 0.9: 512.7, 0.945: 512.75}
    shift, where = shift_figure(xs)
    assert shift == pytest.approx(0.125)
    assert where == 0.855


@pytest.mark.parametrize("order", [(0.855, 0.9, 0.945), (0.945, 0.9, 0.855), (0.9, 0.945, 0.855)])
def test_shift_in_any_order(order):
    values = {0.855: 130.40, 0.9: 130.50, 0.945: 130.80}
    shift, where = shift_figure({v: values[v] for v in order})
    assert (round(shift, 9), where) == (0.3, 0.945)
    # the other way round: the larger shift below the nominal
    values = {0.855: 130.10, 0.9: 130.50, 0.945: 130.60}
    shift, where = shift_figure({v: values[v] for v in order})
    assert (round(shift, 9), where) == (0.4, 0.855)


def test_shift_needs_the_nominal_and_another_and_no_nan():
    with pytest.raises(SearchError):
        shift_figure({0.855: 1.0, 0.945: 1.0})
    with pytest.raises(SearchError):
        shift_figure({0.9: 1.0})
    with pytest.raises(SearchError):
        shift_figure({0.855: math.nan, 0.9: 1.0, 0.945: 1.0})


def points(codes, start=-1.0, step=0.25, lsb=0.9 / 1024):
    return [measure.SearchPoint((start + i * step) * lsb, lsb, c, 512.3) for i, c in enumerate(codes)]


def test_pick_transition_nearest_zero_offset():
    # transitions to 512 at -0.625 LSB and to 513 at +0.375 LSB: 513 is nearer zero
    assert pick_transition(points([511, 511, 512, 512, 512, 512, 513, 513, 513])) == 513
    # to 512 at -0.125 LSB, to 513 at +0.875 LSB: 512
    assert pick_transition(points([511, 511, 511, 511, 512, 512, 512, 512, 513])) == 512


def test_pick_transition_without_one_fails():
    with pytest.raises(SearchError):
        pick_transition(points([512] * 9))


def test_summary_of_a_garbled_results_file_fails(tmp_path, capsys):
    bad = tmp_path / "results.json"
    bad.write_text(json.dumps({"date": "x", "commit": "y", "command": "z", "corners": [{}]}))
    assert ratio_search.main(["--summary", str(bad)]) == 1
    assert ratio_search.main(["--summary", str(tmp_path / "none.json")]) == 1
    bad.write_text("{not json")
    assert ratio_search.main(["--summary", str(bad)]) == 1
