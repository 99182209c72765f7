import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from sialdo_meas.measure import MeasureError, read_columns, wrdata_names

ROOT = Path(__file__).resolve().parent.parent

LOAD_LIGHT = 0.1e-3
LOAD_HEAVY = 5e-3
LOADS = {"light": LOAD_LIGHT, "heavy": LOAD_HEAVY}

# A parameter that moves the rms residual by less than this for a factor of two (or a tenth of
# its range, for a parameter that may be zero or negative) has no effect on the fitted response.
NIL_EFFECT = 1e-4

# A fitted value closer to a bound than this share of its range (log range for a positive
# parameter) is taken as held by the bound.
AT_BOUND = 1e-3


class FitError(MeasureError):
    """A fit whose residual is larger than its bound, or whose parameter sits on a bound."""


class SimulationError(MeasureError):
    """An ngspice run that failed or left a message of failure."""


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = cls(
                folder=folder,
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
            )
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set; run this under signoff") from None
        for path in (corner.folder, corner.header, corner.netlist):
            if not path.exists():
                raise MeasureError(f"{path} is missing")
        return corner

    def head(self, title, transistors=True):
        lines = [f"* {title}", f".include {self.header}"]
        if transistors:
            lines.append(f".include {self.netlist}")
        return "\n".join(lines) + "\n"


# NGSPICE

FAILURES = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such vector|source stepping failed|transient op|could not find|unknown (model|subckt)",
    re.IGNORECASE | re.MULTILINE,
)
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def simulate(corner, name, deck, outputs=()):
    """Run one deck in the corner's folder. Returns the log's 'name = value' lines as a dict."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    begun = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    print(f"{name}.sp: {time.monotonic() - begun:.1f} s", file=sys.stderr)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    found = FAILURES.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise SimulationError(f"{name}.sp: {reason} (see {name}.log)")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise SimulationError(f"{name}.sp wrote no {output}")
    return {key.lower(): float(value) for key, value in PRINTED.findall(log)}


def printed(values, name):
    if name not in values:
        raise SimulationError(f"the log holds no value of {name}")
    return values[name]


def complex_columns(path, vectors):
    table = read_columns(path, wrdata_names("frequency", vectors, True))
    return table["frequency"], {name: table[name + "_re"] + 1j * table[name + "_im"] for name in vectors}


def thermal_voltage(corner):
    return 1.380649e-23 * (corner.temp + 273.15) / 1.602176634e-19


# RESIDUALS


def check(name, value, bound):
    print(f"fit {name}: residual {value:.4g}, bound {bound:g}", file=sys.stderr)
    if not math.isfinite(value) or value > bound:
        raise FitError(f"{name}: residual {value:.4g} is above its bound {bound:g}")


def log_error(model, measured):
    """Complex log error: the real part is the log of the magnitude ratio, the imaginary the phase in rad."""
    ratio = np.atleast_1d(np.log(np.asarray(model, dtype=complex) / np.asarray(measured, dtype=complex)))
    return np.concatenate([ratio.real, (ratio.imag + np.pi) % (2 * np.pi) - np.pi])


# BOUNDED FIT


def positive(bounds):
    return bounds[0] > 0


def inside(name, value, bounds):
    """Raise FitError unless value lies strictly inside bounds, clear of either end."""
    low, high = bounds
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    if positive(bounds) and value > 0:
        share = min(math.log(value / low), math.log(high / value)) / math.log(high / low)
    else:
        share = min(value - low, high - value) / (high - low)
    if share < AT_BOUND:
        raise FitError(f"{name} = {value:.4g} is at or beyond its bound [{low:g}, {high:g}]")


def bounded_fit(title, residual, start, bounds, bound):
    """Fit the parameters named in start to make residual(values) small, within bounds.

    residual takes a dict of values. Positive parameters are fitted on a log scale. The fit fails
    when its rms residual is above bound, when a parameter ends on a bound, or when a parameter
    has no effect on the residual. Returns the values and the residual vector."""
    names = list(start)
    for name in names:
        low, high = bounds[name]
        if not low < start[name] < high:
            raise FitError(f"{title}: the start of {name}, {start[name]:.4g}, is outside [{low:g}, {high:g}]")
    logs = [positive(bounds[name]) for name in names]

    def unpack(x):
        return {name: math.exp(value) if log else value for name, value, log in zip(names, x, logs)}

    def pack(values):
        return np.array([math.log(values[name]) if log else values[name] for name, log in zip(names, logs)])

    low = pack({name: bounds[name][0] for name in names})
    high = pack({name: bounds[name][1] for name in names})
    scale = np.where(logs, 1.0, high - low)
    result = scipy.optimize.least_squares(lambda x: residual(unpack(x)), pack(start), bounds=(low, high),
                                          x_scale=scale, method="trf", xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                          max_nfev=2000 * len(names))
    if result.status <= 0:
        raise FitError(f"{title}: the fit did not converge ({result.message})")
    values = unpack(result.x)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    check(title, rms, bound)
    for name in names:
        spread = effect(residual, values, name, bounds[name], rms)
        print(f"fit {title}: {name} = {values[name]:.4g} in [{bounds[name][0]:g}, {bounds[name][1]:g}], "
              f"effect {spread:.3g}", file=sys.stderr)
        inside(f"{title}: {name}", values[name], bounds[name])
        if spread < NIL_EFFECT:
            raise FitError(f"{title}: {name} has no effect on the fitted response; fix it instead")
    return values, result.fun


def effect(residual, values, name, bounds, rms):
    """The largest change of the rms residual when one parameter is doubled or halved (a tenth of
    its range either way, for a parameter that may be zero or negative)."""
    changes = []
    for move in (+1, -1):
        moved = dict(values)
        if positive(bounds):
            moved[name] = values[name] * 2.0**move
        else:
            moved[name] = values[name] + move * 0.1 * (bounds[1] - bounds[0])
        changes.append(abs(float(np.sqrt(np.mean(residual(moved) ** 2))) - rms))
    return max(changes)


# LOOP CORE FIXTURE
# loopcore with the bias block, enabled and regulating, trim at 10000. Every control comes
# through 1 kOhm from VIN or VSS, as from the level shifters.

SUPPLIES = """VIN vin 0 {vdd}
VBSUP bsup 0 {vdd}
VHIGH hi_src 0 {vdd}
VLOW lo_src 0 0
"""


def loopcore_fixture(tag, inp, inn, gate, vout, vin="vin"):
    s = "_" + tag
    return f"""
IBIAS{s} bsup ibias{s} 1u
CIBIAS{s} ibias{s} 0 1p
REN{s} hi_src en{s} 1k
RCAL{s} lo_src cal{s} 1k
RHOLD{s} lo_src hold{s} 1k
RT4{s} hi_src t4{s} 1k
RTB4{s} lo_src tb4{s} 1k
RTLOW{s} lo_src tlow{s} 1k
RTHIGH{s} hi_src thigh{s} 1k
XBIAS{s} {vin} 0 ibias{s} en{s} cal{s} {gate} nbias{s} pbias{s} nadapt{s} bias
XLOOP{s} {vin} 0 {inp} {inn} {vout} {gate} s1a{s} s1b{s} nbias{s} pbias{s} nadapt{s} cal{s} hold{s} en{s}
+ t4{s} tlow{s} tlow{s} tlow{s} tlow{s} tb4{s} thigh{s} thigh{s} thigh{s} thigh{s} loopcore
"""
