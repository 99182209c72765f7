import subprocess
from pathlib import Path

import numpy as np
import pytest

from sialdo_meas import calibration, fit_trim, fitting, model
from sialdo_meas.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def card():
    return (CASES / "model_card.spice").read_text()


# TRIM FIT


def test_trim_line_gives_the_unit_and_the_fraction():
    codes = -1180 + 2 * 38 * np.arange(32)
    lsb, fraction = fit_trim.trim_line(codes, codes[16] - 2 * 38 * 0.35)
    assert lsb == pytest.approx(38e-9, rel=1e-6)
    assert fraction == pytest.approx(0.35, rel=1e-6)


def test_trim_line_stops_on_a_bent_sweep():
    codes = -1180 + 2 * 38 * np.arange(32) + 40 * (np.arange(32) == 16)
    with pytest.raises(fitting.FitError):
        fit_trim.trim_line(codes, 0.0)


def test_trim_line_stops_on_a_falling_sweep():
    with pytest.raises(fitting.FitError):
        fit_trim.trim_line(1180 - 2 * 38 * np.arange(32), 0.0)


def test_trim_line_needs_every_code():
    with pytest.raises(MeasureError):
        fit_trim.trim_line(np.arange(31), 0.0)


def test_trimdac_deck_takes_the_corner_and_prints_each_code():
    corner = fitting.Corner(Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"), "tt", 2.5, 27)
    deck = fit_trim.trimdac_deck(corner)
    lines = deck.splitlines()
    assert lines[0].startswith("* trimdac")
    assert [line for line in lines if line.startswith(".include")] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert deck.index('echo "trim_code_$&trim_index') < deck.index(".endc")


# MODEL CARD


def test_card_values_reads_the_fit():
    values = calibration.card_values(card())
    assert values["gm1"] == pytest.approx(0.00018578342)
    assert values["trim_lsb"] == pytest.approx(3.8167e-08)
    assert set(model.MODEL_PARAMETERS) <= set(values)


def test_card_values_needs_every_parameter():
    with pytest.raises(MeasureError, match="trim_fraction"):
        calibration.card_values(card().replace(" trim_fraction=0.3312", ""))
    with pytest.raises(MeasureError):
        calibration.card_values(".model sialdo_tia sialdo_load\n")


def test_planted_card_adds_the_offset_once():
    planted = calibration.planted_card(card())
    assert "vos={0.00029196029+vos_planted}" in planted
    assert "vnoise=1.6628141e-08" in planted
    with pytest.raises(MeasureError):
        calibration.planted_card(card().replace("vos=", "vsomething="))


def test_code_step_and_target_from_the_divider():
    values = {"trim_lsb": 38e-9, "gm1": 190e-6, "rtop": 30e3, "rbottom": 30e3}
    assert calibration.code_step_v(values) == pytest.approx(0.8e-3)
    assert calibration.target_v(values) == pytest.approx(1.2)


def test_expected_code_ends_below_the_balance_and_adds_one():
    values = {"vos": 0.0, "itail": 30e-6, "gm1": 190e-6, "trim_lsb": 38e-9, "trim_fraction": 0.35}
    assert calibration.expected_code(values, 0.0) == 17
    one_code = 2 * 38e-9 / 190e-6
    assert calibration.expected_code(values, 2.5 * one_code) == 14
    assert calibration.expected_code(values, -20e-3) == 31
    assert calibration.expected_code(values, 20e-3) == 1


def test_tags_name_the_offset():
    assert calibration.tag(-8e-3) == "cal_m8p00"
    assert calibration.tag(0.25e-3) == "cal_p0p25"
    assert calibration.tag(0.0) == "cal_p0p00"
    assert len({calibration.tag(planted) for planted in calibration.PLANTED_V}) == 65


# RUN RESULTS


def test_calibration_result_of_a_clean_run():
    result = calibration.calibration_result(CASES / "calibration_clean.txt")
    assert result["code"] == 0b10110
    assert result["vout"] == pytest.approx(1.2003)
    assert result["ready_us"] == pytest.approx(21.5)


@pytest.mark.parametrize("name, reason", [
    ("calibration_never_ready.txt", "READY"),
    ("calibration_cal_high.txt", "CAL"),
    ("calibration_bit_off_rail.txt", "trim1"),
])
def test_calibration_result_refuses_a_bad_run(name, reason):
    with pytest.raises(MeasureError, match=reason):
        calibration.calibration_result(CASES / name)


def test_calibration_record_lists_a_failed_run():
    values = calibration.card_values(card())
    rows = [(0.0, {"code": 17, "vout": 1.2004, "ready_us": 21.3}), (1e-3, None)]
    run = "Run: `make records-calibration` at commit abc1234 on 2026-12-25."
    text = calibration.document(values, 0.8e-3, 1.2, rows, [("+1.00 mV", "timestep too small")], run)
    assert run in text
    assert "| +1.00 | failed |" in text
    assert "| +0.00 | 17 |" in text
    assert text.rstrip().endswith("| +1.00 mV | timestep too small |")


# THE COMPILED MODEL


def comparator_levels(tmp_path, vos, codes):
    """CMP of the compiled model with CAL high, one instance for each code."""
    osdi = Path(__file__).resolve().parent.parent / "build/model/sialdo.osdi"
    assert osdi.is_file(), "build/model/sialdo.osdi is missing; run make model"
    lines = ["* comparator during CAL",
             f".model card sialdo gm1=190e-6 itail=30e-6 vos={vos} trim_lsb=38e-9 trim_fraction=0.35",
             "VIN vin 0 2.5", "VDDD vddd 0 1.2", "VREF ref 0 0.6"]
    for code in codes:
        bits = " ".join("vddd" if code >> (4 - k) & 1 else "0" for k in range(5))
        lines.append(f"N{code} vin 0 ref ref vout{code} fb{code} g{code} g{code} vddd vddd 0 {bits} cmp{code} card")
    lines += [".control", f"pre_osdi {osdi}", "op"]
    lines += [f"print v(cmp{code})" for code in codes]
    lines += [".endc", ".end"]
    (tmp_path / "cmp.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "cmp.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("v(cmp")]
    assert len(values) == len(codes), result.stdout + result.stderr
    return values


def test_compiled_comparator_flips_at_the_calibrated_balance(tmp_path):
    """The balance with CAL high lies at 16 + trim_fraction less gm1 vos over two units."""
    assert comparator_levels(tmp_path, 0.0, [16, 17]) == pytest.approx([1.2, 0.0], abs=1e-3)
    assert comparator_levels(tmp_path, 1e-3, [13, 14]) == pytest.approx([1.2, 0.0], abs=1e-3)


# RECORD RUNS


def test_a_missed_model_row_leaves_the_fit_recordable():
    from sialdo_meas import records
    log = ("model ss_cold: undershoot_error_pct=23.343\n"
           "row model_agreement, missed on the schematic: 23.3432 % (at most 20) at ss_cold\n")
    assert records.missed_only(log)


def test_a_model_row_not_measured_stops_the_record():
    from sialdo_meas import records
    assert not records.missed_only("row model_agreement, not measured: 1 of 1 runs gave no value\n")
    assert not records.missed_only("row model_agreement, met on the schematic: 16 % (at most 20) at tt\n")
    assert not records.missed_only("model tt: the command of bench model exited with 1\n")
