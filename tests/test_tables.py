"""Reader and query of the gm/ID tables (tapir/tables.py), on small hand-written tables."""
import pytest

from tapir import tables

HEAD = ",".join(tables.GMID_COLUMNS)
ROWS = [
    # L_um, VGS_V, ID/W, gm/ID, gm/gds, ft, vth, vdsat
    "0.5,0.40,1.0e-08,24.0,30,1e8,0.45,0.05",
    "0.5,0.60,1.0e-06,12.0,25,1e9,0.45,0.12",
    "1,0.40,5.0e-09,25.0,60,5e7,0.48,0.05",
    "1,0.55,1.5e-06,15.1,107,7.9e8,0.48,0.10",
    "1,0.70,8.0e-06,7.0,80,2e9,0.48,0.25",
]


def write(tmp_path, rows, device="nfet_01v8_lvt", head=HEAD):
    (tmp_path / f"gmid_{device}.csv").write_text("\n".join([head, *rows]) + "\n")


def test_query_picks_nearest_length_then_gmid(tmp_path):
    write(tmp_path, ROWS)
    r = tables.query("nfet_01v8_lvt", 0.9, gmid=14, out_dir=tmp_path)
    assert r["L_um"] == 1 and r["VGS_V"] == 0.55 and r["ID_per_W_A_per_um"] == 1.5e-6
    # a factor of 2 in gm/ID moves the answer to another row
    assert tables.query("nfet_01v8_lvt", 1, gmid=7, out_dir=tmp_path)["VGS_V"] == 0.70
    assert tables.query("nfet_01v8_lvt", 0.4, gmid=12, out_dir=tmp_path)["L_um"] == 0.5


def test_query_by_vgs(tmp_path):
    write(tmp_path, ROWS)
    assert tables.query("nfet_01v8_lvt", 1, vgs=0.42, out_dir=tmp_path)["gm_id_per_V"] == 25.0


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="make tables"):
        tables.query("pfet_01v8", 1, gmid=10, out_dir=tmp_path)


def test_garbled_table_raises(tmp_path):
    write(tmp_path, ROWS[:2] + ["1,0.55,abc,15,1,1,1,1"])
    with pytest.raises(ValueError, match="garbled"):
        tables.read_gmid("nfet_01v8_lvt", tmp_path)
    write(tmp_path, ROWS, head="L,VGS")
    with pytest.raises(ValueError, match="header"):
        tables.read_gmid("nfet_01v8_lvt", tmp_path)
    write(tmp_path, [])
    with pytest.raises(ValueError, match="no rows"):
        tables.read_gmid("nfet_01v8_lvt", tmp_path)


def test_truncated_ngspice_output_raises(tmp_path):
    p = tmp_path / "gmid.txt"
    p.write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.1 1.0\n")
    with pytest.raises(ValueError, match="truncated"):
        tables.read_wrdata(p)
