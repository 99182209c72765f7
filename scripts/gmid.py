"""gm/ID tables of the kit's sg13_hv MOS from ngspice DC sweeps, and the plot of them in doc/."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LENGTHS_UM = (0.45, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
DRAIN_V = 0.9
STEP_V = 0.005


def deck(device, length_um, top_v, models):
    polarity = -1 if device.endswith("pmos") else 1
    return f"""* gm/ID sweep of {device}
.include {models}
.temp 27
VD d 0 {polarity * DRAIN_V}
VG g 0 0
XM d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1 as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * (WIDTH_UM + 0.34)}u pd={2 * (WIDTH_UM + 0.34)}u
.control
dc VG 0 {polarity * top_v} {polarity * STEP_V}
wrdata sweep.txt {'-' if polarity > 0 else ''}i(VD)
.endc
.end
"""


def sweep(device, length_um, top_v, models):
    """(gate-source magnitude in V, drain current magnitude in A) of one device length."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, length_um, top_v, models))
        environment = os.environ | {"SPICE_USERINIT_DIR": str(ROOT / "sim")}
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
        table = Path(folder, "sweep.txt")
        if done.returncode != 0 or not table.exists() or "Error" in done.stdout + done.stderr:
            raise RuntimeError(f"ngspice failed on {device} l={length_um}u:\n{done.stdout[-2000:]}")
        data = np.loadtxt(table)
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def table(device, length_um, top_v, models):
    """Rows of gate voltage, current, gm, gm/ID and ID/W for one length."""
    gate, current = sweep(device, length_um, top_v, models)
    gm = np.gradient(current, gate)
    rows = []
    for volts, amps, transconductance in zip(gate, current, gm):
        if amps > 1e-12:
            rows.append((volts, amps, transconductance, transconductance / amps, amps / (WIDTH_UM * 1e-6)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"), help="folder for the CSV tables")
    parser.add_argument("--models", default=str(ROOT / "build" / "models_tt.spice"), help="model header")
    parser.add_argument("--plot", default="", help="PNG of gm/ID against current density")
    parser.add_argument("--top", type=float, default=2.0, help="highest gate-source voltage")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    curves = {}
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for length in LENGTHS_UM:
            rows = table(device, length, arguments.top, Path(arguments.models).resolve())
            curves[device, length] = rows
            with open(out / f"{device}_l{length:g}u.csv", "w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(["vgs_v", "id_a", "gm_s", "gm_id_per_v", "id_w_a_per_m"])
                writer.writerows(rows)
    if arguments.plot:
        plot(curves, Path(arguments.plot))
    return 0


def plot(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, device in zip(axes, ("sg13_hv_nmos", "sg13_hv_pmos")):
        for length in LENGTHS_UM:
            rows = np.array(curves[device, length])
            axis.semilogx(rows[:, 4], rows[:, 3], label=f"L = {length:g} um")
        axis.set_title(f"{device}, |VDS| = {DRAIN_V} V, 27 C")
        axis.set_xlabel("ID/W (A/m)")
        axis.set_xlim(1e-4, 1e2)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
