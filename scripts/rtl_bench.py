#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sialdo_ctrl.sv"
BENCHES = [
    ("sialdo_ctrl_tb", "failures"),
    ("sialdo_ctrl_reset_tb", "reset_unknowns"),
]


class BenchError(Exception):
    pass


def final_count(text, name):
    """The count on the log's last line, which a bench prints only after its last check."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the log is empty, no '{name} = N' line")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the last line is not '{name} = N': {lines[-1]!r}")
    return int(match.group(1))


def check_count(text):
    matches = re.findall(r"^checks = (\d+)\s*$", text, re.MULTILINE)
    if len(matches) != 1 or int(matches[0]) == 0:
        raise BenchError("the bench did not report its checks")
    return int(matches[0])


def run_bench(top, work):
    binary = work / f"{top}.vvp"
    compile_log = work / f"{top}.compile.log"
    with open(compile_log, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-o", str(binary), str(RTL), str(ROOT / "rtl" / "tb" / f"{top}.sv")],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile, see {compile_log}")

    run_log = work / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    run_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} ended with status {result.returncode}, see {run_log}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"rtl: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl"))
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, name in BENCHES:
            text = run_bench(top, work)
            figures[name] = final_count(text, name)
            if name == "failures":
                figures["checks"] = check_count(text)
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
