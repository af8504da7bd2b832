# ==============================================================================
# test_gmid.py -- gm/ID table lookup
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import gmid  # noqa: E402


def square_law_table(folder, k=100e-6, vth=0.5):
    """A table of an ideal square-law nfet of L = 1 um, W = 4 um: gm/ID = 2/(Vgs - Vth)."""
    vgs = np.linspace(0.0, 1.8, 361)
    overdrive = np.maximum(vgs - vth, 0.0)
    current = 0.5 * k * overdrive ** 2 + 1e-15
    gm = k * overdrive + 1e-14
    tables = {"width": 4.0, "vds": 0.6, "lengths": np.array([1.0])}
    columns = {"id": current, "gm": gm, "gds": current * 0.01, "cgg": np.full_like(vgs, 8e-15),
               "vdsat": overdrive, "vth": np.full_like(vgs, vth), "vgs": vgs}
    tables |= {f"nfet/1.0/{name}": value for name, value in columns.items()}
    np.savez(folder / "tt.npz", **tables)


@pytest.fixture
def folder(tmp_path):
    square_law_table(tmp_path)
    gmid._CACHE.clear()
    return tmp_path


def test_lookup_known_answer(folder):
    point = gmid.lookup("nfet", "tt", 1.0, 10.0, folder)
    assert point["vgs"] == pytest.approx(0.7, abs=2e-3)
    assert point["id_w"] == pytest.approx(0.5 * 100e-6 * 0.2 ** 2 / 4.0, rel=2e-2)
    assert point["gm_gds"] == pytest.approx(10.0 / 0.01, rel=2e-2)


def test_size_scales_with_current_and_gm_id(folder):
    low = gmid.size("nfet", "tt", 1.0, 10.0, 10e-6, folder)
    double = gmid.size("nfet", "tt", 1.0, 10.0, 20e-6, folder)
    weak = gmid.size("nfet", "tt", 1.0, 5.0, 10e-6, folder)
    assert double["w"] == pytest.approx(2 * low["w"], rel=1e-9)
    assert double["gm"] == pytest.approx(2 * low["gm"])
    assert weak["w"] < low["w"] / 3


def test_lookup_refuses_what_the_table_does_not_hold(folder):
    with pytest.raises(gmid.TableError, match="spans"):
        gmid.lookup("nfet", "tt", 1.0, 500.0, folder)
    with pytest.raises(gmid.TableError, match="no nfet of L = 2"):
        gmid.lookup("nfet", "tt", 2.0, 10.0, folder)
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.lookup("pmos", "tt", 1.0, 10.0, folder)
    with pytest.raises(gmid.TableError, match="positive"):
        gmid.lookup("nfet", "tt", 1.0, float("nan"), folder)


def test_missing_or_garbled_table(tmp_path):
    gmid._CACHE.clear()
    with pytest.raises(gmid.TableError, match="make gmid"):
        gmid.load("ss_cold", tmp_path)
    (tmp_path / "ff_cold.npz").write_text("not a table")
    with pytest.raises(gmid.TableError, match="unreadable"):
        gmid.load("ff_cold", tmp_path)
