import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sialdo_meas import fit_amplifier, fit_fastpath, fit_pass, fit_trim, fitting, model
from sialdo_meas.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/sialdo.osdi"


# FITTING


DECAY_BOUNDS = {"amplitude": (0.1, 10.0), "tau": (0.1, 10.0)}


def decay_residual(time, measured):
    return lambda p: p["amplitude"] * np.exp(-time / p["tau"]) - measured


def test_bounded_fit_finds_a_decay():
    time = np.linspace(0, 5, 50)
    residual = decay_residual(time, 3.0 * np.exp(-time / 1.5))
    fitted, left = fitting.bounded_fit("decay", residual, {"amplitude": 1.0, "tau": 0.5}, DECAY_BOUNDS, 1e-6)
    assert fitted["amplitude"] == pytest.approx(3.0, rel=1e-6)
    assert fitted["tau"] == pytest.approx(1.5, rel=1e-6)
    assert np.max(np.abs(left)) < 1e-8


def test_bounded_fit_fails_when_the_bounds_cannot_reach_the_data():
    time = np.linspace(0, 5, 50)
    residual = decay_residual(time, 30.0 * np.exp(-time / 1.5))
    with pytest.raises(fitting.FitError):
        fitting.bounded_fit("decay", residual, {"amplitude": 1.0, "tau": 0.5}, DECAY_BOUNDS, 1.0)


def test_bounded_fit_fails_on_a_bound_even_with_a_small_residual():
    time = np.linspace(0, 5, 50)
    residual = decay_residual(time, 10.2 * np.exp(-time / 1.5))
    with pytest.raises(fitting.FitError, match="bound"):
        fitting.bounded_fit("decay", residual, {"amplitude": 1.0, "tau": 0.5}, DECAY_BOUNDS, 10.0)


def test_bounded_fit_fails_on_a_parameter_without_effect():
    time = np.linspace(0, 5, 50)
    measured = 3.0 * np.exp(-time / 1.5)
    residual = lambda p: p["amplitude"] * np.exp(-time / 1.5) + 0 * p["tau"] - measured
    with pytest.raises(fitting.FitError, match="no effect"):
        fitting.bounded_fit("decay", residual, {"amplitude": 1.0, "tau": 0.5}, DECAY_BOUNDS, 1e-6)


def test_bounded_fit_refuses_a_start_outside_its_bounds():
    residual = decay_residual(np.linspace(0, 5, 50), np.zeros(50))
    with pytest.raises(fitting.FitError, match="start"):
        fitting.bounded_fit("decay", residual, {"amplitude": 20.0, "tau": 1.0}, DECAY_BOUNDS, 1.0)


def test_inside_takes_a_signed_range():
    fitting.inside("vos", -1e-3, (-10e-3, 10e-3))
    with pytest.raises(fitting.FitError):
        fitting.inside("vos", 10e-3, (-10e-3, 10e-3))
    with pytest.raises(fitting.FitError):
        fitting.inside("i2", -1.27e-6, (5e-6, 200e-6))
    with pytest.raises(fitting.FitError):
        fitting.inside("c2", 2e-31, (10e-15, 5e-12))


def test_every_card_parameter_has_bounds_and_the_fit_checks_them():
    fit = {name: math.sqrt(low * high) if low > 0 else 0.5 * (low + high) for name, (low, high) in model.BOUNDS.items()}
    model.check_bounds(fit)
    fit["i2"] = -1.27e-6
    with pytest.raises(fitting.FitError, match="i2"):
        model.check_bounds(fit)


def test_second_stage_recovers_a_square_law():
    beta2, vt2, i2 = 3e-3, 0.62, 30e-6
    rest = {"light": 4e-6, "heavy": 160e-6}
    gm2 = {tag: math.sqrt(2 * beta2 * (i2 + rest[tag])) for tag in rest}
    s1b = {tag: float(fit_amplifier.second_stage_level(i2 + rest[tag], beta2, vt2)) for tag in rest}
    fitted = fit_amplifier.fit_second_stage(gm2, s1b, rest)
    assert fitted["beta2"] == pytest.approx(beta2, rel=1e-3)
    assert fitted["vt2"] == pytest.approx(vt2, abs=1e-4)
    assert fitted["i2"] == pytest.approx(i2, rel=1e-3)


def test_second_stage_fails_where_the_pull_up_would_be_negative():
    beta2, vt2 = 3e-3, 0.62
    rest = {"light": 4e-6, "heavy": 160e-6}
    current = {"light": 2e-6, "heavy": 170e-6}
    gm2 = {tag: math.sqrt(2 * beta2 * current[tag]) for tag in rest}
    s1b = {tag: float(fit_amplifier.second_stage_level(current[tag], beta2, vt2)) for tag in rest}
    with pytest.raises(fitting.FitError):
        fit_amplifier.fit_second_stage(gm2, s1b, rest)


def test_check_stops_above_its_bound():
    fitting.check("inside", 0.01, 0.02)
    with pytest.raises(fitting.FitError):
        fitting.check("outside", 0.03, 0.02)
    with pytest.raises(fitting.FitError):
        fitting.check("not a number", math.nan, 0.02)


def test_log_error_wraps_the_phase():
    error = fitting.log_error(np.exp(1j * 3.1), np.exp(-1j * 3.1))
    assert error[0] == pytest.approx(0, abs=1e-12)
    assert error[1] == pytest.approx(6.2 - 2 * math.pi, abs=1e-9)


# FIRST-ORDER FILTERS


def test_high_pass_of_a_ramp():
    time = np.linspace(0, 5e-6, 2001)
    tau = 1e-6
    out = fit_fastpath.first_order_steps(time, 2e5 * time, tau, "high")
    assert out == pytest.approx(2e5 * tau * (1 - np.exp(-time / tau)), abs=1e-9)


def test_low_pass_of_a_step_held_from_the_start():
    time = np.linspace(0, 1e-6, 101)
    values = np.where(time > 0, 1.0, 0.0)
    values[1] = 1.0
    out = fit_fastpath.first_order_steps(time[1:], values[1:], 1e-7, "low")
    assert out == pytest.approx(np.ones(100))


# AMPLIFIER


def test_amplifier_at_dc_is_both_stages_gains():
    shared = [200e-6, 1e-6, 1e-12, 4e-12, 1e3, 30e6]
    s1, gate = fit_amplifier.amplifier_response(shared, [1e-3], (0.4e-3, 80e-6), 1.5e-12, "input")
    assert s1[0] == pytest.approx(-200, rel=1e-6)
    assert gate[0] == pytest.approx(200 * 0.4e-3 / 80e-6, rel=1e-6)
    _, impedance = fit_amplifier.amplifier_response(shared, [1e-3], (0.4e-3, 80e-6), 1.5e-12, "gate")
    assert impedance[0] == pytest.approx(1 / 80e-6, rel=1e-6)


def test_amplifier_gate_looks_like_one_over_gm2_in_mid_band():
    shared = [200e-6, 1e-6, 0.01e-12, 4e-12, 1.0, 1e9]
    _, impedance = fit_amplifier.amplifier_response(shared, [1e6], (0.4e-3, 80e-6), 0.01e-12, "gate")
    assert abs(impedance[0]) == pytest.approx(1 / (0.4e-3 + 80e-6), rel=0.02)


SUPPLY_SHARED = [200e-6, 1e-6, 0.01e-12, 4e-12, 1.0, 1e12]


def test_supply_gate_follows_vin_where_cff_matches_cm():
    follow = fit_amplifier.amplifier_response(SUPPLY_SHARED, [1e5], (0.4e-3, 80e-6), 0.01e-12, "supply",
                                              (4e-12, 0.0, 0.0, 0.0))[1]
    held = fit_amplifier.amplifier_response(SUPPLY_SHARED, [1e5], (0.4e-3, 80e-6), 0.01e-12, "supply",
                                            (0.0, 0.0, 0.0, 0.0))[1]
    assert abs(follow[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(held[0]) < 0.2


def test_supply_feedforward_fades_above_the_corner_of_rff():
    # cff and rff of 4 pF and 20 kOhm have their corner near 2 MHz, so GATE no longer follows VIN
    # at 100 MHz
    below = fit_amplifier.amplifier_response(SUPPLY_SHARED, [1e5], (0.4e-3, 80e-6), 0.01e-12, "supply",
                                             (4e-12, 0.0, 0.0, 20e3))[1]
    above = fit_amplifier.amplifier_response(SUPPLY_SHARED, [1e8], (0.4e-3, 80e-6), 0.01e-12, "supply",
                                             (4e-12, 0.0, 0.0, 20e3))[1]
    assert abs(below[0]) == pytest.approx(1.0, abs=0.02)
    assert abs(above[0]) < 0.2


def test_supply_gate_at_dc_is_the_share_of_the_conductance_to_vin():
    _, gate = fit_amplifier.amplifier_response(SUPPLY_SHARED, [1e-3], (0.4e-3, 80e-6), 1e-12, "supply",
                                               (4e-12, 1e-12, 10e-6, 20e3))
    assert gate[0] == pytest.approx(70 / 80, rel=1e-6)


def test_sink_conductance_at_the_light_load():
    small = {"gg_light": 80e-6, "gg_heavy": 700e-6}
    frequency = np.array([10.0, 1e3])
    by_supply = {"gate_light": np.array([1 - 9e-6 / 80e-6, 0.9]), "gate_heavy": np.array([1.02, 0.99])}
    assert fit_amplifier.sink_conductance(frequency, by_supply, small) == pytest.approx(9e-6)


def test_sink_conductance_stops_where_gate_overtakes_vin():
    small = {"gg_light": 80e-6, "gg_heavy": 700e-6}
    by_supply = {"gate_light": np.array([1.01]), "gate_heavy": np.array([0.99])}
    with pytest.raises(fitting.FitError):
        fit_amplifier.sink_conductance(np.array([10.0]), by_supply, small)


# SLEW AND FAST PATH


def test_slew_line_of_a_clean_ramp(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    gate = 1.9 - np.clip(time - fit_amplifier.SLEW_START_S, 0, None) * 4e6
    path = tmp_path / "slew.txt"
    np.savetxt(path, np.column_stack([time, gate]))
    rate, spread = fit_amplifier.fit_slew_line(path)
    assert rate == pytest.approx(4e6, rel=1e-6)
    assert spread < 1e-6


def test_slew_line_needs_the_whole_window(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    gate = 1.9 - np.clip(time - fit_amplifier.SLEW_START_S, 0, 0.1e-6) * 1e6
    path = tmp_path / "slew.txt"
    np.savetxt(path, np.column_stack([time, gate]))
    with pytest.raises(MeasureError):
        fit_amplifier.fit_slew_line(path)


def test_fast_current_is_gmf_for_small_droops_and_bounded_for_large():
    p = [1e-3, 0.4, 40e-6, 1.5e-3]
    assert fit_fastpath.fast_current(np.array([-1e-6]), p)[0] == pytest.approx(-1e-9, rel=1e-3)
    assert fit_fastpath.fast_current(np.array([1e-4]), p)[0] == pytest.approx(1e-7, rel=1e-3)
    assert fit_fastpath.fast_current(np.array([-5.0]), p)[0] == pytest.approx(-40e-6, rel=1e-6)
    assert fit_fastpath.fast_current(np.array([5.0]), p)[0] == pytest.approx(1.5e-3, rel=1e-6)


def test_fast_sink_nears_its_bound_as_the_sense_current_falls():
    p = [1e-3, 0.4, 40e-6, 1.5e-3]
    droop = -0.02
    assert fit_fastpath.fast_current(np.array([droop]), p)[0] == pytest.approx(-40e-6 * (1 - math.exp(droop * 1e-3 / 40e-6)))


# DECKS


def test_parents_have_no_includes():
    assert ".include" not in model.parents().lower()
    assert ".subckt core" in model.parents()


def test_transistor_load_step_starts_settled():
    corner = fitting.Corner(Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"), "tt", 2.5, 27)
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
    corner = fitting.Corner(tmp_path, tmp_path / "h", tmp_path / "n", "tt", 2.5, 27)
    with pytest.raises(MeasureError, match="VCAL"):
        model.transistor_loadstep_deck(corner, 1.88)


def test_transistor_rejection_deck_runs_the_bench_on_the_corner():
    corner = fitting.Corner(Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"), "tt", 2.5, 27)
    deck = model.transistor_psrr_deck(corner)
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert "../cells/sialdo.spice" not in deck and ".param" not in deck and ".option" not in deck
    assert "wrdata transistor_psrr.txt v(vout)" in deck
    assert "ac dec 20 10 100meg" in deck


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
        expected = fit_pass.pmos_current(vsg, vsd, law["beta"], law["vth"], law["nslope"], law["lambda"], ut)
        assert value == pytest.approx(expected, rel=0.02)


def test_vsg_at_inverts_the_pass_law():
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    law = {"beta": 0.07, "vth": 0.58, "nslope": 1.4, "ut": ut}
    for current in (0.12e-3, 5.02e-3):
        vsg = fit_pass.vsg_at(current, law)
        saturated = fit_pass.pmos_current(vsg, 5.0, law["beta"], law["vth"], law["nslope"], 0.0, ut)
        assert saturated == pytest.approx(current, rel=1e-6)


# RECORDS


def test_record_frequency_names():
    from sialdo_meas import records

    assert [records.frequency_name(at) for at in (1.0, 100.0, 1e3, 100e6)] == ["1 Hz", "100 Hz", "1 kHz", "100 MHz"]


def test_record_lists_failed_runs():
    from sialdo_meas import records

    assert records.failure_lines([]) == ["", "Every run finished."]
    lines = records.failure_lines([("tt", "0.1 to 5", "0.1", "timestep too small")])
    assert lines[-1] == "| tt 0.1 to 5 0.1 | timestep too small |"
