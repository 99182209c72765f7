import argparse
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import gdstk  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sialdo_meas import provenance  # noqa: E402
from sialdo_meas.measure import (  # noqa: E402
    LSB_OUT_V,
    MeasureError,
    TARGET_V,
    crossing_time,
    final_error,
    integrated_noise,
    lowest_rejection,
    read_columns,
    stability,
    tian_loop_gain,
    wrdata_names,
)

CI_CONFIG = "signoff/sialdo.toml"

CORNERS = ("tt", "ss_cold", "ff_hot")
PARTS = ("loadstep", "undershoot", "loopgain", "rejection", "linestep", "short", "startup", "mismatch", "core")
REJECTION_VIN = 1.8
REJECTION_BAND = (10.0, 100e6)
REJECTION_LIMITS = ((1e5, 20.0), (None, 0.0))  # (frequency or the whole band, dB): rows psrr_100k and psrr_lowest
LINE_STEP_LOADS = ("100u", "5m")
LOADSTEP_RECORD = "doc/records/model_loadstep.md"
UNDERSHOOT_STEP = "0.1 to 5"
UNDERSHOOT_LIMIT = (1.0, 150.0)  # (edge in us, mV), the specification's load-step row
ERROR_LIMIT_MV = 6.0  # output error after calibration, the specification's limit
FIGURE_SIZE = (6.0, 3.5)
DPI = 100
CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


class DatasheetError(Exception):
    pass


class Runs:
    def __init__(self, build, figures, jobs=2, samples=30, run=True):
        self.build = ROOT / build
        self.figures = ROOT / figures
        self.jobs = jobs
        self.samples = samples
        self.run = run
        self.commit = tree_commit() if run else None


# RUNS


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tree_commit():
    """Short commit of HEAD, +dirty when a source differs from it. The datasheet's own PNGs are
    left out, so that a rerun on a clean tree stays clean."""
    try:
        return provenance.tree_commit("doc/datasheet/*.png")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def simulate(runs, config, benches, out, corners, samples=0, at=None):
    benches = [benches] if isinstance(benches, str) else list(benches)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(runs.jobs), "--out", shown(out)]
    if at:
        command += ["--at", at]
    print("$ " + " ".join(command), flush=True)
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise DatasheetError(f"can't start signoff: {error}") from None
    if done.returncode != 0:
        missed = missed_rows(log.read_text())
        if missed is None:
            tail = log.read_text().splitlines()[-15:]
            raise DatasheetError(f"signoff sim {' '.join(benches)} ended with exit code {done.returncode} ({log}):\n" + "\n".join(tail))
        print(f"signoff sim {' '.join(benches)}: rows missed, drawn all the same: {', '.join(missed)}", flush=True)
    (out / "commit.txt").write_text(runs.commit + "\n")


ROW_VERDICT = re.compile(r"^row (\S+), (.*)$", re.MULTILINE)


def missed_rows(log):
    """The rows that a failed signoff sim missed, when every row was measured and none failed
    otherwise, since a missed limit still leaves a complete run to draw; None for anything else."""
    verdicts = ROW_VERDICT.findall(log)
    if not verdicts or any(not re.match(r"(met|missed)\b", verdict) for _, verdict in verdicts):
        return None
    missed = [name for name, verdict in verdicts if verdict.startswith("missed")]
    return missed or None


def runs_commit(out):
    path = out / "commit.txt"
    if not path.is_file():
        raise DatasheetError(f"{out} holds no finished run (run without --no-run first)")
    return path.read_text().strip()


def run_folder(out, bench, name):
    folder = out / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so signoff did not run {bench} at {name}")
    return folder


def config_tables(config, key):
    """Entries of one array of tables ([[bench]], [[spec]]) in a configuration and its includes."""
    entries = []
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise DatasheetError(f"{shown(path)} is missing")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        entries += data.get(key, [])
        includes = data.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
    return entries


def config_benches(config):
    return {bench["name"] for bench in config_tables(config, "bench")}


def log_value(path, name):
    """Last 'name = number' value in an ngspice log or a post's output."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eEinfa]+)", path.read_text(), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is {found[-1]}")
    return value


# PLOTTING


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(runs, figure, name, note, tight=True, source="the runs of commit"):
    figure.text(0.005, 0.005, f"Generated by scripts/datasheet.py from {source} {note}.",
                fontsize=6, color="0.4", ha="left", va="bottom")
    if tight:
        figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = runs.figures / name
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette of 128 colours keeps the layout picture under 80 kB, and the curves lose nothing.
    buffer.seek(0)
    with Image.open(buffer) as picture:
        palette = picture.convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE)
        palette.save(path, optimize=True)
    print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def style(axes):
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)


# LOAD STEP, TRANSISTORS AND MODEL


def read_two_columns(path):
    """(time, VOUT) from a file of two whitespace columns."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = read_columns(path, ["time", "vout"])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if np.any(np.diff(data["time"]) < 0):
        raise DatasheetError(f"{path}: time runs backwards")
    return data["time"], data["vout"]


def plot_loadstep(runs, transistor_file, model_file, note, corner="tt"):
    transistor = read_two_columns(transistor_file)
    model = read_two_columns(model_file)
    figure, axes = new_figure()
    axes.plot(transistor[0] * 1e6, transistor[1], color="C0", linewidth=1.2, label="transistors")
    axes.plot(model[0] * 1e6, model[1], color="C3", linewidth=1.0, linestyle="--", label="Verilog-A model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Load step 0.1 to 5 mA and back, 1 us edges, {corner}", fontsize=9)
    axes.legend(fontsize=7)
    style(axes)
    save(runs, figure, "loadstep.png", note)
    for name, (time, vout) in (("transistors", transistor), ("model", model)):
        print(f"loadstep {corner} {name}: lowest VOUT {vout.min():.4f} V, highest {vout.max():.4f} V")


def part_loadstep(runs):
    out = runs.build / "model"
    if "model" not in config_benches(CI_CONFIG):
        raise DatasheetError(f"{CI_CONFIG} has no bench named model yet, so the load step of the model can't be drawn")
    if runs.run:
        simulate(runs, CI_CONFIG, "model", out, ["tt"])
    folder = run_folder(out, "model", "tt")
    plot_loadstep(runs, folder / "transistor_loadstep.txt", folder / "model_loadstep.txt", runs_commit(out) + ", model bench at tt")


# LOOP GAIN


def part_loopgain(runs):
    out = runs.build / "loopgain"
    if runs.run:
        simulate(runs, CI_CONFIG, "loopgain", out, CORNERS)
    figure, (gain_axes, phase_axes) = new_figure(1, 2)
    for corner in CORNERS:
        folder = run_folder(out, "loopgain", corner)
        for load, label, color in (("light", "0.1 mA", "C0"), ("heavy", "5 mA", "C3")):
            frequency, gain = tian_loop_gain(folder / f"loop_{load}")
            margin, crossover, _ = stability(frequency, gain)
            phase = np.degrees(np.unwrap(np.angle(gain)))
            phase -= 360 * np.round(phase[0] / 360)
            line = CORNER_STYLES[corner]
            gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, linestyle=line, linewidth=1,
                               label=f"{label} {corner}, {margin:.0f} deg")
            phase_axes.semilogx(frequency, phase, color=color, linestyle=line, linewidth=1)
            print(f"loopgain {corner} {label}: phase margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    gain_axes.set_ylim(-40, 100)
    gain_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    phase_axes.set_ylim(-270, 0)
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylabel("phase of T (deg)")
    gain_axes.legend(fontsize=5.5, loc="lower left", title="phase margin", title_fontsize=6)
    for axes in (gain_axes, phase_axes):
        style(axes)
    figure.suptitle("Loop gain, Tian injection at the pass gate, loopcore extracted", fontsize=9)
    save(runs, figure, "loopgain.png", runs_commit(out) + ", loopgain bench at " + ", ".join(CORNERS))


# REJECTION AND NOISE


def part_rejection(runs):
    rejection_out = runs.build / "psrr"
    noise_out = runs.build / "noise"
    if runs.run:
        simulate(runs, CI_CONFIG, "psrr", rejection_out, CORNERS, at=f"vdd={REJECTION_VIN}")
        simulate(runs, CI_CONFIG, "noise", noise_out, CORNERS)
    figure, (rejection_axes, noise_axes) = new_figure(1, 2)
    curves = {}
    for corner in CORNERS:
        folder = run_folder(rejection_out, "psrr", f"{corner}_vdd_{REJECTION_VIN}")
        frequency, rejection = read_rejection(folder / "psrr.txt")
        curves[corner] = (frequency, rejection)
        rejection_axes.semilogx(frequency, rejection, color="C0", linestyle=CORNER_STYLES[corner],
                                linewidth=1, label=corner)
        at_100k = np.interp(5, np.log10(frequency), rejection)
        lowest = int(np.argmin(rejection))
        print(f"rejection {corner} at {REJECTION_VIN} V: {rejection[0]:.1f} dB at 10 Hz, {at_100k:.1f} dB at 100 kHz, "
              f"lowest {rejection[lowest]:.1f} dB at {frequency[lowest] / 1e6:.3g} MHz")

        folder = run_folder(noise_out, "noise", corner)
        data = read_columns(folder / "noise.txt", wrdata_names("frequency", ["density"]))
        total = integrated_noise(data["frequency"], data["density"], 10, 1e6)
        noise_axes.loglog(data["frequency"], data["density"] * 1e9, color="C2", linestyle=CORNER_STYLES[corner],
                          linewidth=1, label=f"{corner}, {total * 1e6:.0f} uVrms")
        print(f"noise {corner}: {total * 1e6:.1f} uVrms from 10 Hz to 1 MHz")
    rejection_axes.set_xlim(*REJECTION_BAND)
    rejection_axes.set_xlabel("frequency (Hz)")
    rejection_axes.set_ylabel("supply rejection (dB)")
    rejection_axes.set_title(f"VIN {REJECTION_VIN} V, 5 mA", fontsize=8)
    rejection_axes.legend(fontsize=6)
    noise_axes.set_xlabel("frequency (Hz)")
    noise_axes.set_ylabel("output noise (nV/rtHz)")
    noise_axes.set_title("corner supply, 5 mA", fontsize=8)
    noise_axes.legend(fontsize=6, title="10 Hz to 1 MHz", title_fontsize=6)
    for axes in (rejection_axes, noise_axes):
        style(axes)
    note = f"{runs_commit(rejection_out)}, psrr and noise benches at " + ", ".join(CORNERS)
    if runs_commit(noise_out) != runs_commit(rejection_out):
        note = f"{runs_commit(rejection_out)} (psrr) and {runs_commit(noise_out)} (noise), at " + ", ".join(CORNERS)
    save(runs, figure, "rejection_noise.png", note)
    plot_rejection(runs, curves, f"{runs_commit(rejection_out)}, psrr bench at " + ", ".join(CORNERS) + f" and VIN {REJECTION_VIN} V")


def read_rejection(path):
    """(frequency, rejection in dB) of a psrr.txt, which must cover the whole band."""
    data = read_columns(path, wrdata_names("frequency", ["vout"], True))
    frequency = data["frequency"]
    ratio = data["vout_re"] + 1j * data["vout_im"]
    try:
        lowest_rejection(frequency, ratio, *REJECTION_BAND)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return frequency, -20 * np.log10(np.abs(ratio))


def plot_rejection(runs, curves, note):
    figure, axes = new_figure()
    for corner, (frequency, rejection) in curves.items():
        lowest = int(np.argmin(rejection))
        axes.semilogx(frequency, rejection, color="C0", linestyle=CORNER_STYLES[corner], linewidth=1,
                      label=f"{corner}, lowest {rejection[lowest]:.1f} dB at {frequency[lowest] / 1e6:.2g} MHz")
    axes.axhline(REJECTION_LIMITS[1][1], color="C3", linewidth=0.8, linestyle="--", label="limit over the band, 0 dB")
    at, limit = REJECTION_LIMITS[0]
    axes.plot([at], [limit], marker="^", color="C3", linestyle="none", label=f"limit at 100 kHz, {limit:g} dB")
    axes.set_xlim(*REJECTION_BAND)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"Supply rejection, 5 mA, VIN {REJECTION_VIN} V, loopcore extracted", fontsize=9)
    axes.legend(fontsize=6.5, loc="upper right")
    style(axes)
    save(runs, figure, "rejection.png", note)


# LINE STEP


def part_linestep(runs):
    out = runs.build / "line_step"
    if runs.run:
        simulate(runs, CI_CONFIG, "line_step", out, CORNERS, at="load=" + ",".join(LINE_STEP_LOADS))
    figure, (vout_axes, vin_axes) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 4.2), dpi=DPI, sharex=True,
                                                 height_ratios=(3, 1))
    vin = None
    for corner in CORNERS:
        for load, label, color in zip(LINE_STEP_LOADS, ("0.1 mA", "5 mA"), ("C0", "C3")):
            folder = run_folder(out, "line_step", f"{corner}_load_{load}")
            data = read_columns(folder / "line_step.txt", wrdata_names("time", ["vout", "vin"]))
            rise, fall = log_value(folder / "run.log", "rise_mv"), log_value(folder / "run.log", "fall_mv")
            vout_axes.plot(data["time"] * 1e6, data["vout"], color=color, linestyle=CORNER_STYLES[corner], linewidth=1,
                           label=f"{label} {corner}, {max(rise, fall):.1f} mV")
            vin = data
            print(f"linestep {corner} {label}: VOUT moves {rise:.2f} mV on the rise and {fall:.2f} mV on the fall, "
                  f"from {1e3 * data['vout'].min():.1f} to {1e3 * data['vout'].max():.1f} mV")
    vin_axes.plot(vin["time"] * 1e6, vin["vin"], color="0.25", linewidth=1)
    vout_axes.set_ylabel("VOUT (V)")
    vout_axes.set_title("VIN 1.8 to 3.3 V and back, 5 us edges, loopcore extracted", fontsize=9)
    vout_axes.legend(fontsize=5.5, ncol=2, title="largest excursion", title_fontsize=6)
    vin_axes.set_ylabel("VIN (V)")
    vin_axes.set_xlabel("time (us)")
    vin_axes.set_xlim(0, vin["time"][-1] * 1e6)
    for axes in (vout_axes, vin_axes):
        style(axes)
    save(runs, figure, "line_step.png", runs_commit(out) + ", line_step bench at " + ", ".join(CORNERS)
         + " and loads " + " and ".join(LINE_STEP_LOADS))


# SHORT


def part_short(runs):
    out = runs.build / "short"
    if runs.run:
        simulate(runs, CI_CONFIG, "short", out, CORNERS)
    figure, (vout_axes, current_axes) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 4.2), dpi=DPI, sharex=True,
                                                     height_ratios=(3, 2))
    for corner in CORNERS:
        folder = run_folder(out, "short", corner)
        data = read_columns(folder / "short.txt", wrdata_names("time", ["vout", "current"]))
        limit = log_value(folder / "run.log", "short_ma")
        peak = log_value(folder / "run.log", "release_peak_v")
        recovery = log_value(folder / "run.log", "recover_us")
        microseconds = data["time"] * 1e6
        vout_axes.plot(microseconds, data["vout"], color="C0", linestyle=CORNER_STYLES[corner], linewidth=1,
                       label=f"{corner}, peak {peak:.3f} V, back in {recovery:.1f} us")
        current_axes.plot(microseconds, data["current"] * 1e3, color="C3", linestyle=CORNER_STYLES[corner],
                          linewidth=1, label=f"{corner}, {limit:.1f} mA")
        print(f"short {corner}: {limit:.2f} mA in the short, VOUT peaks at {peak:.4f} V after the release "
              f"and is back within 1% in {recovery:.2f} us")
    vout_axes.set_ylabel("VOUT (V)")
    vout_axes.set_title("1 Ohm across VOUT for 20 us at 1 mA, loopcore extracted", fontsize=9)
    vout_axes.legend(fontsize=6)
    current_axes.set_ylabel("short (mA)")
    current_axes.set_ylim(0, 40)
    current_axes.set_xlabel("time (us)")
    current_axes.legend(fontsize=6, title="mean over the last 10 us", title_fontsize=6)
    current_axes.set_xlim(0, microseconds[-1])
    for axes in (vout_axes, current_axes):
        style(axes)
    save(runs, figure, "short.png", runs_commit(out) + ", short bench at " + ", ".join(CORNERS))


# UNDERSHOOT AGAINST EDGE TIME


RECORD_RUN = re.compile(r"^Run: `([^`]+)` at commit (\S+) on (\d{4}-\d\d-\d\d)\.$", re.MULTILINE)
RECORD_HEAD = ["Corner", "Load (mA)", "Edge (us)", "Undershoot (mV)", "Overshoot (mV)", "Settling (us)"]


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_loadstep_record(path):
    """{corner: {step: [(edge us, undershoot mV), ...]}} and the run line of the model's load-step
    record. A missing table, a changed heading, a short row or a value that is not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing (make records-model)")
    lines = path.read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.startswith("|") and table_cells(line) == RECORD_HEAD]
    if len(heads) != 1:
        raise DatasheetError(f"{shown(path)} holds {len(heads)} load-step tables with the heading {' | '.join(RECORD_HEAD)}")
    first = heads[0] + 1
    if first >= len(lines) or not re.fullmatch(r"\|(-+\|)+", lines[first].replace(" ", "")):
        raise DatasheetError(f"{shown(path)}:{first + 1}: the table's heading has no rule under it")
    table = {}
    for number in range(first + 1, len(lines)):
        line = lines[number]
        if not line.startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(RECORD_HEAD):
            raise DatasheetError(f"{shown(path)}:{number + 1}: {len(cells)} cells where {len(RECORD_HEAD)} were expected")
        corner, step, edge, depth = cells[:4]
        try:
            edge, depth = float(edge), float(depth)
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{number + 1}: not an edge and an undershoot: {line[:60]!r}") from None
        if not (math.isfinite(edge) and math.isfinite(depth) and edge > 0):
            raise DatasheetError(f"{shown(path)}:{number + 1}: edge {edge:g} us, undershoot {depth:g} mV")
        table.setdefault(corner, {}).setdefault(step, []).append((edge, depth))
    if not table:
        raise DatasheetError(f"{shown(path)}: the load-step table has no rows")
    for steps in table.values():
        for step, points in steps.items():
            steps[step] = sorted(points)
    run = RECORD_RUN.search("\n".join(lines))
    return table, {"command": run.group(1), "commit": run.group(2), "date": run.group(3)} if run else None


def record_source(path, run):
    """Footer source of a record: its own run line, or else the commit that last wrote it, which
    must match the file on disk."""
    if run:
        return "the runs of commit", f"{run['commit']}, {shown(path)} ({run['command']}, {run['date']})"
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--", str(path)], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout
        written = subprocess.run(["git", "log", "-1", "--format=%h %ad", "--date=short", "--", str(path)], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit of {shown(path)}: {error}") from None
    if status.strip() or len(written) != 2:
        raise DatasheetError(f"{shown(path)} names no run and differs from every commit")
    return f"{shown(path)} as committed in", f"{written[0]} ({written[1]})"


def part_undershoot(runs):
    table, run = read_loadstep_record(ROOT / LOADSTEP_RECORD)
    source, note = record_source(ROOT / LOADSTEP_RECORD, run)
    missing = [corner for corner in CORNERS if UNDERSHOOT_STEP not in table.get(corner, {})]
    if missing:
        raise DatasheetError(f"{LOADSTEP_RECORD} has no {UNDERSHOOT_STEP} mA step at {', '.join(missing)}")
    figure, axes = new_figure()
    for corner in CORNERS:
        edges, depths = zip(*table[corner][UNDERSHOOT_STEP])
        axes.semilogx(edges, depths, color="C0", linestyle=CORNER_STYLES[corner], marker="o", markersize=3,
                      linewidth=1, label=corner)
        print(f"undershoot {corner}, {UNDERSHOOT_STEP} mA: " + ", ".join(f"{depth:g} mV at {edge:g} us"
                                                                           for edge, depth in zip(edges, depths)))
    edge, limit = UNDERSHOOT_LIMIT
    axes.plot([edge], [limit], marker="v", color="C3", linestyle="none", markersize=6,
              label=f"limit at {edge:g} us edges, {limit:g} mV")
    axes.axvline(edge, color="C3", linewidth=0.6, linestyle=":")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("load edge time (us)")
    axes.set_ylabel("undershoot (mV)")
    axes.set_title(f"Undershoot, {UNDERSHOOT_STEP} mA, Verilog-A model from its operating point", fontsize=9)
    axes.legend(fontsize=7)
    style(axes)
    save(runs, figure, "undershoot.png", note, source=source)


# START-UP


TRIM_NAMES = ["trim4", "trim3", "trim2", "trim1", "trim0"]


def read_startup(folder):
    """(time, VOUT, EN, CAL, READY, trim code, VDDD) of one start-up run."""
    main = read_columns(folder / "startup.txt", wrdata_names("time", ["vout", "en", "cal", "vddd"]))
    codes = read_columns(folder / "startup_codes.txt", wrdata_names("time", ["ready", "strobe"] + TRIM_NAMES))
    if len(main["time"]) != len(codes["time"]) or not np.allclose(main["time"], codes["time"]):
        raise DatasheetError(f"{folder}: startup.txt and startup_codes.txt hold different time points")
    half = 0.5 * float(np.median(main["vddd"]))
    code = sum((codes[name] > half).astype(int) << (4 - bit) for bit, name in enumerate(TRIM_NAMES))
    return main["time"], main["vout"], main["en"], main["cal"], codes["ready"], code, main["vddd"]


def part_startup(runs):
    out = runs.build / "startup"
    if runs.run:
        simulate(runs, CI_CONFIG, "startup", out, ["tt"])
    folder = run_folder(out, "startup", "tt")
    time, vout, enable, cal, ready, code, vddd = read_startup(folder)
    microseconds = time * 1e6
    figure, (vout_axes, logic_axes, code_axes) = plt.subplots(3, 1, figsize=(FIGURE_SIZE[0], 4.2), dpi=DPI, sharex=True,
                                                              height_ratios=(3, 1.5, 1.5))
    vout_axes.plot(microseconds, vout, color="C0", linewidth=1)
    vout_axes.axhspan(0.99 * TARGET_V, 1.01 * TARGET_V, color="C0", alpha=0.15, linewidth=0)
    vout_axes.set_ylabel("VOUT (V)")
    vout_axes.set_title("Start-up at 1 mA, tt", fontsize=9)

    supply = float(np.median(vddd))
    for level, (name, trace) in enumerate((("READY", ready), ("CAL", cal), ("EN", enable))):
        logic_axes.plot(microseconds, trace / supply + 1.5 * level, color="0.25", linewidth=0.9)
    logic_axes.set_yticks([0.5, 2.0, 3.5], ["READY", "CAL", "EN"])
    logic_axes.set_ylim(-0.3, 4.8)

    code_axes.step(microseconds, code, where="post", color="C1", linewidth=1)
    code_axes.set_ylim(-2, 33)
    code_axes.set_yticks([0, 16, 31])
    code_axes.set_ylabel("trim code")
    code_axes.set_xlabel("time (us)")
    code_axes.set_xlim(0, microseconds[-1])
    for axes in (vout_axes, logic_axes, code_axes):
        style(axes)
    logic_axes.grid(False, axis="y")
    save(runs, figure, "startup.png", runs_commit(out) + ", startup bench at tt")
    half = 0.5 * supply
    enable_rise = crossing_time(time, enable, half)
    cal_fall = crossing_time(time, cal, half, rising=False, after=enable_rise)
    ready_rise = crossing_time(time, ready, half, after=enable_rise)
    print(f"startup tt: after EN, CAL falls at {1e6 * (cal_fall - enable_rise):.2f} us and READY rises at "
          f"{1e6 * (ready_rise - enable_rise):.2f} us; final code {code[-1]}, error {1e3 * final_error(time, vout):+.3f} mV; "
          f"the post printed {', '.join(post_figures(folder))}")


def post_figures(folder):
    path = folder / "post.log"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the start-up post did not run")
    return [line.replace(" ", "") for line in path.read_text().splitlines() if re.fullmatch(r"\w+ = \S+", line)]


# ERROR BEFORE AND AFTER TRIM


def part_mismatch(runs):
    samples = runs.samples
    before_out = runs.build / "untrimmed"
    after_out = runs.build / "mismatch"
    if runs.run:
        simulate(runs, CI_CONFIG, "untrimmed", before_out, ["tt"], samples=samples)
        simulate(runs, CI_CONFIG, "startup", after_out, ["tt"], samples=samples)
    before, after, codes = [], [], []
    for sample in range(1, samples + 1):
        folder = run_folder(before_out, "untrimmed", f"tt_sample_{sample}")
        before.append(1e3 * (log_value(folder / "run.log", "vout_mean") - TARGET_V))
        folder = run_folder(after_out, "startup", f"tt_sample_{sample}")
        time, vout, _, _, _, code, _ = read_startup(folder)
        after.append(1e3 * final_error(time, vout))
        codes.append(int(code[-1]))
    before, after = np.array(before), np.array(after)
    rank = np.arange(1, samples + 1)

    figure, axes = new_figure()
    axes.plot(rank, np.sort(before), "o", markersize=3.5, color="C7", label="before trim (code 10000 pinned)")
    axes.plot(rank, np.sort(after), "o", markersize=3.5, color="C0", label="after calibration")
    for limit in (-ERROR_LIMIT_MV, ERROR_LIMIT_MV):
        axes.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("sample, sorted by error")
    axes.set_ylabel("VOUT - 1.2 V at 1 mA (mV)")
    axes.set_title(f"Output error over {samples} mismatch samples at tt", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    note = f"{runs_commit(after_out)}, untrimmed and startup benches, tt samples 1 to {samples}"
    save(runs, figure, "mismatch.png", note)

    worst = int(np.argmax(np.abs(after)))
    print(f"mismatch tt, {samples} samples: after calibration {after.min():+.3f} to {after.max():+.3f} mV "
          f"(worst sample {worst + 1}, sigma {np.std(after, ddof=1):.3f} mV), before trim {before.min():+.3f} to "
          f"{before.max():+.3f} mV (sigma {np.std(before, ddof=1):.3f} mV), codes {min(codes)} to {max(codes)}, "
          f"one code {LSB_OUT_V * 1e3:.2f} mV")


# DRAWN CORE


def part_core(runs):
    picture = ROOT / "doc/loopcore.png"
    gds = ROOT / "build/gds/loopcore.gds"
    if runs.run:
        if not gds.is_file():
            raise DatasheetError(f"{shown(gds)} is missing (make layout)")
        done = subprocess.run([sys.executable, "layout/plot.py"], cwd=ROOT)
        if done.returncode != 0:
            raise DatasheetError(f"layout/plot.py ended with exit code {done.returncode}")
        (runs.build / "core").mkdir(parents=True, exist_ok=True)
        (runs.build / "core" / "commit.txt").write_text(runs.commit + "\n")
    if not picture.is_file():
        raise DatasheetError(f"{shown(picture)} is missing")
    cells = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "loopcore"]
    if not cells:
        raise DatasheetError(f"{shown(gds)} has no top cell loopcore")
    (left, bottom), (right, top) = cells[0].bounding_box()

    image = plt.imread(picture)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(FIGURE_SIZE[0], FIGURE_SIZE[0] * height / width + 0.5), dpi=DPI)
    axes = figure.add_axes((0, 0.06, 1, 0.86))
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    figure.suptitle(f"loopcore as drawn, {right - left:.1f} x {top - bottom:.1f} um", fontsize=9, y=0.98)
    save(runs, figure, "loopcore.png", runs_commit(runs.build / "core") + ", layout/plot.py on build/gds/loopcore.gds",
         tight=False)


# MAIN


PART_FUNCTIONS = {
    "loadstep": part_loadstep,
    "undershoot": part_undershoot,
    "loopgain": part_loopgain,
    "rejection": part_rejection,
    "linestep": part_linestep,
    "short": part_short,
    "startup": part_startup,
    "mismatch": part_mismatch,
    "core": part_core,
}


def parse(argv):
    parser = argparse.ArgumentParser(description="Runs the datasheet's benches and draws its curves.")
    parser.add_argument("--only", default=",".join(PARTS), help="parts, with commas between them: " + ", ".join(PARTS))
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples at tt")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--out", default="build/datasheet", help="folder of the runs")
    parser.add_argument("--figures", default="doc/datasheet", help="folder of the PNGs")
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in --out")
    options = parser.parse_args(argv)
    options.only = [part for part in options.only.split(",") if part]
    unknown = sorted(set(options.only) - set(PARTS))
    if unknown:
        parser.error(f"unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
    if options.samples < 1:
        parser.error("--samples must be at least 1")
    return options


def main(argv=None):
    options = parse(argv)
    try:
        runs = Runs(options.out, options.figures, options.jobs, options.samples, run=not options.no_run)
    except DatasheetError as error:
        print(f"scripts/datasheet.py: {error}", file=sys.stderr)
        return 1

    # A failed part does not stop the others, so that one missing bench leaves the rest drawn.
    failed = []
    for part in options.only:
        print(f"== {part}", flush=True)
        try:
            PART_FUNCTIONS[part](runs)
        except (DatasheetError, MeasureError) as error:
            print(f"scripts/datasheet.py: {part}: {error}", file=sys.stderr, flush=True)
            failed.append(part)
    if failed:
        print(f"scripts/datasheet.py: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
