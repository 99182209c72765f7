import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sialdo_meas import model
from sialdo_meas.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/sialdo.osdi"


# FITTING


def test_least_squares_finds_a_decay():
    time = np.linspace(0, 5, 50)
    measured = 3.0 * np.exp(-time / 1.5)
    fitted, residual = model.least_squares(lambda p: p[0] * np.exp(-time / p[1]) - measured, [1.0, 0.5])
    assert fitted == pytest.approx([3.0, 1.5], rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-8


def test_check_stops_above_its_bound():
    model.check("inside", 0.01, 0.02)
    with pytest.raises(model.FitError):
        model.check("outside", 0.03, 0.02)
    with pytest.raises(model.FitError):
        model.check("not a number", math.nan, 0.02)


def test_log_error_wraps_the_phase():
    error = model.log_error(np.exp(1j * 3.1), np.exp(-1j * 3.1))
    assert error[0] == pytest.approx(0, abs=1e-12)
    assert error[1] == pytest.approx(6.2 - 2 * math.pi, abs=1e-9)


# FIRST-ORDER FILTERS


def test_high_pass_of_a_ramp():
    time = np.linspace(0, 5e-6, 2001)
    tau = 1e-6
    out = model.first_order_steps(time, 2e5 * time, tau, "high")
    assert out == pytest.approx(2e5 * tau * (1 - np.exp(-time / tau)), abs=1e-9)


def test_low_pass_of_a_step_held_from_the_start():
    time = np.linspace(0, 1e-6, 101)
    values = np.where(time > 0, 1.0, 0.0)
    values[1] = 1.0
    out = model.first_order_steps(time[1:], values[1:], 1e-7, "low")
    assert out == pytest.approx(np.ones(100))


# AMPLIFIER


def test_amplifier_at_dc_is_both_stages_gains():
    shared = [200e-6, 1e-6, 1e-12, 4e-12, 1e3, 0.2e-12, 30e6]
    s1, gate = model.amplifier_response(shared, [1e-3], (0.4e-3, 80e-6), 1.5e-12, "input")
    assert s1[0] == pytest.approx(-200, rel=1e-6)
    assert gate[0] == pytest.approx(200 * 0.4e-3 / 80e-6, rel=1e-6)
    _, impedance = model.amplifier_response(shared, [1e-3], (0.4e-3, 80e-6), 1.5e-12, "gate")
    assert impedance[0] == pytest.approx(1 / 80e-6, rel=1e-6)


def test_amplifier_gate_looks_like_one_over_gm2_in_mid_band():
    shared = [200e-6, 1e-6, 0.01e-12, 4e-12, 1.0, 0.0, 1e9]
    _, impedance = model.amplifier_response(shared, [1e6], (0.4e-3, 80e-6), 0.01e-12, "gate")
    assert abs(impedance[0]) == pytest.approx(1 / (0.4e-3 + 80e-6), rel=0.02)


# SLEW AND FAST PATH


def test_slew_line_of_a_clean_ramp(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    gate = 1.9 - np.clip(time - model.SLEW_START_S, 0, None) * 4e6
    path = tmp_path / "slew.txt"
    np.savetxt(path, np.column_stack([time, gate]))
    rate, spread = model.fit_slew_line(path)
    assert rate == pytest.approx(4e6, rel=1e-6)
    assert spread < 1e-6


def test_slew_line_needs_the_whole_window(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    gate = 1.9 - np.clip(time - model.SLEW_START_S, 0, 0.1e-6) * 1e6
    path = tmp_path / "slew.txt"
    np.savetxt(path, np.column_stack([time, gate]))
    with pytest.raises(MeasureError):
        model.fit_slew_line(path)


def test_fast_current_is_gmf_for_small_droops_and_bounded_for_large():
    p = [1e-3, 0.5, 0.4, 2e-3, 1.5e-3]
    assert model.fast_current(np.array([-1e-4]), p)[0] == pytest.approx(-1e-7, rel=1e-3)
    assert model.fast_current(np.array([1e-4]), p)[0] == pytest.approx(1e-7, rel=1e-3)
    assert model.fast_current(np.array([-5.0]), p)[0] == pytest.approx(-2e-3, rel=1e-6)
    assert model.fast_current(np.array([5.0]), p)[0] == pytest.approx(1.5e-3, rel=1e-6)


# DECKS


def test_parents_have_no_includes():
    assert ".include" not in model.parents().lower()
    assert ".subckt core" in model.parents()


def test_transistor_load_step_starts_settled():
    corner = model.Corner(Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"), "tt", 2.5, 27)
    deck = model.transistor_loadstep_deck(corner, 1.88)
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert "../cells/sialdo.spice" not in deck
    assert "VEN en_src 0 {vddd}" in deck and "VCAL cal_src 0 0" in deck
    assert "v(xdut.gate)=1.8800" in deck
    assert ".param" not in deck
    load = [line for line in deck.splitlines() if line.startswith("VLOAD ")]
    assert load == [line for line in model.LOADSTEP_DECK.read_text().splitlines() if line.startswith("VLOAD ")]


def test_transistor_load_step_needs_every_control(tmp_path, monkeypatch):
    deck = tmp_path / "loadstep.sp"
    deck.write_text("\n".join(line for line in model.LOADSTEP_DECK.read_text().splitlines() if not line.startswith("VCAL ")))
    monkeypatch.setattr(model, "LOADSTEP_DECK", deck)
    corner = model.Corner(tmp_path, tmp_path / "h", tmp_path / "n", "tt", 2.5, 27)
    with pytest.raises(MeasureError, match="VCAL"):
        model.transistor_loadstep_deck(corner, 1.88)


# THE COMPILED MODEL


def test_compiled_pass_law_is_the_fit_law(tmp_path):
    """model/sialdo.va and pmos_current give the same pass current (make model first)."""
    assert OSDI.is_file(), "build/model/sialdo.osdi is missing; run make model"
    law = {"beta": 0.07, "vth": 0.58, "nslope": 1.4, "lambda": 0.04}
    points = [(0.6, 1.3), (0.8, 1.3), (1.0, 0.6), (1.2, 0.1)]
    card = " ".join(f"{k}={v}" for k, v in law.items())
    lines = ["* pass law", f".model card sialdo {card} rtop=1e12 rbottom=1e12"]
    for k, (vsg, vsd) in enumerate(points):
        lines += [
            f"VIN{k} vin{k} 0 2.5",
            f"VG{k} vin{k} g{k} {vsg}",
            f"VO{k} vout{k} 0 {2.5 - vsd}",
            f"N{k} vin{k} 0 ref{k} fb{k} vout{k} fb{k} g{k} g{k} vin{k} 0 vin{k} vin{k} 0 0 0 0 cmp{k} card",
            f"VREF{k} ref{k} 0 0.6",
        ]
    lines += [".control", f"pre_osdi {OSDI}", "op"]
    lines += [f"print i(vo{k})" for k in range(len(points))]
    lines += [".endc", ".end"]
    (tmp_path / "law.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "law.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("i(vo")]
    assert len(values) == len(points), result.stdout + result.stderr
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    for (vsg, vsd), value in zip(points, values):
        expected = model.pmos_current(vsg, vsd, law["beta"], law["vth"], law["nslope"], law["lambda"], ut)
        assert value == pytest.approx(expected, rel=0.02)


# RECORDS


def test_record_frequency_names():
    from sialdo_meas import records

    assert [records.frequency_name(at) for at in (1.0, 100.0, 1e3, 100e6)] == ["1 Hz", "100 Hz", "1 kHz", "100 MHz"]


def test_record_lists_failed_runs():
    from sialdo_meas import records

    assert records.failure_lines([]) == ["", "Every run finished."]
    lines = records.failure_lines([("tt", "0.1 to 5", "0.1", "timestep too small")])
    assert lines[-1] == "| tt 0.1 to 5 0.1 | timestep too small |"
