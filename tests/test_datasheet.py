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
