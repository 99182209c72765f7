import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import rtl_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_log():
    text = case("rtl_log_clean.txt")
    assert rtl_bench.final_count(text, "failures") == 0
    assert rtl_bench.check_count(text) == 251902


def test_failing_log():
    assert rtl_bench.final_count(case("rtl_log_failing.txt"), "failures") == 1


@pytest.mark.parametrize("name", ["rtl_log_timed_out.txt", "rtl_log_trailing.txt"])
def test_log_not_ending_on_the_count(name):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.final_count(case(name), "failures")


def test_empty_log():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.final_count("", "failures")


def test_missing_simulator_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert rtl_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_compile_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "sialdo_ctrl.sv"
    broken.write_text("module sialdo_ctrl (input logic clk);\n  assign = ;\nendmodule\n")
    monkeypatch.setattr(rtl_bench, "RTL", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert rtl_bench.main() == 1
    assert capsys.readouterr().out == ""
