import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sialdo_meas.measure import (
    STEP_BACK_S,
    STEP_RISE_S,
    TARGET_V,
    MeasureError,
    integrated_noise,
    magnitude_at,
    read_columns,
    regulated_level,
    stability,
    tian_loop_gain,
    undershoot,
    wrdata_names,
)

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "model/sialdo.spice"
LOADSTEP_DECK = ROOT / "benches/loadstep.sp"
TRIMDAC_DECK = ROOT / "benches/blocks/trimdac.sp"
PARENTS = [ROOT / "cells/core.spice", ROOT / "cells/sialdo.spice"]

LOAD_LIGHT = 0.1e-3
LOAD_HEAVY = 5e-3
LOADS = {"light": LOAD_LIGHT, "heavy": LOAD_HEAVY}

# RESIDUAL BOUNDS
# Each fit stops the bench when its residual is larger than its bound.
BOUND_PASS_CURRENT = 0.10  # largest |ln(model/transistor)| of the pass current, 20 uA to 10 mA
BOUND_PASS_CAP = 0.10  # largest relative change of a gate capacitance over 0.1 to 10 MHz
BOUND_CGD_SPREAD = 0.30  # Cgd at 0.1 and 5 mA from their mean
BOUND_EA = 0.15  # rms complex log error of the amplifier's responses, 10 Hz to 30 MHz
BOUND_FAST_AC = 0.10  # rms complex log error of the fast path's responses, 1 kHz to 30 MHz
BOUND_FAST_LARGE = 0.05  # rms error of the fast path's large-signal current, share of its peak
BOUND_NOISE = 0.25  # relative error of the input noise density at 1 and 10 kHz
BOUND_SLEW_LINE = 0.03  # rms distance of GATE from its fitted line, share of the window
BOUND_SLEW_MODEL = 0.01  # the model's slew against the transistors', after the tail current is fitted
BOUND_CIN = 0.2  # input capacitance at 0.1 mA against 5 mA
BOUND_OFFSET_V = 1e-3  # the model's input offset at 5 mA against the transistors'
BOUND_TRIM_LINE = 0.25  # largest distance of a trim code from the fitted line, in LSB

EA_BAND = (10.0, 30e6)
FAST_BAND = (1e3, 30e6)
NOISE_POINTS = (100.0, 100e3)
NOISE_CHECKS = (1e3, 10e3)

SLEW_STEP_V = 0.2  # on VREF, so the first stage is fully steered
SLEW_START_S = 0.2e-6
SLEW_RUN_S = 2e-6  # after the step, so that a slew down to 0.2 V/us still crosses the window
SLEW_WINDOW_V = (0.05, 0.35)  # below GATE's level before the step, inside the pass currents of the loads


class FitError(MeasureError):
    """A fit whose residual is larger than its bound."""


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


def parents():
    """core and sialdo without their .include lines, since signoff supplies the leaves."""
    lines = []
    for path in PARENTS:
        lines += [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


# LEAST SQUARES


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + change
            trial_r = residual(trial)
            trial_cost = trial_r @ trial_r
            if np.isfinite(trial_cost) and trial_cost < cost:
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x, r
        finished = cost - trial_cost < 1e-12 * cost
        x, r, cost = trial, trial_r, trial_cost
        if finished:
            break
    return x, r


def check(name, value, bound):
    print(f"fit {name}: residual {value:.4g}, bound {bound:g}", file=sys.stderr)
    if not math.isfinite(value) or value > bound:
        raise FitError(f"{name}: residual {value:.4g} is above its bound {bound:g}")


def log_error(model, measured):
    """Complex log error: the real part is the log of the magnitude ratio, the imaginary the phase in rad."""
    ratio = np.atleast_1d(np.log(np.asarray(model, dtype=complex) / np.asarray(measured, dtype=complex)))
    return np.concatenate([ratio.real, (ratio.imag + np.pi) % (2 * np.pi) - np.pi])


# PASS DEVICE


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def thermal_voltage(corner):
    return 1.380649e-23 * (corner.temp + 273.15) / 1.602176634e-19


def pmos_current(vsg, vsd, beta, vth, nslope, lam, ut):
    """The model's pass law, as in model/sialdo.va."""
    vp = (vsg - vth) / (2 * nslope * ut)
    forward = softplus(vp)
    reverse = softplus(vp - vsd / (2 * ut))
    return 2 * nslope * beta * ut**2 * (forward**2 - reverse**2) * (1 + lam * np.sqrt(vsd**2 + 1e-4))


def pass_dc_deck(corner):
    return corner.head("sialdo model fit: pass device current against VSG, divider ratio") + """
VIN vin 0 {vdd}
VSG vin gate dc 0.8
VOUT vout 0 dc 1.2
XPASS vin 0 gate vout vfb passfb
.control
save i(vin) i(vout) v(vfb)
dc vsg 0.2 1.5 0.005 vout 1.05 1.2 0.15
wrdata pass_dc.txt -i(vin) i(vout) v(vfb)
.endc
.end
"""


def fit_pass_dc(corner):
    simulate(corner, "pass_dc", pass_dc_deck(corner), ["pass_dc.txt"])
    table = read_columns(corner.folder / "pass_dc.txt", wrdata_names("vsg", ["ipass", "iout", "vfb"]))
    points = int(round((1.5 - 0.2) / 0.005)) + 1
    if len(table["vsg"]) != 2 * points:
        raise MeasureError(f"pass_dc.txt holds {len(table['vsg'])} rows where {2 * points} were expected")
    vsg, current = table["vsg"], table["ipass"]
    vsd = corner.vdd - np.repeat([1.05, 1.2], points)
    ut = thermal_voltage(corner)

    # DIVIDER
    # With VSG at 0.2 V the pass device is off, so the VOUT source carries the divider alone.
    total = 1.2 / -table["iout"][points]
    ratio = table["vfb"][points] / 1.2
    ratio_low = table["vfb"][0] / 1.05
    check("divider ratio at 1.05 and 1.2 V", abs(ratio_low / ratio - 1), 1e-3)

    # LAW
    used = (current > 20e-6) & (current < 10e-3)
    if used.sum() < 40:
        raise MeasureError("the pass sweep holds too few points between 20 uA and 10 mA")

    def residual(p):
        beta, vth, nslope, lam = math.exp(p[0]), p[1], p[2], p[3]
        return np.log(pmos_current(vsg[used], vsd[used], beta, vth, nslope, lam, ut) / current[used])

    p, r = least_squares(residual, [math.log(0.05), 0.6, 1.4, 0.02])
    check("pass current", float(np.max(np.abs(r))), BOUND_PASS_CURRENT)
    law = {"beta": math.exp(p[0]), "vth": p[1], "nslope": p[2], "lambda": p[3]}
    divider_current = 1.2 / total
    pass_light = LOAD_LIGHT + divider_current
    pass_heavy = LOAD_HEAVY + divider_current
    nominal = current[points:]
    vsg_light = float(np.interp(pass_light, nominal, vsg[points:]))
    vsg_heavy = float(np.interp(pass_heavy, nominal, vsg[points:]))
    return {
        **law,
        "rtop": total * (1 - ratio),
        "rbottom": total * ratio,
        "i_light": pass_light,
        "i_heavy": pass_heavy,
        "vsg_light": vsg_light,
        "vsg_heavy": vsg_heavy,
    }


def pass_ac_deck(corner, fit):
    copies = {"light": fit["vsg_light"], "heavy": fit["vsg_heavy"], "off": 0.0}
    lines = [corner.head("sialdo model fit: pass device gate and output capacitance"), "VIN vin 0 {vdd}"]
    for name, vsg in copies.items():
        lines += [
            f"VSG_{name} vin gate_{name} dc {vsg:.6f} ac 1",
            f"VOUT_{name} vout_{name} 0 dc 1.2 ac 0",
            f"XPASS_{name} vin 0 gate_{name} vout_{name} vfb_{name} passfb",
        ]
    currents = " ".join(f"i(vsg_{name}) i(vout_{name})" for name in copies)
    alter_off = "\n".join(f"alter vsg_{name} acmag=0" for name in copies)
    alter_on = "\n".join(f"alter vout_{name} acmag=1" for name in copies)
    lines.append(f"""
.control
save {currents}
ac dec 10 100k 10meg
wrdata pass_ac_gate.txt {currents}
{alter_off}
{alter_on}
ac dec 10 100k 10meg
wrdata pass_ac_out.txt {currents}
.endc
.end
""")
    return "\n".join(lines)


def fit_pass_ac(corner, fit):
    simulate(corner, "pass_ac", pass_ac_deck(corner, fit), ["pass_ac_gate.txt", "pass_ac_out.txt"])
    vectors = [f"{kind}_{name}" for name in ("light", "heavy", "off") for kind in ("gate", "out")]
    frequency, gate_run = complex_columns(corner.folder / "pass_ac_gate.txt", vectors)
    _, out_run = complex_columns(corner.folder / "pass_ac_out.txt", vectors)
    omega = 2 * np.pi * frequency

    def capacitance(values, name):
        # The source's current flows from VIN into the gate; the gate moves by -1 against VIN.
        c = np.abs(values.imag) / omega
        check(f"{name} flat over 0.1 to 10 MHz", float(np.max(np.abs(c / np.median(c) - 1))), BOUND_PASS_CAP)
        return float(np.median(c))

    cgg = {name: capacitance(gate_run[f"gate_{name}"], f"Cgg at {name}") for name in ("light", "heavy")}
    cgd = {name: capacitance(out_run[f"gate_{name}"], f"Cgd at {name}") for name in ("light", "heavy", "off")}
    cgd_mean = 0.5 * (cgd["light"] + cgd["heavy"])
    check("Cgd spread over the loads", abs(cgd["light"] - cgd["heavy"]) / (2 * cgd_mean), BOUND_CGD_SPREAD)
    out_total = capacitance(out_run["out_off"], "VOUT capacitance")
    return {
        "cgs_light": cgg["light"] - cgd_mean,
        "cgs_heavy": cgg["heavy"] - cgd_mean,
        "cgd": cgd_mean,
        "cout": out_total - cgd["off"],
        "cgg_light": cgg["light"],
        "cgg_heavy": cgg["heavy"],
    }


def pass_gm(fit, vsg, vdd):
    ut = fit["ut"]
    law = (fit["beta"], fit["vth"], fit["nslope"], fit["lambda"], ut)
    step = 1e-4
    return (pmos_current(vsg + step, vdd - 1.2, *law) - pmos_current(vsg - step, vdd - 1.2, *law)) / (2 * step)


# LOOP CORE FIXTURE
# loopcore with the bias block, enabled and regulating, trim at 10000. Every control comes
# through 1 kOhm from VIN or VSS, as from the level shifters.


def loopcore_fixture(tag, inp, inn, gate, vout):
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
XBIAS{s} vin 0 ibias{s} en{s} cal{s} {gate} nbias{s} pbias{s} nadapt{s} bias
XLOOP{s} vin 0 {inp} {inn} {vout} {gate} s1a{s} s1b{s} nbias{s} pbias{s} nadapt{s} cal{s} hold{s} en{s}
+ t4{s} tlow{s} tlow{s} tlow{s} tlow{s} tb4{s} thigh{s} thigh{s} thigh{s} thigh{s} loopcore
"""


SUPPLIES = """VIN vin 0 {vdd}
VBSUP bsup 0 {vdd}
VHIGH hi_src 0 {vdd}
VLOW lo_src 0 0
"""


def amplifier_fixture(tag, load):
    """The amplifier drives the pass device, and the loop closes at DC only, from VFB to INN through
    a large inductor. VOUT is held by a large capacitor, so the fast path sees no signal. AC enters
    INN through a large capacitor from acs, or GATE from the current source IG."""
    s = "_" + tag
    return loopcore_fixture(tag, f"inp{s}", f"inn{s}", f"gate{s}", f"vout{s}") + f"""RREF{s} vref_src inp{s} 1k noisy=0
CINP{s} inp{s} 0 10f
LFB{s} vfb{s} inn{s} 1e3
VPROBE{s} acs acin{s} 0
CAC{s} acin{s} inn{s} 1
IG{s} 0 gate{s} dc 0 ac 0
XCWG{s} gate{s} 0 cparasitic c=100f
XPASS{s} vin 0 gate{s} vout{s} vfb{s} passfb
CHOLD{s} vout{s} 0 1
ILOAD{s} vout{s} 0 {load:g}
.nodeset v(vout{s})=1.2 v(vfb{s})=0.6 v(inn{s})=0.6
"""


def op_lines(tags):
    prints = []
    for tag in tags:
        for net in ("gate", "s1a", "s1b", "vout", "inp", "inn"):
            prints.append(f"let {net}_{tag}_op = v({net}_{tag})")
            prints.append(f"print {net}_{tag}_op")
    return "\n".join(prints)


def ea_deck(corner):
    lines = [corner.head("sialdo model fit: error amplifier gain, poles and input noise"), SUPPLIES,
             "VREF vref_src 0 0.6", "VAC acs 0 dc 0 ac 1"]
    for tag, load in LOADS.items():
        lines.append(amplifier_fixture(tag, load))
    nodes = " ".join(f"v(gate_{tag}) v(s1b_{tag}) i(vprobe_{tag})" for tag in LOADS)
    lines.append(f"""
.control
* NOISE
noise v(gate_light) vac dec 10 10 1meg
setplot noise1
wrdata ea_noise.txt inoise_spectrum
setplot const

save {nodes} v(s1a_light) v(s1a_heavy) v(vout_light) v(vout_heavy) v(inp_light) v(inp_heavy) v(inn_light) v(inn_heavy)
op
{op_lines(LOADS)}

* INPUT AND GATE RESPONSES
ac dec 10 10 1g
wrdata ea_ac_input.txt {nodes}
alter vac acmag=0
alter ig_light acmag=1
alter ig_heavy acmag=1
ac dec 10 10 1g
wrdata ea_ac_gate.txt {nodes}
.endc
.end
""")
    return "\n".join(lines)


def amplifier_response(p, frequency, load_parameters, cgate, excitation):
    """S1B and GATE of the model's amplifier with VOUT held, for a unit input at INN or a unit
    current into GATE."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm1, g1, c1, cm, rz, c2, fmirror = p
    gm2, gg = load_parameters
    gz = 1 / rz
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = g1 + s * c1 + gz
    matrix[:, 0, 1] = -gz
    matrix[:, 1, 0] = -gz
    matrix[:, 1, 1] = gz + s * cm
    matrix[:, 1, 2] = -s * cm
    matrix[:, 2, 0] = gm2
    matrix[:, 2, 1] = -s * cm
    matrix[:, 2, 2] = s * cm + gg + s * (c2 + cgate)
    source = np.zeros((len(s), 3, 1), dtype=complex)
    if excitation == "input":
        source[:, 0, 0] = -gm1 * (0.5 + 0.5 / (1 + s / (2 * np.pi * fmirror)))
    else:
        source[:, 2, 0] = 1.0
    nodes = np.linalg.solve(matrix, source)[:, :, 0]
    return nodes[:, 0], nodes[:, 2]


def fit_ea(corner, fit):
    values = simulate(corner, "ea", ea_deck(corner), ["ea_noise.txt", "ea_ac_input.txt", "ea_ac_gate.txt"])
    op = {key[: -len("_op")]: value for key, value in values.items() if key.endswith("_op")}
    vectors = [f"{net}_{tag}" for tag in LOADS for net in ("gate", "s1b", "input")]
    frequency, by_input = complex_columns(corner.folder / "ea_ac_input.txt", vectors)
    _, by_gate = complex_columns(corner.folder / "ea_ac_gate.txt", vectors)
    for tag in LOADS:
        error = abs(printed(op, f"vout_{tag}") - TARGET_V)
        if error > 0.02 * TARGET_V:
            raise MeasureError(f"the amplifier bench at {tag} load regulates VOUT to {printed(op, f'vout_{tag}'):.4f} V")
    band = (frequency >= EA_BAND[0]) & (frequency <= EA_BAND[1])
    f = frequency[band]
    cgate = {tag: fit[f"cgg_{tag}"] for tag in LOADS}

    # START
    a1 = abs(by_input["s1b_light"][0])
    mid = np.argmin(np.abs(frequency - 1e5))
    gbw = abs(by_input["gate_light"][mid]) * frequency[mid]
    cm0 = 4e-12
    gm1_0 = 2 * np.pi * gbw * cm0
    start = [gm1_0, gm1_0 / a1, 0.3e-12, cm0, 1.5e3, 0.3e-12, 50e6]
    for tag in LOADS:
        gg = 1 / abs(by_gate[f"gate_{tag}"][0])
        a2 = abs(by_input[f"gate_{tag}"][0]) / abs(by_input[f"s1b_{tag}"][0])
        start += [a2 * gg, gg]

    # rz is kept above 1 Ohm, where the fit would otherwise run it to zero
    def unpack(q):
        p = np.exp(np.clip(q, -80, 80))
        p[4] += 1.0
        return p[:7], {tag: p[7 + 2 * k: 9 + 2 * k] for k, tag in enumerate(LOADS)}

    def residual(q):
        shared, per_load = unpack(q)
        parts = []
        for tag in LOADS:
            for excitation, measured in (("input", by_input), ("gate", by_gate)):
                s1, gate = amplifier_response(shared, f, per_load[tag], cgate[tag], excitation)
                parts.append(log_error(s1, measured[f"s1b_{tag}"][band]))
                parts.append(log_error(gate, measured[f"gate_{tag}"][band]))
        return np.concatenate(parts)

    q, r = least_squares(residual, np.log(start))
    check("amplifier responses", float(np.sqrt(np.mean(r**2))), BOUND_EA)
    shared, per_load = unpack(q)
    gm1, g1, c1, cm, rz, c2, fmirror = shared
    result = {"gm1": gm1, "r1": 1 / g1, "c1": c1, "cm": cm, "rz": rz, "c2": c2, "fmirror": fmirror}

    # INPUT CAPACITANCE
    # The current into INN over 1 to 10 MHz, where the amplifier's loop gain no longer counts.
    wide = (frequency >= 1e6) & (frequency <= 10e6)
    cin = {tag: float(np.median(np.abs(by_input[f"input_{tag}"][wide].imag) / (2 * np.pi * frequency[wide]))) for tag in LOADS}
    check("input capacitance at 0.1 and 5 mA", abs(cin["light"] / cin["heavy"] - 1), BOUND_CIN)
    result["cin"] = 0.5 * (cin["light"] + cin["heavy"])

    # SECOND STAGE
    # The gate conductance is g2 plus the adaptive share of the replica's gm; the NMOS is
    # square law, so gm2^2 = 2 beta2 I and I balances the pull-up at each load.
    gm_replica = {tag: pass_gm(fit, fit[f"vsg_{tag}"], corner.vdd) for tag in LOADS}
    irep = {tag: fit[f"i_{tag}"] for tag in LOADS}
    gm2 = {tag: per_load[tag][0] for tag in LOADS}
    gg = {tag: per_load[tag][1] for tag in LOADS}
    adapt = (gg["heavy"] - gg["light"]) / (gm_replica["heavy"] - gm_replica["light"])
    g2 = gg["light"] - adapt * gm_replica["light"]
    if adapt < 0 or g2 < 0:
        raise FitError(f"the gate conductances give adapt {adapt:.3g} and g2 {g2:.3g} S, not both positive")
    vsg = {tag: fit[f"vsg_{tag}"] for tag in LOADS}
    pull_up_rest = {tag: adapt * irep[tag] + g2 * vsg[tag] for tag in LOADS}
    beta2 = (gm2["heavy"] ** 2 - gm2["light"] ** 2) / (2 * (pull_up_rest["heavy"] - pull_up_rest["light"]))
    if beta2 <= 0:
        raise FitError("the second stage's gm does not rise with its current")
    i2 = gm2["light"] ** 2 / (2 * beta2) - pull_up_rest["light"]
    vt2 = op["s1b_light"] - gm2["light"] / beta2
    s1b_heavy_model = vt2 + gm2["heavy"] / beta2
    result.update({"beta2": beta2, "vt2": vt2, "i2": i2, "g2": g2, "adapt": adapt, "s1_level": op["s1a_light"]})

    # OFFSET
    # At DC the pair carries (S1B - S1A)/r1, which needs V(INP) - V(INN) + vos = that over gm1.
    gain1 = gm1 / g1
    measured = {tag: op[f"inn_{tag}"] - op[f"inp_{tag}"] for tag in LOADS}
    vos = measured["light"] + (op["s1b_light"] - op["s1a_light"]) / gain1
    heavy_model = vos - (s1b_heavy_model - op["s1a_light"]) / gain1
    check("input offset at 5 mA, V", abs(heavy_model - measured["heavy"]), BOUND_OFFSET_V)
    result["vos"] = vos

    # NOISE
    noise = read_columns(corner.folder / "ea_noise.txt", wrdata_names("frequency", ["density"]))
    density = lambda at: float(10 ** np.interp(np.log10(at), np.log10(noise["frequency"]), np.log10(noise["density"])))
    low, high = NOISE_POINTS
    s_low, s_high = density(low) ** 2, density(high) ** 2
    white = (s_high * high - s_low * low) / (high - low)
    if white <= 0:
        raise FitError("the input noise gives no positive white level")
    corner_frequency = (s_low - white) * low / white
    worst = max(abs(math.sqrt(white * (1 + corner_frequency / at)) / density(at) - 1) for at in NOISE_CHECKS)
    check("input noise at 1 and 10 kHz", worst, BOUND_NOISE)
    result.update({"vnoise": math.sqrt(white), "fcorner": max(corner_frequency, 0.0)})
    return result


# SLEW


def slew_deck(corner):
    """The light-load amplifier bench with VREF stepped up, so that GATE falls as at release."""
    rise = SLEW_START_S + 10e-9
    return "\n".join([
        corner.head("sialdo model fit: GATE slew for a large input step"), SUPPLIES,
        f"VREF vref_src 0 pwl(0 0.6 {SLEW_START_S:g} 0.6 {rise:g} {0.6 + SLEW_STEP_V:g})",
        "VAC acs 0 dc 0",
        amplifier_fixture("light", LOAD_LIGHT),
        f"""
.control
save v(gate_light) v(vout_light)
op
let vout_light_op = v(vout_light)
print vout_light_op
tran 1n {SLEW_START_S + SLEW_RUN_S:g}
wrdata slew.txt v(gate_light)
.endc
.end
"""])


def fit_slew_line(path):
    """Slope of GATE's fall through the window below its level before the step, and the rms
    distance from that line as a share of the window."""
    data = read_columns(path, wrdata_names("time", ["gate"]))
    time, gate = data["time"], data["gate"]
    start = float(np.interp(SLEW_START_S, time, gate))
    top, bottom = start - SLEW_WINDOW_V[0], start - SLEW_WINDOW_V[1]
    inside = (time > SLEW_START_S) & (gate <= top) & (gate >= bottom)
    after = time > SLEW_START_S
    if inside.sum() < 10 or float(np.min(gate[after])) > bottom:
        raise MeasureError("GATE does not fall through the slew window")
    slope, offset = np.polyfit(time[inside], gate[inside], 1)
    spread = float(np.sqrt(np.mean((gate[inside] - (slope * time[inside] + offset)) ** 2)))
    return -slope, spread / (top - bottom)


def run_slew(corner):
    values = simulate(corner, "slew", slew_deck(corner), ["slew.txt"])
    vout = printed(values, "vout_light_op")
    rate, spread = fit_slew_line(corner.folder / "slew.txt")
    check("GATE slew line", spread, BOUND_SLEW_LINE)
    return rate, vout


# FAST PATH


FAST_STEPS = "0 1.2 0.2u 1.2 0.3u 0.9 0.5u 0.9 0.6u 1.2 1.0u 1.2 1.2u 0 1.3u 0 1.5u 1.2 1.9u 1.2 2.0u 1.5 2.2u 1.5 2.3u 1.2"
FAST_MODERATE = ((0, 1.0e-6), (1.8e-6, 2.6e-6))  # the 0.3 V steps, which fit the law
FAST_DEEP = {"sink": (1.0e-6, 1.8e-6), "source": (2.6e-6, 3.6e-6)}  # the steps to the rails, which give the limits
FAST_END_S = 3.6e-6


def fast_deck(corner, vsg):
    """GATE is held at its light-load level and VOUT is driven: small signal, then 0.3 V steps and
    steps to either rail with 100 to 200 ns edges."""
    top = min(2.4, corner.vdd)
    steps = FAST_STEPS + f" 2.7u 1.2 2.9u {top:g} 3.0u {top:g} 3.2u 1.2 {FAST_END_S:g} 1.2"
    return "\n".join([
        corner.head("sialdo model fit: fast path transconductance, high-pass corner and current limit"),
        SUPPLIES, "VREF vref_src 0 0.6",
        loopcore_fixture("fast", "inp_fast", "inn_fast", "gate_fast", "vout_fast"),
        "RINP vref_src inp_fast 1k",
        "RINN vref_src inn_fast 1k",
        f"VSG vin gate_fast dc {vsg:.6f}",
        f"VOUT vout_fast 0 dc 1.2 ac 1 pwl({steps})",
        f"""
.control
save i(vsg) i(vout) v(vout_fast)
ac dec 10 100 1g
wrdata fast_ac.txt i(vsg) i(vout)
tran 1n {FAST_END_S:g}
wrdata fast_tran.txt i(vsg) v(vout_fast)
.endc
.end
"""])


def first_order_steps(time, values, tau, kind):
    """A first-order high-pass or low-pass of a sampled waveform, exact for straight lines between samples."""
    out = np.empty_like(values)
    out[0] = 0.0 if kind == "high" else values[0]
    state = values[0]
    for k in range(1, len(time)):
        h = time[k] - time[k - 1]
        decay = math.exp(-h / tau)
        slope = (values[k] - values[k - 1]) / h
        # low-pass y' = (u - y)/tau with u linear; the high-pass is u minus that
        state = values[k] - slope * tau + (state - values[k - 1] + slope * tau) * decay
        out[k] = values[k] - state if kind == "high" else state
    return out


def fast_current(x, p):
    """The model's fast-path current for a lagged, high-passed droop x (positive pushes GATE up)."""
    gmf, vexp_sink, vexp_source, ilim_sink, ilim_source = p
    sink = x < 0
    drive = gmf * x * (1 + (x / np.where(sink, vexp_sink, vexp_source)) ** 2)
    limit = np.where(sink, ilim_sink, ilim_source)
    return limit * np.tanh(drive / limit)


def fit_fast(corner, fit):
    simulate(corner, "fast", fast_deck(corner, fit["vsg_light"]), ["fast_ac.txt", "fast_tran.txt"])
    frequency, runs = complex_columns(corner.folder / "fast_ac.txt", ["gate", "vout"])
    band = (frequency >= FAST_BAND[0]) & (frequency <= FAST_BAND[1])
    f = frequency[band]
    s = 2j * np.pi * f
    transfer = runs["gate"][band]  # current from the holding source into GATE, per volt at VOUT
    admittance = -runs["vout"][band]  # current into VOUT

    low = np.argmin(np.abs(frequency - 1e3))
    cc0 = abs(-runs["vout"][low]) / (2 * np.pi * frequency[low])
    plateau = np.argmin(np.abs(frequency - 3e6))
    gmf0 = abs(runs["gate"][plateau])

    def model(q):
        cc, cn, rhp, gmf, fpole = np.exp(q)
        node = 1 / rhp + s * (cc + cn)
        highpass = s * cc / node
        return -gmf * highpass / (1 + s / (2 * np.pi * fpole)), s * cc * (1 / rhp + s * cn) / node

    def residual(q):
        gate, vout = model(q)
        return np.concatenate([log_error(gate, transfer), log_error(vout, admittance)])

    q, r = least_squares(residual, np.log([cc0, 0.1 * cc0, 2e5, gmf0, 50e6]))
    check("fast path responses", float(np.sqrt(np.mean(r**2))), BOUND_FAST_AC)
    cc, cn, rhp, gmf, fpole = np.exp(q)

    # LARGE SIGNAL
    data = read_columns(corner.folder / "fast_tran.txt", wrdata_names("time", ["gate", "vout"], False))
    grid = np.arange(0, data["time"][-1], 0.5e-9)
    vout = np.interp(grid, data["time"], data["vout"])
    current = -(np.interp(grid, data["time"], data["gate"]) - data["gate"][0])
    sensed = cc / (cc + cn) * first_order_steps(grid, vout, (cc + cn) * rhp, "high")
    x = first_order_steps(grid, sensed, 1 / (2 * np.pi * fpole), "low")
    within = lambda window: (grid >= window[0]) & (grid < window[1])
    ilim_sink = float(np.max(-current[within(FAST_DEEP["sink"])]))
    ilim_source = float(np.max(current[within(FAST_DEEP["source"])]))
    moderate = within(FAST_MODERATE[0]) | within(FAST_MODERATE[1])
    peak = float(np.max(np.abs(current[moderate])))

    def large_residual(q):
        return (fast_current(x[moderate], [gmf, *np.exp(np.clip(q, -20, 20)), ilim_sink, ilim_source]) - current[moderate]) / peak

    q, r = least_squares(large_residual, np.log([0.4, 0.4]))
    check("fast path large signal", float(np.sqrt(np.mean(r**2))), BOUND_FAST_LARGE)
    vexp_sink, vexp_source = np.exp(q)
    return {"cc": cc, "cn": cn, "rhp": rhp, "gmf": gmf, "fpole": fpole, "vexp_sink": vexp_sink,
            "vexp_source": vexp_source, "ilim_sink": ilim_sink, "ilim_source": ilim_source}


# TRIM DAC
# The block bench sweeps the 32 codes with S1A and S1B held at one level. Its per-code
# currents are printed for the line fit, since wrdata writes a constant-plot vector as one row.

TRIM_CODES = 32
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
    p, r = least_squares(lambda q: q[0] + q[1] * index - codes, [codes[0], (codes[-1] - codes[0]) / (TRIM_CODES - 1)])
    lsb = p[1] / 2
    if lsb <= 0:
        raise FitError("the trim current falls with the code")
    check("trim codes from their line, LSB", float(np.max(np.abs(r))) / lsb, BOUND_TRIM_LINE)
    fraction = (codes[16] - calibrated) / (2 * lsb)
    return 1e-9 * lsb, fraction


def fit_trim(corner):
    values = simulate(corner, "trimdac", trimdac_deck(corner))
    codes = [printed(values, f"trim_code_{code}") for code in range(TRIM_CODES)]
    lsb, fraction = trim_line(codes, printed(values, "diff_cal_na"))
    return {"trim_lsb": lsb, "trim_fraction": fraction}


# THE MODEL

MODEL_PARAMETERS = (
    "gm1", "r1", "c1", "s1_level", "fmirror", "cin", "itail", "vos", "vnoise", "fcorner", "cm", "rz",
    "beta2", "vt2", "i2", "g2", "adapt", "c2",
    "cc", "cn", "rhp", "gmf", "fpole", "vexp_sink", "vexp_source", "ilim_sink", "ilim_source",
    "beta", "vth", "nslope", "lambda", "cgs_light", "cgs_heavy", "cgd", "i_light", "i_heavy",
    "rtop", "rbottom", "cout", "trim_lsb", "trim_fraction",
)


# VDDD, CAL, SSDONE, T4 to T0 and CMP of a model that regulates from the start, as in model/sialdo.spice
REGULATING = "vin 0 vin vin 0 0 0 0 cmp"


def model_card(fit):
    words = " ".join(f"{name}={fit[name]:.8g}" for name in MODEL_PARAMETERS)
    return f".model sialdo_fit sialdo {words}\n.model sialdo_tia sialdo_load\n"


def model_head(corner, title):
    return corner.head(title, transistors=False) + f".include sialdo_fit.spice\n.include {WRAPPER}\n"


def model_slew_deck(corner):
    rise = SLEW_START_S + 10e-9
    return model_head(corner, "sialdo model: GATE slew in the amplifier bench") + f"""
VIN vin 0 {{vdd}}
VREF vref_src 0 pwl(0 0.6 {SLEW_START_S:g} 0.6 {rise:g} {0.6 + SLEW_STEP_V:g})
RREF vref_src inp 1k
CINP inp 0 10f
LFB vfb inn 1e3
VAC acs 0 dc 0
CAC acs inn 1
N1 vin 0 inp inn vout vfb gate gate {REGULATING} sialdo_fit
CHOLD vout 0 1
ILOAD vout 0 {LOAD_LIGHT:g}
.control
save v(gate)
tran 1n {SLEW_START_S + SLEW_RUN_S:g}
wrdata model_slew.txt v(gate)
.endc
.end
"""


def fit_tail(corner, fit, rate):
    """The tail current that gives the model the transistors' slew in the same bench. Part of the
    pair's current charges Cm as S1B rises, so the slew is not tail/Cm and a secant search is used."""

    def model_rate(tail):
        fit["itail"] = tail
        (corner.folder / "sialdo_fit.spice").write_text(model_card(fit))
        simulate(corner, "model_slew", model_slew_deck(corner), ["model_slew.txt"])
        return fit_slew_line(corner.folder / "model_slew.txt")[0]

    tails = [rate * fit["cm"], 2 * rate * fit["cm"]]
    rates = [model_rate(tail) for tail in tails]
    for _ in range(8):
        if abs(rates[-1] / rate - 1) < BOUND_SLEW_MODEL / 2 or rates[-1] == rates[-2]:
            break
        tail = tails[-1] + (rate - rates[-1]) * (tails[-1] - tails[-2]) / (rates[-1] - rates[-2])
        tails.append(max(tail, 0.1 * tails[-1]))
        rates.append(model_rate(tails[-1]))
    check("the model's slew", abs(rates[-1] / rate - 1), BOUND_SLEW_MODEL)


# The load step of benches/loadstep.sp comes 3.8 us after the soft start, while the bias
# filters, the fast path's sense nodes and the amplifier's integrator still settle from the
# start-up, and at ss_cold that deepens the undershoot from 56 to 132 mV. The model starts from
# its operating point, so the transistors' run starts from theirs too, with EN high, CAL low and
# SSDONE high from the outset.
CONTROLS = {"VEN": "VEN en_src 0 {vddd}", "VCAL": "VCAL cal_src 0 0", "VSSDONE": "VSSDONE ss_src 0 {vddd}"}
SETTLED_S1B_V = 2e-3  # S1B's drift over the 10 us before the step


def loadstep_lines():
    lines = LOADSTEP_DECK.read_text().splitlines()
    if not any(line.startswith("VLOAD ") for line in lines):
        raise MeasureError(f"{LOADSTEP_DECK} holds no VLOAD")
    return lines


def loadstep_sources():
    """The supply, reference and load lines of benches/loadstep.sp, for the model's run."""
    wanted = ("VIN ", "VREF ", "RREF ", "CREF ", "VLOAD ")
    lines = [line for line in loadstep_lines() if line.startswith(wanted)]
    if len(lines) != len(wanted):
        raise MeasureError(f"{LOADSTEP_DECK} lacks one of {', '.join(word.strip() for word in wanted)}")
    return "\n".join(lines) + "\n"


def loadstep_run():
    runs = [line for line in loadstep_lines() if line.lower().startswith("tran ")]
    if len(runs) != 1:
        raise MeasureError(f"{LOADSTEP_DECK} holds {len(runs)} tran lines")
    return runs[0]


def transistor_loadstep_deck(corner, gate):
    """benches/loadstep.sp with the corner's models and netlist in place of its include, the
    header's parameters and options in place of its own, and the controls at their final levels.
    The operating point is hinted at VOUT, VFB and GATE. S1B is written too, to show that the
    regulator is settled."""
    lines = []
    replaced = set()
    for line in loadstep_lines():
        words = line.split()
        word = words[0] if words else ""
        if word.startswith("*") and lines:
            continue
        if word.lower() == ".include":
            lines += [f".include {corner.header}", f".include {corner.netlist}", ".include parents.spice"]
        elif word.lower() in (".param", ".option"):
            continue
        elif word in CONTROLS:
            lines.append(CONTROLS[word])
            replaced.add(word)
        elif word.lower() == ".control":
            lines += [f".nodeset v(vout)=1.2 v(xdut.vfb)=0.6 v(xdut.gate)={gate:.4f}", line]
        elif word.lower() == "save":
            lines.append(line + " v(xdut.s1b)")
        elif word.lower() == "wrdata":
            lines += [line.replace("loadstep.txt", "transistor_loadstep.txt"), "wrdata transistor_s1b.txt v(xdut.s1b)"]
        else:
            lines.append(line)
    if replaced != set(CONTROLS):
        raise MeasureError(f"{LOADSTEP_DECK} lacks {', '.join(sorted(set(CONTROLS) - replaced))}")
    return "\n".join(lines) + "\n"


def model_loadstep_deck(corner):
    return model_head(corner, "sialdo model: load step 0.1 to 5 mA and back with 1 us edges") + loadstep_sources() + f"""
XDUT vin 0 vref vout sialdo_model
NLOAD vout 0 iset sialdo_tia
.control
save v(vout)
{loadstep_run()}
wrdata model_loadstep.txt v(vout)
.endc
.end
"""


def model_loop_deck(corner):
    blocks = []
    for tag, load in LOADS.items():
        blocks.append(f"""alter vload dc={load:g}
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
wrdata model_loop_{tag}_v.txt i(vprobe) v(gpass)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata model_loop_{tag}_i.txt i(vprobe) v(gpass)""")
    return model_head(corner, "sialdo model: loop gain by Tian's injection at the pass gate") + loadstep_sources().replace(
        "VLOAD iset 0 pwl", "VLOAD iset 0 dc 100u pwl") + """
N1 vin 0 vref vfb vout vfb gate gpass """ + REGULATING + """ sialdo_fit
VPROBE gpass gate dc 0 ac 1
IPROBE 0 gpass dc 0 ac 0
NLOAD vout 0 iset sialdo_tia
.control
save i(vprobe) v(gpass)
""" + "\n".join(blocks) + "\n.endc\n.end\n"


def spectrum_deck(corner, title, load, tag, sweep):
    """Output noise and supply rejection of the model at one load; sweep is ngspice's 'dec N f1 f2'."""
    return model_head(corner, title) + f"""
VIN vin 0 dc {{vdd}} ac 0
VREF vref_src 0 dc 0.6 ac 0
RREF vref_src vref 1k noisy=0
CREF vref 0 1p
VLOAD iset 0 {load:g}
XDUT vin 0 vref vout sialdo_model
NLOAD vout 0 iset sialdo_tia
.control
op
let vout_op = v(vout)
print vout_op
noise v(vout) vref {sweep} 1
setplot noise1
wrdata {tag}_noise.txt onoise_spectrum
setplot const
alter vin acmag=1
save v(vout)
ac {sweep}
wrdata {tag}_psrr.txt v(vout)
.endc
.end
"""


def model_ac_deck(corner):
    return spectrum_deck(corner, "sialdo model: output noise and supply rejection at 5 mA", LOAD_HEAVY, "model",
                         "dec 20 10 10meg")


def loop_margin(corner, tag):
    margin, crossover, _ = stability(*tian_loop_gain(corner.folder / f"model_loop_{tag}"))
    return margin, crossover


def step_undershoot(path):
    data = read_columns(path, wrdata_names("time", ["vout"]))
    time, vout = data["time"], data["vout"]
    rise, back = STEP_RISE_S, STEP_BACK_S
    before, _ = regulated_level(time, vout, rise - 1e-6, rise, f"{path.name} before the step")
    _, regulated = regulated_level(time, vout, back - 1e-6, back, f"{path.name} at 5 mA")
    if not regulated:
        raise MeasureError(f"{path.name}: VOUT is not regulated at 5 mA")
    return undershoot(time, vout, rise, back, before)


def check_settled(path):
    data = read_columns(path, wrdata_names("time", ["s1b"]))
    rise = STEP_RISE_S
    drift = abs(float(np.interp(rise, data["time"], data["s1b"]) - np.interp(rise - 10e-6, data["time"], data["s1b"])))
    check("S1B's drift before the transistors' step, V", drift, SETTLED_S1B_V)


# ENTRY POINTS


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def bench_blocks(corner):
    rate, vout = run_slew(corner)
    figure("gate_slew_v_per_us", rate / 1e6)
    figure("vout_op_err_mv", 1e3 * abs(vout - TARGET_V))


def bench_model(corner):
    # BLOCK BENCHES AND FITS
    fit = {"ut": thermal_voltage(corner)}
    fit.update(fit_pass_dc(corner))
    fit.update(fit_pass_ac(corner, fit))
    fit.update(fit_ea(corner, fit))
    fit.update(fit_fast(corner, fit))
    fit.update(fit_trim(corner))
    rate, vout = run_slew(corner)
    fit_tail(corner, fit, rate)

    # LOAD STEP
    (corner.folder / "parents.spice").write_text(parents())
    deck = transistor_loadstep_deck(corner, corner.vdd - fit["vsg_light"])
    simulate(corner, "transistor_loadstep", deck, ["transistor_loadstep.txt", "transistor_s1b.txt"])
    check_settled(corner.folder / "transistor_s1b.txt")
    simulate(corner, "model_loadstep", model_loadstep_deck(corner), ["model_loadstep.txt"])
    transistors = step_undershoot(corner.folder / "transistor_loadstep.txt")
    model = step_undershoot(corner.folder / "model_loadstep.txt")
    if transistors <= 0:
        raise MeasureError("the transistors show no undershoot")

    # LOOP, NOISE AND REJECTION
    simulate(corner, "model_loop", model_loop_deck(corner), [f"model_loop_{tag}_{run}.txt" for tag in LOADS for run in "vi"])
    margins = {tag: loop_margin(corner, tag) for tag in LOADS}
    values = simulate(corner, "model_ac", model_ac_deck(corner), ["model_noise.txt", "model_psrr.txt"])
    if abs(printed(values, "vout_op") - TARGET_V) > 0.02 * TARGET_V:
        raise MeasureError("the model does not regulate at 5 mA")
    noise = read_columns(corner.folder / "model_noise.txt", wrdata_names("frequency", ["density"]))
    rejection = complex_columns(corner.folder / "model_psrr.txt", ["vout"])

    figure("undershoot_error_pct", 100 * abs(model - transistors) / transistors)
    figure("undershoot_model_mv", 1e3 * model)
    figure("undershoot_transistors_mv", 1e3 * transistors)
    figure("pm_light_deg", margins["light"][0])
    figure("pm_heavy_deg", margins["heavy"][0])
    figure("crossover_light_mhz", margins["light"][1] / 1e6)
    figure("crossover_heavy_mhz", margins["heavy"][1] / 1e6)
    figure("noise_uvrms", 1e6 * integrated_noise(noise["frequency"], noise["density"], 10, 1e6))
    figure("psrr_100k_db", -20 * math.log10(magnitude_at(rejection[0], rejection[1]["vout"], 1e5)))
    figure("gate_slew_v_per_us", rate / 1e6)
    figure("vout_op_err_mv", 1e3 * abs(vout - TARGET_V))
    for name in MODEL_PARAMETERS:
        figure(name, fit[name])


BENCHES = {"model": bench_model, "blocks": bench_blocks}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m sialdo_meas.model {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        # Overflow on a trial step of a fit is expected; numpy's warning would quote a source
        # line on stderr, which can read like a figure.
        with np.errstate(all="ignore"):
            BENCHES[argv[1]](Corner.from_environment())
    except (MeasureError, np.linalg.LinAlgError) as error:
        print(f"Error: model {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
