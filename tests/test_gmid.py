import shutil

import numpy as np
import pytest

from lubeloop import gmid
from lubeloop.gmid import Table, TableRangeError


@pytest.fixture(scope="module")
def table():
    return Table()


def test_lookup_inside(table):
    point = table.lookup("nfet_01v8_lvt", "tt", 27, 0.35, gm_id=10)
    assert point["gm_id"] == pytest.approx(10, rel=1e-3)
    assert 0.5 < point["vgs"] < 0.9
    assert point["ft"] > 1e9


@pytest.mark.parametrize("kwargs", [
    dict(l=0.34, gm_id=10),
    dict(l=4.01, gm_id=10),
    dict(l=0.35, gm_id=40),
    dict(l=0.35, gm_id=1.0),
    dict(l=0.35, id_w=1.0),
    dict(l=0.35, gm_id=10, vds=0.41),
    dict(l=0.35, gm_id=10, vds=0.19),
])
def test_lookup_outside_raises(table, kwargs):
    with pytest.raises(TableRangeError):
        table.lookup("nfet_01v8_lvt", "tt", 27, **kwargs)


def test_unknown_point_raises(table):
    with pytest.raises(TableRangeError):
        table.lookup("nfet_01v8_lvt", "tt", 85, 0.35, gm_id=10)
    with pytest.raises(TableRangeError):
        table.lookup("nfet_01v8_lvt", "sf", 27, 0.35, gm_id=10)
    with pytest.raises(TableRangeError):
        table.lookup("nfet_03v3_nvt", "tt", 27, 0.35, gm_id=10)


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        Table(tmp_path / "none.npz")


def test_garbled_table(tmp_path):
    np.savez(tmp_path / "bad.npz", id=np.zeros(3))
    with pytest.raises(ValueError):
        Table(tmp_path / "bad.npz")


def test_hand_check_square_law_order(table):
    # In strong inversion gm/ID is near 2/(VGS - VT); a factor of 2 error would show.
    point = table.lookup("nfet_01v8_lvt", "tt", 27, 1.0, gm_id=6)
    assert 2 / (point["vgs"] - point["vth"]) == pytest.approx(6, rel=0.35)


def test_resweep_one_slice(table, tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the re-sweep"
    fresh = gmid.sweep(devices=("nfet_01v8_lvt",), corners=("tt",), temps=(27,), workers=1, workdir=tmp_path)
    for field in ("id", "gm", "gds", "cgg"):
        old = table.data[field][0, 0, 1]
        new = fresh[field][0, 0, 0]
        assert np.allclose(new, old, rtol=1e-3, atol=1e-15), field
