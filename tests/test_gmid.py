import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    path = ROOT / "build" / "models_tt.spice"
    if not path.exists():
        subprocess.run(["make", "-C", str(ROOT), "build/models_tt.spice"], check=True, capture_output=True)
    return path


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_weak_inversion_gm_id_is_near_one_over_n_ut(device, models):
    rows = gmid.table(device, 1.0, 2.0, models)
    peak = max(row[3] for row in rows)
    # slope factor n between 1.2 and 1.6 in weak inversion
    assert 1 / (1.6 * THERMAL_VOLTAGE) < peak < 1 / (1.2 * THERMAL_VOLTAGE)


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_strong_inversion_gm_id_stays_under_the_square_law(device, models):
    rows = gmid.table(device, 1.0, 2.0, models)
    gate, _, _, ratio, _ = rows[-1]
    # 2/(VGS - VT) bounds gm/ID from above, with VT no lower than 0.4 V
    assert ratio < 2 / (gate - 0.4)
    assert ratio > 0.2 * 2 / (gate - 0.4)


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        gmid.sweep("sg13_hv_nmos", 1.0, 1.0, tmp_path / "absent.spice")
