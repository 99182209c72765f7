import math
from pathlib import Path

import numpy as np
import pytest

from sialdo_meas import measure
from sialdo_meas.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# LOOP GAIN


def tian_runs(gain, resistance, capacitance, frequency):
    """Both injections into a loop of gain -gain driving a capacitor through a resistor, worked by hand."""
    s = 2j * np.pi * frequency
    voltage_v = 1 / (1 + gain + s * capacitance * resistance)
    current_v = -s * capacitance * voltage_v
    voltage_i = 1 / (s * capacitance + (1 + gain) / resistance)
    current_i = (1 + gain) / resistance * voltage_i
    return current_v, voltage_v, current_i, voltage_i


def test_tian_matches_the_loop_worked_by_hand():
    frequency = np.logspace(2, 8, 61)
    runs = tian_runs(10.0, 1e3, 1e-9, frequency)
    expected = 10.0 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(measure.tian_return_ratio(*runs), expected, rtol=1e-9)


def test_tian_with_the_runs_swapped_is_not_the_loop_gain():
    frequency = np.logspace(2, 8, 61)
    current_v, voltage_v, current_i, voltage_i = tian_runs(10.0, 1e3, 1e-9, frequency)
    expected = 10.0 / (1 + 2j * np.pi * frequency * 1e-6)
    swapped = measure.tian_return_ratio(current_i, voltage_i, current_v, voltage_v)
    assert not np.allclose(swapped, expected, rtol=0.1)


def integrator_with_poles(frequency, unity, pole, poles=1):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole)) ** poles


def test_phase_margin_of_an_integrator_and_one_pole():
    frequency = np.logspace(3, 9, 1201)
    margin, crossover, _ = measure.stability(frequency, integrator_with_poles(frequency, 1e6, 1e6))
    expected_crossover = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_crossover / 1e6)), abs=0.5)


def test_phase_margin_falls_when_the_unity_gain_doubles():
    frequency = np.logspace(3, 9, 1201)
    low, _, _ = measure.stability(frequency, integrator_with_poles(frequency, 1e6, 1e6))
    high, _, _ = measure.stability(frequency, integrator_with_poles(frequency, 2e6, 1e6))
    assert low == pytest.approx(51.8, abs=0.5)
    assert high < low - 10


def test_gain_margin_with_a_double_pole():
    frequency = np.logspace(3, 9, 1201)
    _, _, gain_margin = measure.stability(frequency, integrator_with_poles(frequency, 0.5e6, 1e6, poles=2))
    assert gain_margin == pytest.approx(20 * math.log10(4), abs=0.1)


def test_stability_refuses_a_loop_that_never_crosses_unity():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.stability(frequency, integrator_with_poles(frequency, 1e8, 1e9))


def test_stability_refuses_falling_frequencies():
    frequency = np.logspace(6, 3, 31)
    with pytest.raises(MeasureError):
        measure.stability(frequency, integrator_with_poles(frequency, 1e4, 1e9))


# NOISE


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density, 10, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-6)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.logspace(1, 6, 5001)
    density = np.sqrt(1e-12 / frequency)
    assert measure.integrated_noise(frequency, density, 10, 1e6) == pytest.approx(math.sqrt(1e-12 * math.log(1e5)), rel=1e-3)


def test_noise_outside_the_sweep_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, np.full_like(frequency, 1e-9), 10, 1e6)


def test_negative_noise_density_fails():
    frequency = np.logspace(1, 6, 51)
    density = np.full_like(frequency, 1e-9)
    density[10] = -1e-9
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, density, 10, 1e6)


def test_lowest_rejection_of_a_resonant_peak():
    frequency = np.logspace(1, 8, 141)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 7e6
    # a second-order band-pass peaking at 2 (6.02 dB above unity) at 7 MHz
    values = 2 * (s * w0 / 2) / (s**2 + s * w0 / 2 + w0**2)
    assert measure.lowest_rejection(frequency, values, 10, 100e6) == pytest.approx(-20 * math.log10(2), abs=0.05)


def test_lowest_rejection_keeps_to_its_band():
    frequency = np.logspace(1, 8, 8)
    values = np.array([1e-4, 1e-3, 1e-2, 0.1, 0.5, 1.0, 0.2, 0.1])
    assert measure.lowest_rejection(frequency, values, 10, 1e4) == pytest.approx(20.0)


def test_lowest_rejection_outside_the_sweep_fails():
    frequency = np.logspace(1, 7, 61)
    with pytest.raises(MeasureError):
        measure.lowest_rejection(frequency, np.full(61, 1e-3, dtype=complex), 10, 100e6)


def test_lowest_rejection_that_is_not_finite_fails():
    frequency = np.logspace(1, 8, 71)
    values = np.full(71, 1e-3, dtype=complex)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        measure.lowest_rejection(frequency, values, 10, 100e6)


# TRANSIENTS


def dips(first, second):
    time = np.linspace(0, 20e-6, 20001)
    values = np.full_like(time, 1.2)
    values -= first * np.exp(-(((time - 6e-6) / 0.2e-6) ** 2))
    values -= second * np.exp(-(((time - 12e-6) / 0.2e-6) ** 2))
    return time, values


@pytest.mark.parametrize("first, second", [(0.10, 0.04), (0.04, 0.10)])
def test_undershoot_takes_the_deeper_dip_in_either_order(first, second):
    time, values = dips(first, second)
    assert measure.undershoot(time, values, 5e-6, 15e-6, 1.2) == pytest.approx(0.10, abs=1e-4)


def test_undershoot_of_a_rise_is_negative():
    time, values = dips(-0.05, 0.0)
    assert measure.undershoot(time, values, 5e-6, 8e-6, 1.2) == pytest.approx(0.0, abs=1e-4)
    assert measure.overshoot(time, values, 5e-6, 8e-6, 1.2) == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_overshoot_takes_the_higher_peak_in_either_order(first, second):
    time, values = dips(-first, -second)
    assert measure.overshoot(time, values, 5e-6, 15e-6, 1.2) == pytest.approx(0.08, abs=1e-4)


def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    start, tau = 1e-6, 0.5e-6
    values = 1.2 - 0.1 * np.exp(-np.clip(time - start, 0, None) / tau) * (time >= start)
    expected = tau * math.log(0.1 / 0.012)
    assert measure.settling_time(time, values, start, 1.2, 0.012) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_the_last_entry_not_the_first():
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, 1.2)
    values[(time > 1e-6) & (time < 2e-6)] = 1.1
    values[(time > 4e-6) & (time < 5e-6)] = 1.3
    assert measure.settling_time(time, values, 0.5e-6, 1.2, 0.012) == pytest.approx(4.5e-6, abs=2e-9)


def test_settling_respects_the_allowed_mask():
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, 1.2)
    allowed = time > 3e-6
    assert measure.settling_time(time, values, 1e-6, 1.2, 0.012, allowed=allowed) == pytest.approx(2e-6, abs=2e-9)


def test_settling_that_never_happens_fails():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time > 5e-6, 1.1, 1.2)
    with pytest.raises(MeasureError):
        measure.settling_time(time, values, 1e-6, 1.2, 0.012)


def test_crossing_time_in_both_senses():
    time = np.linspace(0, 4e-6, 4001)
    values = np.where((time > 1e-6) & (time < 3e-6), 1.2, 0.0)
    assert measure.crossing_time(time, values, 0.6) == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossing_time(time, values, 0.6, rising=False) == pytest.approx(3e-6, abs=2e-9)


def test_mean_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean_between(time, np.ones_like(time), 0.5e-6, 2e-6)


# FILES AND POSTS


def test_wrdata_names_for_real_and_complex_vectors():
    assert measure.wrdata_names("time", ["a", "b"]) == ["time", "a", "", "b"]
    assert measure.wrdata_names("f", ["a"], True) == ["f", "a_re", "a_im"]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_wrong_columns.txt", "wrdata_nan.txt", "absent.txt"])
def test_bad_wrdata_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / name, ["time", "vout"])


def write_startup(folder, final, en_rises=(1e-6,)):
    time = np.linspace(0, 30e-6, 30001)
    en = np.zeros_like(time)
    for rise in en_rises:
        en = np.where(time > rise, 1.2, 0.0)
    if len(en_rises) == 2:
        en = np.where((time > en_rises[0]) & (time < en_rises[0] + 2e-6), 1.2, en)
    cal = np.where((time > 1.2e-6) & (time < 9.2e-6), 1.2, 0.0)
    vout = np.where(time > 9.2e-6, final * (1 - np.exp(-np.clip(time - 9.2e-6, 0, None) / 1e-6)), 0.0)
    vddd = np.full_like(time, 1.2)
    ready = np.where(time > 15.3e-6, 1.2, 0.0)
    strobe = np.zeros_like(time)
    np.savetxt(folder / "startup.txt", np.column_stack([time, vout, time, en, time, cal, time, vddd]))
    columns = [time, ready, time, strobe] + [time, np.zeros_like(time)] * 5
    np.savetxt(folder / "startup_codes.txt", np.column_stack(columns))


def run_startup_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure", "startup"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())


def test_startup_post_gives_error_and_ready_time(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 1.203)
    figures = run_startup_post(tmp_path, monkeypatch, capsys)
    assert float(figures["vout_err_mv"]) == pytest.approx(3.0, abs=0.01)
    expected = 8.2e-6 + 1e-6 * math.log(1.203 / (1.203 - 1.188))
    assert float(figures["t_ready_us"]) == pytest.approx(1e6 * expected, abs=0.01)
    assert float(figures["t_enable_us"]) == pytest.approx(14.3, abs=0.01)


def test_startup_post_times_from_the_last_enable(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 1.2, en_rises=(0.5e-6, 4.5e-6))
    figures = run_startup_post(tmp_path, monkeypatch, capsys)
    assert float(figures["t_enable_us"]) == pytest.approx(10.8, abs=0.01)


def test_a_post_without_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "loadstep"]) == 1


def test_an_unknown_post_is_refused():
    assert measure.main(["measure", "nothing"]) == 2


# NOISE TOTALS


def test_device_noise_keeps_devices_and_drops_their_generators():
    devices = measure.device_noise(measure.read_raw_scalars(CASES / "noise_totals.txt"))
    assert sorted(devices) == [
        "n.xdut.xcore.xloop.xea.xml2.nsg13_hv_pmos",
        "n.xdut.xcore.xloop.xea.xmp1a.nsg13_hv_pmos",
        "n.xdut.xpass.xrd1.nr1",
    ]
    assert devices["n.xdut.xcore.xloop.xea.xml2.nsg13_hv_pmos"] == pytest.approx(3e-5)


def test_gate_share_of_the_test_totals():
    devices = measure.device_noise(measure.read_raw_scalars(CASES / "noise_totals.txt"))
    # 9 of the 9 + 9 + 4 units of noise power come from the second-stage load
    assert 100 * measure.noise_share(devices, measure.GATE_DEVICES) == pytest.approx(100 * 9 / 22)


def test_noise_share_with_no_matching_device_fails():
    devices = measure.device_noise(measure.read_raw_scalars(CASES / "noise_totals.txt"))
    with pytest.raises(MeasureError):
        measure.noise_share(devices, r"\.xtrim\.")


@pytest.mark.parametrize("name", ["noise_totals_no_values.txt", "wrdata_garbled.txt", "missing.txt"])
def test_bad_noise_totals_fail(name):
    with pytest.raises(MeasureError):
        measure.read_raw_scalars(CASES / name)


def run_loadstep_post(tmp_path, monkeypatch, capsys, time, vout):
    np.savetxt(tmp_path / "loadstep.txt", np.column_stack([time, vout]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "loadstep"]) == 0
    return capsys.readouterr()


def test_loadstep_post_prints_the_window_when_vout_never_settles(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 30e-6, 3001)
    vout = 1.2 + 0.3 * np.cos(2 * np.pi * 1e6 * (time - 12e-6)) * (time > 12e-6)
    printed = run_loadstep_post(tmp_path, monkeypatch, capsys, time, vout)
    assert "settle_us = 10\n" in printed.out
    assert "undershoot_mv = 300" in printed.out
    assert "did not settle" in printed.err


def test_loadstep_post_measures_a_dead_output_against_the_target(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 30e-6, 3001)
    printed = run_loadstep_post(tmp_path, monkeypatch, capsys, time, 0.002 * np.exp(-time / 1e-6))
    assert "undershoot_mv = 1200\n" in printed.out
    assert "settle_us = 10\n" in printed.out
    assert "not regulated" in printed.err


def test_loadstep_post_on_a_known_dip(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 30e-6, 30001)
    after = np.clip(time - 12e-6, 0, None)
    vout = 1.2 - 0.1 * np.exp(-after / 0.2e-6) * (time >= 12e-6)
    printed = run_loadstep_post(tmp_path, monkeypatch, capsys, time, vout)
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert float(figures["undershoot_mv"]) == pytest.approx(100, rel=1e-3)
    assert float(figures["settle_us"]) == pytest.approx(0.2 * math.log(0.1 / 0.012), rel=1e-2)


def test_gate_devices_of_a_drawn_core_by_net():
    pattern = measure.gate_devices(CASES / "loopcore_drawn.spice")
    assert pattern == r"\.xcore\.(xbias|xloop\.(x0|x2|x4))\."


def test_gate_devices_of_the_schematic_by_name():
    assert measure.gate_devices(CASES / "loopcore_schematic.spice") == measure.GATE_DEVICES


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "missing.spice"])
def test_gate_devices_without_loopcore_fail(name):
    with pytest.raises(MeasureError):
        measure.gate_devices(CASES / name)


# VIN RAMP


def run_vin_ramp_post(tmp_path, monkeypatch, capsys, name):
    (tmp_path / "vin_ramp.txt").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["measure", "vin_ramp"])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_vin_ramp_post_on_a_clean_start(tmp_path, monkeypatch, capsys):
    # VIN reaches 1.8 V at 14.4 us and READY crosses half of VDDD at 31.75 us
    status, figures = run_vin_ramp_post(tmp_path, monkeypatch, capsys, "vin_ramp_clean.txt")
    assert status == 0
    assert float(figures["peak_mv"]) == pytest.approx(30, abs=1e-3)
    assert float(figures["vout_err_mv"]) == pytest.approx(1.5, abs=1e-3)
    assert float(figures["ready_early"]) == 0
    assert float(figures["t_ready_us"]) == pytest.approx(17.35, abs=1e-3)


def test_vin_ramp_post_flags_ready_before_regulation(tmp_path, monkeypatch, capsys):
    status, figures = run_vin_ramp_post(tmp_path, monkeypatch, capsys, "vin_ramp_ready_early.txt")
    assert status == 0
    assert float(figures["ready_early"]) == 1
    assert float(figures["t_ready_us"]) == pytest.approx(17.35, abs=1e-3)


def test_vin_ramp_post_fails_when_ready_never_rises(tmp_path, monkeypatch, capsys):
    status, _ = run_vin_ramp_post(tmp_path, monkeypatch, capsys, "vin_ramp_never_ready.txt")
    assert status == 1


def test_first_reach_of_a_ramp_and_of_a_level():
    time = np.linspace(0, 10e-6, 11)
    vin = np.linspace(0, 2.5, 11)
    assert measure.first_reach(time, vin, 1.8) == pytest.approx(7.2e-6)
    assert measure.first_reach(time, np.full_like(time, 1.8), 1.8) == 0.0


# SHORT WITH THE SEQUENCER


def write_short_ready(folder, ready_back_s):
    """READY high from 20 us, a short from 23 to 43 us that drops VOUT to 20 mV, VOUT back at 45 us,
    READY low from 24.3 us until ready_back_s."""
    time = np.linspace(0, 58e-6, 58001)
    vout = np.where((time > 23e-6) & (time < 45e-6), 0.02, 1.2)
    ready = np.where((time > 20e-6) & ((time < 24.3e-6) | (time > ready_back_s)), 1.2, 0.0)
    vddd = np.full_like(time, 1.2)
    np.savetxt(folder / "short_ready.txt", np.column_stack([time, vout, time, ready, time, vddd]))


def run_short_ready_post(tmp_path, monkeypatch, capsys, ready_back_s):
    write_short_ready(tmp_path, ready_back_s)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["measure", "short_ready"])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_short_ready_post_reads_the_fall_and_the_return(tmp_path, monkeypatch, capsys):
    status, figures = run_short_ready_post(tmp_path, monkeypatch, capsys, 50e-6)
    assert status == 0
    assert float(figures["ready_fall_us"]) == pytest.approx(1.3, abs=2e-3)
    assert float(figures["ready_early"]) == 0
    assert float(figures["ready_back_us"]) == pytest.approx(7.0, abs=2e-3)
    assert float(figures["vout_err_mv"]) == pytest.approx(0, abs=1e-6)


def test_short_ready_post_flags_ready_before_vout_is_back(tmp_path, monkeypatch, capsys):
    status, figures = run_short_ready_post(tmp_path, monkeypatch, capsys, 44e-6)
    assert status == 0
    assert float(figures["ready_early"]) == 1
