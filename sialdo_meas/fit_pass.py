import math

import numpy as np

from sialdo_meas.fitting import (
    LOAD_HEAVY,
    LOAD_LIGHT,
    bounded_fit,
    check,
    complex_columns,
    simulate,
    thermal_voltage,
)
from sialdo_meas.measure import MeasureError, read_columns, wrdata_names

# RESIDUAL BOUNDS
BOUND_PASS_CURRENT = 0.10  # largest |ln(model/transistor)| of the pass current, 20 uA to 10 mA
BOUND_PASS_CAP = 0.10  # largest relative change of a gate capacitance over 0.1 to 10 MHz
BOUND_CGD_SPREAD = 0.30  # Cgd at 0.1 and 5 mA from their mean

# PARAMETER BOUNDS
BOUNDS = {
    "beta": (1e-3, 1.0),  # A/V2
    "vth": (0.2, 1.2),  # V
    "nslope": (1.0, 2.5),
    "lambda": (1e-3, 0.5),  # 1/V
    "cgs_light": (0.1e-12, 20e-12),
    "cgs_heavy": (0.1e-12, 20e-12),
    "cgd": (10e-15, 5e-12),
    "i_light": (LOAD_LIGHT, LOAD_LIGHT + 0.1e-3),
    "i_heavy": (LOAD_HEAVY, LOAD_HEAVY + 0.1e-3),
    "rtop": (5e3, 200e3),
    "rbottom": (5e3, 200e3),
    "cout": (70e-12, 140e-12),
}


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def pmos_current(vsg, vsd, beta, vth, nslope, lam, ut):
    """The model's pass law, as in model/sialdo.va."""
    vp = (vsg - vth) / (2 * nslope * ut)
    forward = softplus(vp)
    reverse = softplus(vp - vsd / (2 * ut))
    return 2 * nslope * beta * ut**2 * (forward**2 - reverse**2) * (1 + lam * np.sqrt(vsd**2 + 1e-4))


def vsg_at(current, fit):
    """VSG of a saturated pass current, the inverse of the law as in model/sialdo.va."""
    scale = 2 * fit["nslope"] * fit["ut"]
    return fit["vth"] + scale * math.log(math.expm1(math.sqrt(current / (2 * fit["nslope"] * fit["beta"] * fit["ut"] ** 2))))


def pass_gm(fit, vsg, vdd):
    law = (fit["beta"], fit["vth"], fit["nslope"], fit["lambda"], fit["ut"])
    step = 1e-4
    return (pmos_current(vsg + step, vdd - 1.2, *law) - pmos_current(vsg - step, vdd - 1.2, *law)) / (2 * step)


# CURRENT AGAINST VSG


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
        model = pmos_current(vsg[used], vsd[used], p["beta"], p["vth"], p["nslope"], p["lambda"], ut)
        return np.log(model / current[used])

    start = {"beta": 0.05, "vth": 0.6, "nslope": 1.4, "lambda": 0.02}
    law, r = bounded_fit("pass current", residual, start, BOUNDS, BOUND_PASS_CURRENT)
    check("pass current, largest", float(np.max(np.abs(r))), BOUND_PASS_CURRENT)
    divider_current = 1.2 / total
    pass_light = LOAD_LIGHT + divider_current
    pass_heavy = LOAD_HEAVY + divider_current
    nominal = current[points:]
    return {
        **law,
        "rtop": total * (1 - ratio),
        "rbottom": total * ratio,
        "i_light": pass_light,
        "i_heavy": pass_heavy,
        "vsg_light": float(np.interp(pass_light, nominal, vsg[points:])),
        "vsg_heavy": float(np.interp(pass_heavy, nominal, vsg[points:])),
    }


# GATE AND OUTPUT CAPACITANCE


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
