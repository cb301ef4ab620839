"""Tests of the README's results table: the worst of unequal results in both orders,
rows with one or two bounds, and missing or garbled inputs."""

import pytest

from tapir import results


@pytest.mark.parametrize("entries", [
    [(0.0, "tt"), (1.0, "ss_cold"), (0.5, "ff_hot")],
    [(0.5, "ff_hot"), (1.0, "ss_cold"), (0.0, "tt")],
])
def test_worst_below_a_max_in_both_orders(entries):
    assert results.worst_of(entries, hi=2) == (1.0, "ss_cold")


@pytest.mark.parametrize("entries", [
    [(72.0, "ff_hot"), (83.5, "ss_cold"), (77.2, "tt")],
    [(77.2, "tt"), (83.5, "ss_cold"), (72.0, "ff_hot")],
])
def test_worst_above_a_min_in_both_orders(entries):
    assert results.worst_of(entries, lo=55) == (72.0, "ff_hot")


@pytest.mark.parametrize("entries", [
    [(-5.09, "lo"), (6.79, "hi")],
    [(6.79, "hi"), (-5.09, "lo")],
])
def test_worst_of_a_two_sided_row(entries):
    # 6.79 is 1.21 from +8; -5.09 is 2.91 from -8
    assert results.worst_of(entries, lo=-8, hi=8) == (6.79, "hi")


def test_worst_needs_values_and_a_bound():
    with pytest.raises(results.ResultsError):
        results.worst_of([], hi=1)
    with pytest.raises(results.ResultsError):
        results.worst_of([(1.0, "tt")])


def test_values_file_missing_or_garbled(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nconvert,tt,abc,LSB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bad)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError):
        results.read_values(wrong)


def test_table_marks_met_unmet_and_pending():
    specs = [{"name": "a", "max": 2, "unit": "LSB"}, {"name": "b", "min": 55, "unit": "deg"},
             {"name": "c", "max": 1, "unit": "LSB"}]
    values = {"a": [(1.0, "tt", "schematic")], "b": [(50.0, "ff_hot", "schematic")]}
    pending = {"tapir:spec:c": "no bench yet", "tapir:spec:b": "first cut"}
    text = results.table(specs, values, pending, "run X")
    lines = text.splitlines()
    assert "| a | ≤ 2 | 1 | LSB | tt | met | schematic | run X |" in lines
    assert any(l.startswith("| b |") and "pending: first cut" in l for l in lines)
    assert any(l.startswith("| c |") and "pending: no bench yet" in l for l in lines)


def test_replace_section_keeps_the_rest_and_needs_its_markers():
    begin, end = results.markers("results")
    doc = f"head\n{begin}\nold\n{end}\ntail\n"
    assert results.replace_section(doc, "results", "new") == f"head\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(results.ResultsError):
        results.replace_section("no markers", "results", "new")
    with pytest.raises(results.ResultsError):
        results.replace_section(doc + begin, "results", "new")


def _fake_run(folder, bench, seconds, raw):
    import os
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    if raw is not None:
        (folder / f"{bench}.raw").write_bytes(raw.read_bytes())


def test_run_times_from_folders_and_raw_length(tmp_path):
    from pathlib import Path
    raw = Path(__file__).parent / "cases" / "rc_step.raw"   # a 5 us transient
    _fake_run(tmp_path / "convert" / "tt", "convert", 30, raw)
    _fake_run(tmp_path / "convert" / "ss_cold", "convert", 60, raw)
    _fake_run(tmp_path / "convert" / "tt_fsample_200k", "convert", 12, raw)
    text = results.run_times(tmp_path, ["convert"])
    # 60 s for 5 us is 20 minutes per 100 us; 12 s is 4
    assert "| convert | 2 | 5.0 | 30 to 60 | 20.00 |" in text.splitlines()
    assert "| convert (fsample_200k) | 1 | 5.0 | 12 to 12 | 4.00 |" in text.splitlines()


def test_run_times_fail_without_raw_or_runs(tmp_path):
    _fake_run(tmp_path / "powerup" / "tt", "powerup", 30, None)
    with pytest.raises(results.ResultsError):
        results.run_times(tmp_path, ["powerup"])
    with pytest.raises(results.ResultsError):
        results.run_times(tmp_path, ["ratiometric"])


def _cells(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_dac_core_view_from_the_runs_cells(tmp_path):
    ext = "* The cells of bench convert\n* tapir_cdac, extracted by Magic\n.subckt tapir_cdac VIN\n.ends\n"
    sch = "* The cells of bench offset\n* tapir_cdac\n.subckt tapir_cdac VIN\n.ends\n"
    _cells(tmp_path / "convert" / "tt", ext)
    _cells(tmp_path / "convert" / "ss_cold", ext)
    _cells(tmp_path / "offset" / "tt_sample_1", sch)
    _cells(tmp_path / "por" / "tt", "* tapir_por\n.subckt tapir_por VDD VSS POR_N\n.ends\n")
    assert results.dac_core_view(tmp_path, "convert") == "extracted"
    assert results.dac_core_view(tmp_path, "offset") == "schematic"
    assert results.dac_core_view(tmp_path, "por") is None
    specs = [{"name": "voltage_reading", "figure": "convert.err_lsb"},
             {"name": "startup_once", "figure": "por.releases"}]
    values = {"voltage_reading": [(1.0, "tt", "schematic")], "startup_once": [(1.0, "tt", "schematic")]}
    out = results.label_sources(specs, values, tmp_path)
    assert out["voltage_reading"] == [(1.0, "tt", "schematic, extracted DAC core")]
    assert out["startup_once"] == [(1.0, "tt", "schematic")]


def test_model_and_logic_rows_say_what_they_come_from(tmp_path):
    ext = "* tapir_cdac, extracted by Magic\n.subckt tapir_cdac VIN\n.ends\n"
    _cells(tmp_path / "model_sndr" / "tt", ext)
    _cells(tmp_path / "model_agree" / "tt", "* tapir_por\n.subckt tapir_por A\n.ends\n")
    specs = [{"name": "dynamic_range", "figure": "model_sndr.sndr_db"},
             {"name": "logic_bench", "figure": "sar_logic.failures"},
             {"name": "model_agreement", "figure": "model_agree.agree_lsb"}]
    values = {"dynamic_range": [(60.0, "tt", "schematic")], "logic_bench": [(0.0, "tt", "schematic")]}
    out = results.label_sources(specs, values, tmp_path)
    assert out["dynamic_range"] == [(60.0, "tt", "model (block runs on the schematic, extracted DAC core)")]
    assert out["logic_bench"] == [(0.0, "tt", "RTL in Icarus")]
    values["model_agreement"] = [(1.0, "tt", "schematic")]
    with pytest.raises(results.ResultsError):
        results.label_sources(specs, values, tmp_path)


def test_dac_core_view_fails_without_runs_or_when_they_disagree(tmp_path):
    with pytest.raises(results.ResultsError):
        results.dac_core_view(tmp_path, "convert")
    _cells(tmp_path / "convert" / "tt", "* tapir_cdac, extracted by Magic\n.subckt tapir_cdac VIN\n.ends\n")
    _cells(tmp_path / "convert" / "ss_cold", "* tapir_cdac\n.subckt tapir_cdac VIN\n.ends\n")
    with pytest.raises(results.ResultsError):
        results.dac_core_view(tmp_path, "convert")


def test_own_rows_need_rows(tmp_path, capsys):
    """--own reads the configuration's own [[spec]]; one without any fails."""
    cfg = tmp_path / "cfg.toml"
    cfg.write_text('include = "x.limits.toml"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npedestal,tt,0.1,LSB,schematic\n")
    assert results.main(["--own", str(cfg), "--values", str(values)]) == 1
    assert "no rows of its own" in capsys.readouterr().err
