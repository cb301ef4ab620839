"""tapir.trim_record's reading of the trim search's run folders and its table."""

import pytest

from tapir import trim_record


def _sample(tmp_path, corner, seed, log):
    d = tmp_path / "spec" / "trim_search" / f"{corner}_sample_{seed}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    (d / "header.spice").write_text("* header\n")
    (d / "cells.spice").write_text("* cells\n")
    return d


def test_codes_and_folders(tmp_path):
    _sample(tmp_path, "tt", 2, "tc = 71\ntg = 30\noffset_trimmed_lsb = 0.02\n")
    _sample(tmp_path, "tt", 10, "tc = 64\ntg = 32\n")
    _sample(tmp_path, "ff_hot", 1, "tc = 1\ntg = 1\n")
    dirs = trim_record.sample_dirs(tmp_path, "tt")
    assert list(dirs) == [2, 10]
    assert trim_record.codes(dirs[2]) == (71, 30)
    assert trim_record.netlist_of(dirs[2]).name == "cells.spice"


def test_missing_code_or_range_is_an_error(tmp_path):
    d = _sample(tmp_path, "tt", 1, "tc = 71\n")
    with pytest.raises(trim_record.RecordError):
        trim_record.codes(d)
    d = _sample(tmp_path, "tt", 2, "tc = 128\ntg = 3\n")
    with pytest.raises(trim_record.RecordError):
        trim_record.codes(d)
    with pytest.raises(trim_record.RecordError):
        trim_record.sample_dirs(tmp_path, "ss_cold")


def test_table_counts_samples_over_one_lsb():
    mk = lambda errs: {"codes": {k: 0 for k in range(8)}, "errors": dict(enumerate(errs)),
                       "worst_lsb": max(abs(e) for e in errs)}
    res = [{"seed": 1, "tc": 70, "tg": 31, "untrimmed": mk([3, 2, 2, 2, 2, 2, 2, 2]),
            "trimmed": mk([1, 0, 0, 0, 0, 0, 0, -1])},
           {"seed": 2, "tc": 60, "tg": 33, "untrimmed": mk([0] * 8),
            "trimmed": mk([2, 0, 0, 0, 0, 0, 0, 0])}]
    text = trim_record.table("tt", res, "cmd")
    assert "| 1 | 70 | 31 | +3 +2 +2 +2 +2 +2 +2 +2 | 3 | +1 +0 +0 +0 +0 +0 +0 -1 | 1 |" in text
    assert "untrimmed: errors mean" in text and "samples with an error over 1 LSB: 1 of 2" in text
