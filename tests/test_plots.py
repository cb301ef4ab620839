"""Tests of the plot generators' failures: a run that is missing or garbled gives no
figure and a non-zero exit, never an empty or made-up plot."""

import json

from tapir import plots


def test_missing_runs_fail(tmp_path):
    out = tmp_path / "p.png"
    assert plots.main(["startup", "--runs", str(tmp_path / "none"), "--made-by", "x",
                       "--out", str(out)]) == 1
    assert plots.main(["loop", "--runs", str(tmp_path), "--made-by", "x", "--out", str(out)]) == 1
    assert plots.main(["ratio", "--results", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert not out.exists()


def test_garbled_results_fail(tmp_path):
    bad = tmp_path / "results.json"
    bad.write_text(json.dumps({"corners": [{"corner": "tt", "rows": {}}]}))
    assert plots.main(["ratio", "--results", str(bad), "--out", str(tmp_path / "p.png")]) == 1


def test_ratio_plot_of_known_results(tmp_path):
    def rows(xs):
        return {f"{v:g}": {"vref": v, "x": x, "shift": x - xs[1], "code_at_zero": 512}
                for v, x in zip((0.855, 0.9, 0.945), xs)}
    res = {"date": "2026-12-22 00:00 UTC", "commit": "abc1234", "command": "python3 -m tapir.ratio_search",
           "corners": [{"corner": "tt", "k": 512, "rows": rows((512.36, 512.14, 511.95)),
                        "shift_lsb": 0.22, "worst_vref": 0.855}]}
    path = tmp_path / "results.json"
    path.write_text(json.dumps(res))
    out = tmp_path / "ratio.png"
    assert plots.main(["ratio", "--results", str(path), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_ratio_plot_joins_searches_of_one_commit_only(tmp_path):
    def rows(xs):
        return {f"{v:g}": {"vref": v, "x": x, "shift": x - xs[1], "code_at_zero": 512}
                for v, x in zip((0.855, 0.9, 0.945), xs)}
    paths = []
    for name, corner, commit in (("a", "tt", "abc1234"), ("b", "ff_hot", "abc1234"), ("c", "ss_cold", "def5678")):
        res = {"date": "2026-12-22 00:00 UTC", "commit": commit,
               "command": f"python3 -m tapir.ratio_search --corners {corner}",
               "corners": [{"corner": corner, "k": 512, "rows": rows((512.36, 512.14, 511.95)),
                            "shift_lsb": 0.22, "worst_vref": 0.855}]}
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps(res))
    out = tmp_path / "ratio.png"
    assert plots.main(["ratio", "--results", f"{paths[0]},{paths[1]}", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    assert plots.main(["ratio", "--results", f"{paths[0]},{paths[2]}", "--out", str(out)]) == 1


def test_rs_plot_needs_both_rows(tmp_path):
    only = tmp_path / "values.csv"
    only.write_text("row,where,value,unit,netlist\nleakage,ff_hot rs=20k,0.137,LSB,schematic\n")
    out = tmp_path / "rs.png"
    assert plots.main(["rs", "--values", str(only), "--made-by", "x", "--rs", "20k",
                       "--out", str(out)]) == 1
    assert plots.main(["rs", "--values", str(tmp_path / "none.csv"), "--made-by", "x",
                       "--rs", "20k", "--out", str(out)]) == 1
    assert not out.exists()


def test_rs_plot_of_known_values(tmp_path):
    vals = tmp_path / "values.csv"
    vals.write_text("row,where,value,unit,netlist\n"
                    "crosstalk,tt rs=20k,0.001,LSB,schematic\n"
                    "crosstalk,tt rs=100k,2.5,LSB,schematic\n"
                    "leakage,ff_hot rs=20k,0.137,LSB,schematic\n"
                    "leakage,ff_hot rs=100k,0.674,LSB,schematic\n")
    out = tmp_path / "rs.png"
    assert plots.main(["rs", "--values", str(vals), "--made-by", "x", "--rs", "20k",
                       "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
