import numpy as np

from sialdo_meas.fitting import ROOT, FitError, bounded_fit, check, printed, simulate
from sialdo_meas.measure import MeasureError

TRIMDAC_DECK = ROOT / "benches/blocks/trimdac.sp"
TRIM_CODES = 32

BOUND_TRIM_LINE = 0.25  # largest distance of a trim code from the fitted line, in LSB

# PARAMETER BOUNDS
BOUNDS = {
    "trim_lsb": (5e-9, 200e-9),  # A
    "trim_fraction": (0.0, 1.0),  # of a unit
    "trim_offset": (-1e5, 1e5),  # nA, code 0 of the line
    "trim_slope": (1.0, 1e3),  # nA per code
}

# The block bench sweeps the 32 codes with S1A and S1B held at one level. Its per-code
# currents are printed for the line fit, since wrdata writes a constant-plot vector as one row.
TRIM_PRINTS = """let trim_index = 0
while trim_index < 32
  let trim_value = diff[trim_index] * 1e9
  echo "trim_code_$&trim_index = $&trim_value"
  let trim_index = trim_index + 1
end
let diff_cal_na = diff_cal * 1e9
echo "diff_cal_na = $&diff_cal_na"
"""


def trimdac_deck(corner):
    """benches/blocks/trimdac.sp with the corner's models and netlist in place of its includes."""
    lines = []
    for line in TRIMDAC_DECK.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            if not any(kept.startswith(".include") for kept in lines):
                lines += [f".include {corner.header}", f".include {corner.netlist}"]
            continue
        if word == ".endc":
            lines.append(TRIM_PRINTS.rstrip())
        lines.append(line)
    if not any(line.lower().startswith(".endc") for line in lines):
        raise MeasureError(f"{TRIMDAC_DECK} holds no .endc")
    return "\n".join(lines) + "\n"


def trim_line(codes, calibrated):
    """LSB and fraction from the per-code S1B - S1A currents (nA) and the one at 10000 with CAL high.
    A code moves one unit from S1B to S1A, so the current moves by two units a code."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != TRIM_CODES or not np.all(np.isfinite(codes)):
        raise MeasureError(f"the trim sweep gives {len(codes)} codes where {TRIM_CODES} were expected")
    index = np.arange(TRIM_CODES)
    step = (codes[-1] - codes[0]) / (TRIM_CODES - 1)
    if step <= 0:
        raise FitError("the trim current falls with the code")
    start = {"trim_offset": codes[0], "trim_slope": step}
    line, r = bounded_fit("trim line", lambda p: (p["trim_offset"] + p["trim_slope"] * index - codes) / step,
                          start, BOUNDS, BOUND_TRIM_LINE)
    lsb = line["trim_slope"] / 2
    check("trim codes from their line, LSB", float(np.max(np.abs(r))) * step / lsb, BOUND_TRIM_LINE)
    fraction = (codes[16] - calibrated) / (2 * lsb)
    return 1e-9 * lsb, fraction


def fit_trim(corner):
    values = simulate(corner, "trimdac", trimdac_deck(corner))
    codes = [printed(values, f"trim_code_{code}") for code in range(TRIM_CODES)]
    lsb, fraction = trim_line(codes, printed(values, "diff_cal_na"))
    return {"trim_lsb": lsb, "trim_fraction": fraction}
