import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kirbeta.measure import WrData

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def synthetic_sweep():
    # gm/ID 25 in weak inversion, falling as 1/vov above 0.3 V
    vgs = np.linspace(0, 1.2, 241)
    ids = 1e-9 * np.exp(vgs / 0.04)
    ratio = np.where(vgs < 0.3, 25.0, 25.0 * 0.3 / np.maximum(vgs, 0.3))
    ratio[:10] = np.linspace(18, 25, 10)  # leakage floor at the start of the sweep
    return vgs, ids, ratio


def test_crossing_on_falling_side():
    vgs, ids, ratio = synthetic_sweep()
    point = gmid.crossing(vgs, ids, ratio, 15)
    assert point[0] == pytest.approx(0.5, abs=1e-3)
    assert point[1] == pytest.approx(1e-9 * np.exp(0.5 / 0.04), rel=0.05)
    assert gmid.crossing(vgs, ids, ratio, 20)[0] == pytest.approx(0.375, abs=1e-3)


def test_crossing_not_reached():
    vgs, ids, ratio = synthetic_sweep()
    assert gmid.crossing(vgs, ids, ratio, 30) is None
    assert gmid.crossing(vgs, ids, ratio, 2) is None


def test_deck_is_single_threaded_with_junctions():
    text = gmid.deck("sg13_lv_pmos", "ss", "/opt/pdk")
    assert "set num_threads=1" in text and "mos_ss" in text and ".temp 0" in text
    assert text.count("as=0.3400p ad=0.3400p ps=2.6800u pd=2.6800u") == len(gmid.LENGTHS_UM)
    assert "vd d 0 -0.3" in text and "dc vg 0 -1.2 -0.005" in text


def test_tables_refuse_unexpected_vectors():
    data = WrData(scale=np.linspace(0, 1.2, 241), vectors=[np.ones(241)], names=["v(x)"])
    with pytest.raises(RuntimeError):
        gmid.tables("sg13_lv_nmos", data)
