import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def step_response(time, undershoot):
    """1.2 V with a damped dip after 12 us and a bump after 22 us."""
    vout = np.full_like(time, 1.2)
    for start, sign in ((12e-6, -1), (22e-6, 1)):
        later = time > start
        age = time[later] - start
        vout[later] += sign * undershoot * np.exp(-age / 0.3e-6) * np.sin(np.pi * age / 0.6e-6).clip(0)
    return vout


def write_columns(path, time, values):
    path.write_text("".join(f" {t:.10e} {v:.10e}\n" for t, v in zip(time, values)))


@pytest.fixture
def runs(tmp_path):
    return datasheet.Runs(tmp_path / "build", tmp_path / "figures", jobs=1, samples=3, run=False)


def test_loadstep_overlay_draws_both_files(tmp_path, runs, capsys):
    time = np.linspace(0, 30e-6, 3001)
    write_columns(tmp_path / "transistor_loadstep.txt", time, step_response(time, 0.13))
    write_columns(tmp_path / "model_loadstep.txt", time, step_response(time, 0.11))
    datasheet.plot_loadstep(runs, tmp_path / "transistor_loadstep.txt", tmp_path / "model_loadstep.txt", "abc1234")
    picture = tmp_path / "figures" / "loadstep.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 80_000
    printed = capsys.readouterr().out
    lowest = [float(line.split("lowest VOUT ")[1].split()[0]) for line in printed.splitlines() if "lowest" in line]
    # transistors first, then the model, each with its own dip
    assert lowest[0] < lowest[1] < 1.2
    assert lowest[0] == pytest.approx(step_response(time, 0.13).min(), abs=1e-4)


def test_loadstep_overlay_fails_on_a_missing_model_file(tmp_path, runs):
    time = np.linspace(0, 30e-6, 301)
    write_columns(tmp_path / "transistor_loadstep.txt", time, step_response(time, 0.13))
    with pytest.raises(datasheet.DatasheetError, match="model_loadstep.txt is missing"):
        datasheet.plot_loadstep(runs, tmp_path / "transistor_loadstep.txt", tmp_path / "model_loadstep.txt", "abc1234")


def test_loadstep_overlay_fails_on_a_garbled_file(tmp_path, runs):
    time = np.linspace(0, 30e-6, 301)
    write_columns(tmp_path / "transistor_loadstep.txt", time, step_response(time, 0.13))
    (tmp_path / "model_loadstep.txt").write_text(" 0.0 1.2\n 1e-9 1.2 0.5\n 2e-9 1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.plot_loadstep(runs, tmp_path / "transistor_loadstep.txt", tmp_path / "model_loadstep.txt", "abc1234")


def test_loadstep_overlay_fails_when_time_runs_backwards(tmp_path, runs):
    time = np.linspace(0, 30e-6, 301)
    write_columns(tmp_path / "transistor_loadstep.txt", time[::-1], step_response(time, 0.13))
    write_columns(tmp_path / "model_loadstep.txt", time, step_response(time, 0.11))
    with pytest.raises(datasheet.DatasheetError, match="backwards"):
        datasheet.plot_loadstep(runs, tmp_path / "transistor_loadstep.txt", tmp_path / "model_loadstep.txt", "abc1234")


def test_no_model_bench_stops_the_loadstep_part(tmp_path, runs, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "loadstep"\ndeck = "benches/loadstep.sp"\n')
    monkeypatch.setattr(datasheet, "CI_CONFIG", str(config))
    with pytest.raises(datasheet.DatasheetError, match="no bench named model"):
        datasheet.part_loadstep(runs)


def test_missing_run_folder_is_an_error(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="did not run loopgain at ff_hot"):
        datasheet.run_folder(tmp_path, "loopgain", "ff_hot")


def test_log_value_takes_the_last_figure_and_fails_on_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_mean           =  1.199e+00 from=  6e-06 to=  8e-06\nvout_mean = 1.2031e+00\n")
    assert datasheet.log_value(log, "vout_mean") == pytest.approx(1.2031)
    with pytest.raises(datasheet.DatasheetError, match="prints no vout_err_mv"):
        datasheet.log_value(log, "vout_err_mv")


def test_trim_code_is_read_msb_first(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    high, low = np.full(5, 1.2), np.zeros(5)
    main = np.column_stack([time, high * 0, time, high, time, low, time, high])
    (tmp_path / "startup.txt").write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in main) + "\n")
    # trim4..trim0 = 1 0 0 1 1, code 19
    codes = np.column_stack([time, high, time, low] + [column for bit in (high, low, low, high, high) for column in (time, bit)])
    (tmp_path / "startup_codes.txt").write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in codes) + "\n")
    code = datasheet.read_startup(tmp_path)[5]
    assert list(code) == [19] * 5


def test_unknown_part_is_refused():
    with pytest.raises(SystemExit):
        datasheet.parse(["--only", "loopgain,psrr"])


# MODEL LOAD-STEP RECORD

RECORD = """# Model load steps

Run: `make records-model` at commit abc1234 on 2026-12-25.

| Corner | Load (mA) | Edge (us) | Undershoot (mV) | Overshoot (mV) | Settling (us) |
|---|---|---|---|---|---|
| tt | 0.1 to 5 | 1 | 55.6 | 65 | 1.02 |
| tt | 0.1 to 5 | 0.1 | 226 | 267 | 0.257 |
| tt | 1 to 5 | 1 | 28.6 | 29.3 | within 1% throughout |
| ss_cold | 0.1 to 5 | 10 | 9.52 | 11 | not settled |

Every run finished.
"""


def test_loadstep_record_is_parsed(tmp_path):
    path = tmp_path / "model_loadstep.md"
    path.write_text(RECORD)
    table, run = datasheet.read_loadstep_record(path)
    assert table["tt"]["0.1 to 5"] == [(0.1, 226.0), (1.0, 55.6)]
    assert table["tt"]["1 to 5"] == [(1.0, 28.6)]
    assert table["ss_cold"]["0.1 to 5"] == [(10.0, 9.52)]
    assert run == {"command": "make records-model", "commit": "abc1234", "date": "2026-12-25"}


@pytest.mark.parametrize("old, new, reason", [
    ("| tt | 0.1 to 5 | 1 | 55.6 |", "| tt | 0.1 to 5 | 1 | n/a |", "not an edge and an undershoot"),
    ("| 65 | 1.02 |\n", "|\n", "cells where 6 were expected"),
    ("| Undershoot (mV) |", "| Dip (mV) |", "0 load-step tables"),
    ("|---|---|---|---|---|---|\n", "", "no rule under it"),
    ("| tt | 0.1 to 5 | 0.1 | 226 |", "| tt | 0.1 to 5 | 0 | 226 |", "edge 0 us"),
])
def test_garbled_loadstep_record_fails(tmp_path, old, new, reason):
    path = tmp_path / "model_loadstep.md"
    assert old in RECORD
    path.write_text(RECORD.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_loadstep_record(path)


def test_missing_loadstep_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_loadstep_record(tmp_path / "model_loadstep.md")


def test_undershoot_needs_every_corner(tmp_path, runs, monkeypatch):
    path = tmp_path / "model_loadstep.md"
    path.write_text(RECORD)
    monkeypatch.setattr(datasheet, "LOADSTEP_RECORD", str(path))
    with pytest.raises(datasheet.DatasheetError, match="no 0.1 to 5 mA step at ff_hot"):
        datasheet.part_undershoot(runs)


def test_undershoot_is_drawn_from_a_record(tmp_path, runs, monkeypatch, capsys):
    path = tmp_path / "model_loadstep.md"
    rows = "".join(f"| {corner} | 0.1 to 5 | {edge} | {depth} | 1 | 1 |\n" for corner in datasheet.CORNERS
                   for edge, depth in ((0.1, 200), (1, 60), (10, 10)))
    path.write_text(RECORD.split("| tt |")[0] + rows)
    monkeypatch.setattr(datasheet, "LOADSTEP_RECORD", str(path))
    datasheet.part_undershoot(runs)
    assert (tmp_path / "figures" / "undershoot.png").read_bytes()[:4] == b"\x89PNG"
    assert "60 mV at 1 us" in capsys.readouterr().out


# SUPPLY REJECTION


def write_rejection(path, frequency):
    ratio = 1e-3 * (1 + 1j * frequency / 1e5)
    path.write_text("".join(f" {f:.6e} {r.real:.6e} {r.imag:.6e}\n" for f, r in zip(frequency, ratio)))


def test_rejection_over_the_whole_band_is_read(tmp_path):
    write_rejection(tmp_path / "psrr.txt", np.logspace(1, 8, 141))
    frequency, rejection = datasheet.read_rejection(tmp_path / "psrr.txt")
    assert frequency[-1] == pytest.approx(100e6)
    assert rejection[0] == pytest.approx(60.0, abs=0.01)


def test_rejection_short_of_100_mhz_fails(tmp_path):
    write_rejection(tmp_path / "psrr.txt", np.logspace(1, 7, 121))
    with pytest.raises(datasheet.DatasheetError, match="does not cover"):
        datasheet.read_rejection(tmp_path / "psrr.txt")


# SIGNOFF SIM VERDICTS


def test_a_missed_row_leaves_the_run_drawable():
    log = ("psrr tt vdd=1.8: lowest_db=-4.35\n"
           "row psrr_100k, met on the schematic: 43.7 dB (at least 20) at ss_cold vdd=1.8\n"
           "row psrr_lowest, missed on the schematic: -4.96 dB (at least 0) at ff_hot vdd=1.8\n")
    assert datasheet.missed_rows(log) == ["psrr_lowest"]


def test_a_row_not_measured_stops_the_part():
    log = ("row psrr_lowest, missed on the schematic: -4.96 dB (at least 0) at ff_hot vdd=1.8\n"
           "row model_agreement, not measured: 1 of 1 runs gave no value\n")
    assert datasheet.missed_rows(log) is None
    assert datasheet.missed_rows("model tt: the command of bench model exited with 1\n") is None
