import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sialdo_meas import fitting, model
from sialdo_meas.provenance import tree_commit
from sialdo_meas.measure import MeasureError, NotSettled, read_columns, settling_time, wrdata_names

ROOT = fitting.ROOT
OUT = ROOT / "build/records"
RECORDS = ROOT / "doc/records"
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "make records-model"

STEP_PAIRS = ((0.1e-3, 1e-3), (0.1e-3, 5e-3), (1e-3, 5e-3))
STEP_EDGES = (100e-9, 300e-9, 1e-6, 3e-6, 10e-6)
STEP_START_S = 2e-6
SPECTRUM_LOADS = (0.1e-3, 1e-3, 5e-3)
SPECTRUM_POINTS = (1.0, 10.0, 100.0, 1e3, 10e3, 100e3, 1e6, 10e6, 100e6)


# RUN


def run_line(command):
    """The sentence that names a record's run: its command, the commit simulated and the date.
    The records themselves are left out of the dirty check, since the run rewrites them."""
    commit = tree_commit("doc/records")
    return f"Run: `{command}` at commit {commit} on {datetime.date.today().isoformat()}."


# FIT


def fit_corner(corner):
    """Run the model bench through signoff at one corner and return the run folder with its card."""
    out = OUT / f"fit_{corner}"
    command = ["signoff", "sim", "signoff/sialdo.toml", "model", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print(" ".join(command), file=sys.stderr)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec/model" / corner
    card = folder / "sialdo_fit.spice"
    if not card.is_file() or (result.returncode != 0 and not missed_only(result.stdout)):
        raise MeasureError(f"the model bench failed at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    if result.returncode != 0:
        print(f"the model bench missed a row at {corner}, and its fit is recorded all the same", file=sys.stderr)
    return folder


ROW_VERDICT = re.compile(r"^row (\S+), (.*)$", re.MULTILINE)


def missed_only(log):
    """True when a failed signoff sim measured every row and only missed some, since a missed
    model_agreement still leaves a complete fit to record."""
    verdicts = ROW_VERDICT.findall(log)
    return bool(verdicts) and all(re.match(r"(met|missed)\b", verdict) for _, verdict in verdicts) \
        and any(verdict.startswith("missed") for _, verdict in verdicts)


def record_corner(name, fit_folder):
    """A Corner for the model's decks in build/records/NAME, with the fit's card and header."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sialdo_fit.spice").write_text((fit_folder / "sialdo_fit.spice").read_text())
    vdd = {"tt": 2.5, "ss_cold": 1.8, "ff_hot": 3.3}[name]
    temp = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}[name]
    return fitting.Corner(folder, fit_folder / "header.spice", fit_folder / "cells.spice", name, vdd, temp)


def supplies():
    return "\n".join(line for line in model.loadstep_sources().splitlines() if not line.startswith("VLOAD")) + "\n"


# LOAD STEPS


def step_deck(corner, tag, low, high, edge):
    hold = 10e-6 + 3 * edge
    up, back = STEP_START_S, STEP_START_S + edge + hold
    end = back + edge + hold
    points = f"0 {low:g} {up:.9g} {low:g} {up + edge:.9g} {high:g} {back:.9g} {high:g} {back + edge:.9g} {low:g}"
    return model.model_head(corner, f"sialdo model record: load step {tag}") + supplies() + f"""VLOAD iset 0 pwl({points})
XDUT vin 0 vref vout sialdo_model
NLOAD vout 0 iset sialdo_tia
.control
save v(vout)
tran {min(edge / 50, 10e-9):.3g} {end:.9g}
wrdata {tag}.txt v(vout)
.endc
.end
""", up, back, end


def step_figures(path, up, back, end, edge):
    data = read_columns(path, wrdata_names("time", ["vout"]))
    time, vout = data["time"], data["vout"]
    before = float(np.interp(up, time, vout))
    heavy = float(np.interp(back, time, vout))
    after = float(vout[-1])
    rising = (time >= up) & (time <= back)
    falling = time >= back
    try:
        settle = settling_time(time, vout, up, heavy, 0.01 * heavy, stop=back)
    except NotSettled:
        settle = math.nan
    return {
        "undershoot_mv": 1e3 * (before - float(np.min(vout[rising]))),
        "overshoot_mv": 1e3 * (float(np.max(vout[falling])) - after),
        "settle_us": 1e6 * settle,
    }


def record_steps(corners, run):
    rows, failures = [], []
    for name, corner in corners.items():
        for low, high in STEP_PAIRS:
            for edge in STEP_EDGES:
                tag = f"step_{low * 1e3:g}_{high * 1e3:g}ma_{edge * 1e9:g}ns".replace(".", "p")
                deck, up, back, end = step_deck(corner, tag, low, high, edge)
                label = (name, f"{low * 1e3:g} to {high * 1e3:g}", f"{edge * 1e6:g}")
                try:
                    fitting.simulate(corner, tag, deck, [f"{tag}.txt"])
                    rows.append((*label, step_figures(corner.folder / f"{tag}.txt", up, back, end, edge)))
                except MeasureError as error:
                    failures.append((*label, str(error)))
    lines = [
        "# Model load steps",
        "",
        "The fitted Verilog-A model of each corner on load steps between 0.1, 1 and 5 mA with edges from 100 ns to 10 us, "
        "from its operating point, with the TIA load, supplies and source impedances of benches/loadstep.sp. "
        "The undershoot is taken on the step up and the overshoot on the step back, and the settling time is from the "
        "start of the step up until VOUT stays within 1% of its level at the heavier load.",
        "",
        f"Made by `{COMMAND}`, which fits the model at each corner with "
        "`signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.",
        "",
        run,
        "",
        "| Corner | Load (mA) | Edge (us) | Undershoot (mV) | Overshoot (mV) | Settling (us) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, load, edge, figures in rows:
        settle = "not settled" if math.isnan(figures["settle_us"]) else "within 1% throughout" if figures["settle_us"] == 0 else f"{figures['settle_us']:.3g}"
        lines.append(f"| {corner} | {load} | {edge} | {figures['undershoot_mv']:.3g} | {figures['overshoot_mv']:.3g} | {settle} |")
    lines += failure_lines(failures)
    return "\n".join(lines) + "\n", failures


# SPECTRA


def record_spectra(corners, run):
    rows, failures = [], []
    for name, corner in corners.items():
        for load in SPECTRUM_LOADS:
            tag = f"spectrum_{load * 1e3:g}ma".replace(".", "p")
            label = (name, f"{load * 1e3:g}")
            try:
                title = f"sialdo model record: rejection and noise at {load * 1e3:g} mA"
                deck = model.spectrum_deck(corner, title, load, tag, "dec 10 1 100meg")
                fitting.simulate(corner, tag, deck, [f"{tag}_noise.txt", f"{tag}_psrr.txt"])
                noise = read_columns(corner.folder / f"{tag}_noise.txt", wrdata_names("frequency", ["density"]))
                frequency, runs = fitting.complex_columns(corner.folder / f"{tag}_psrr.txt", ["vout"])
                rejection = [-20 * math.log10(float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(np.abs(runs["vout"])))))
                             for at in SPECTRUM_POINTS]
                density = [1e9 * float(10 ** np.interp(np.log10(at), np.log10(noise["frequency"]), np.log10(noise["density"])))
                           for at in SPECTRUM_POINTS]
                rows.append((*label, rejection, density))
            except MeasureError as error:
                failures.append((*label, str(error)))
    heads = " | ".join(frequency_name(at) for at in SPECTRUM_POINTS)
    rule = "|".join("---" for _ in range(len(SPECTRUM_POINTS) + 2))
    lines = [
        "# Model rejection and noise spectra",
        "",
        "The fitted Verilog-A model of each corner at 0.1, 1 and 5 mA, from 1 Hz to 100 MHz at ten points a decade, "
        "with VIN at the corner's own level. Rejection is VIN's ripple over VOUT's. The noise is VOUT's, with the "
        "bench resistors noiseless, and holds the amplifier's input noise and the divider's thermal noise only.",
        "",
        f"Made by `{COMMAND}`, which fits the model at each corner with "
        "`signoff sim signoff/sialdo.toml model --corner C --samples 0 -j 1` on the extracted loop core.",
        "",
        run,
        "",
        "## Supply rejection (dB)",
        "",
        f"| Corner | Load (mA) | {heads} |",
        f"|{rule}|",
    ]
    lines += [f"| {corner} | {load} | " + " | ".join(f"{value:.1f}" for value in rejection) + " |" for corner, load, rejection, _ in rows]
    lines += ["", "## Output noise (nV/rtHz)", "", f"| Corner | Load (mA) | {heads} |", f"|{rule}|"]
    lines += [f"| {corner} | {load} | " + " | ".join(f"{value:.3g}" for value in density) + " |" for corner, load, _, density in rows]
    lines += failure_lines(failures)
    return "\n".join(lines) + "\n", failures


def frequency_name(at):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if at >= scale:
            return f"{at / scale:g} {unit}"
    return f"{at:g} Hz"


def failure_lines(failures):
    if not failures:
        return ["", "Every run finished."]
    lines = ["", "## Failed runs", "", "| Case | Reason |", "|---|---|"]
    lines += [f"| {' '.join(case[:-1])} | {case[-1]} |" for case in failures]
    return lines


def main():
    RECORDS.mkdir(parents=True, exist_ok=True)
    try:
        run = run_line(COMMAND)
        corners = {name: record_corner(name, fit_corner(name)) for name in CORNERS}
    except MeasureError as error:
        print(f"Error: records: {error}", file=sys.stderr)
        return 1
    # signoff's start-up file of the fit runs loads the kit's and the model's OSDI files
    os.environ["SPICE_USERINIT_DIR"] = str(OUT / f"fit_{CORNERS[0]}" / "spice")
    failed = False
    for name, record in (("model_loadstep.md", record_steps), ("model_spectra.md", record_spectra)):
        with np.errstate(all="ignore"):
            text, failures = record(corners, run)
        (RECORDS / name).write_text(text)
        print(f"wrote doc/records/{name}, {len(failures)} failed runs", file=sys.stderr)
        failed |= bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
