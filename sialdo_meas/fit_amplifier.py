import math

import numpy as np

from sialdo_meas.fit_pass import pass_gm, vsg_at
from sialdo_meas.fitting import (
    LOAD_LIGHT,
    LOADS,
    SUPPLIES,
    FitError,
    bounded_fit,
    check,
    complex_columns,
    inside,
    log_error,
    loopcore_fixture,
    printed,
    simulate,
)
from sialdo_meas.measure import TARGET_V, MeasureError, read_columns, wrdata_names

# RESIDUAL BOUNDS
BOUND_EA = 0.15  # rms complex log error of the amplifier's responses, 10 Hz to 30 MHz
BOUND_SECOND_STAGE = 0.01  # rms of the gm log errors and of the S1B error in 100 mV
BOUND_SUPPLY = 0.2  # rms complex log error of GATE against VIN, 10 Hz to 100 MHz
BOUND_NOISE = 0.25  # relative error of the input noise density at 1 and 10 kHz
BOUND_SLEW_LINE = 0.03  # rms distance of GATE from its fitted line, share of the window
BOUND_CIN = 0.2  # input capacitance at 0.1 mA against 5 mA
BOUND_OFFSET_V = 1e-3  # the model's input offset at 5 mA against the transistors'

# PARAMETER BOUNDS
BOUNDS = {
    "gm1": (20e-6, 2e-3),  # S
    "r1": (50e3, 50e6),
    "c1": (10e-15, 5e-12),
    "s1_level": (0.3, 1.5),  # V
    "fmirror": (1e6, 1e9),
    "cin": (10e-15, 3e-12),
    "itail": (5e-6, 100e-6),  # 30 PBIAS units
    "vos": (-10e-3, 10e-3),
    "vnoise": (2e-9, 200e-9),  # V/rtHz
    "fcorner": (100.0, 10e6),
    "cm": (1e-12, 20e-12),
    "cff": (0.1e-12, 20e-12),  # VIN to S1A
    "rff": (1e3, 500e3),  # in series with cff, 20 kOhm drawn
    "gvss": (0.1e-6, 100e-6),  # GATE to VSS
    "beta2": (1e-4, 0.1),  # A/V2
    "vt2": (0.2, 1.2),
    "i2": (5e-6, 200e-6),  # 40 PBIAS units
    "g2": (0.1e-6, 200e-6),
    "adapt": (0.005, 0.1),  # 6 NADAPT units over 200
    "gm2_light": (1e-6, 10e-3),
    "gm2_heavy": (1e-6, 10e-3),
    "gg_light": (0.1e-6, 1e-3),
    "gg_heavy": (0.1e-6, 1e-3),
}

# The nulling switch does not show in the responses, so rz is held at 1 Ohm.
RZ_OHM = 1.0

EA_BAND = (10.0, 30e6)
SUPPLY_BAND = (10.0, 100e6)
NOISE_POINTS = (100.0, 100e3)
NOISE_CHECKS = (1e3, 10e3)
S1B_SCALE_V = 0.1

SLEW_STEP_V = 0.2  # on VREF, so the first stage is fully steered
SLEW_START_S = 0.2e-6
SLEW_RUN_S = 2e-6  # after the step, so that a slew down to 0.2 V/us still crosses the window
SLEW_WINDOW_V = (0.05, 0.35)  # below GATE's level before the step, inside the pass currents of the loads
SOFTPLUS_V = 0.05  # the second stage's knee in model/sialdo.va


# FIXTURE


def amplifier_fixture(tag, load):
    """The amplifier drives the pass device, and the loop closes at DC only, from VFB to INN through
    a large inductor. VOUT is held by a large capacitor, so the fast path sees no signal. AC enters
    INN through a large capacitor from acs, GATE from the current source IG, or VIN."""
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
    lines = [corner.head("sialdo model fit: error amplifier gain, poles, supply coupling and input noise"),
             SUPPLIES.replace("VIN vin 0 {vdd}", "VIN vin 0 dc {vdd} ac 0"),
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

* INPUT, GATE AND SUPPLY RESPONSES
ac dec 10 10 1g
wrdata ea_ac_input.txt {nodes}
alter vac acmag=0
alter ig_light acmag=1
alter ig_heavy acmag=1
ac dec 10 10 1g
wrdata ea_ac_gate.txt {nodes}
alter ig_light acmag=0
alter ig_heavy acmag=0
alter vin acmag=1
ac dec 10 10 1g
wrdata ea_ac_supply.txt {nodes}
.endc
.end
""")
    return "\n".join(lines)


# RESPONSES


def amplifier_response(p, frequency, load_parameters, cgate, excitation, supply=(0.0, 0.0, 0.0, 0.0)):
    """S1B and GATE of the model's amplifier with VOUT held, for a unit input at INN, a unit
    current into GATE, or a unit step of VIN. supply is cff, the pass device's Cgs, GATE's
    conductance to VSS and rff. cff in series with rff couples VIN into S1B through the mirror,
    and Cgs and the rest of GATE's conductance couple it into GATE."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm1, g1, c1, cm, rz, fmirror = p
    gm2, gg = load_parameters
    cff, cgs, gvss, rff = supply
    gz = 1 / rz
    mirror = 1 / (1 + s / (2 * np.pi * fmirror))
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = g1 + s * c1 + gz
    matrix[:, 0, 1] = -gz
    matrix[:, 1, 0] = -gz
    matrix[:, 1, 1] = gz + s * cm
    matrix[:, 1, 2] = -s * cm
    matrix[:, 2, 0] = gm2
    matrix[:, 2, 1] = -s * cm
    matrix[:, 2, 2] = s * cm + gg + s * cgate
    source = np.zeros((len(s), 3, 1), dtype=complex)
    if excitation == "input":
        source[:, 0, 0] = -gm1 * (0.5 + 0.5 * mirror)
    elif excitation == "gate":
        source[:, 2, 0] = 1.0
    elif excitation == "supply":
        source[:, 0, 0] = -s * cff * mirror / (1 + s * cff * rff)
        source[:, 2, 0] = gg - gvss + s * cgs
    else:
        raise ValueError(f"unknown excitation {excitation}")
    nodes = np.linalg.solve(matrix, source)[:, :, 0]
    return nodes[:, 0], nodes[:, 2]


def shared_parameters(values):
    return [values["gm1"], 1 / values["r1"], values["c1"], values["cm"], RZ_OHM, values["fmirror"]]


# SMALL SIGNAL


def fit_small_signal(frequency, by_input, by_gate, cgate):
    band = (frequency >= EA_BAND[0]) & (frequency <= EA_BAND[1])
    f = frequency[band]

    a1 = abs(by_input["s1b_light"][0])
    mid = np.argmin(np.abs(frequency - 1e5))
    gbw = abs(by_input["gate_light"][mid]) * frequency[mid]
    cm0 = 4e-12
    gm1_0 = 2 * np.pi * gbw * cm0
    start = {"gm1": gm1_0, "r1": a1 / gm1_0, "c1": 0.3e-12, "cm": cm0, "fmirror": 50e6}
    for tag in LOADS:
        gg = 1 / abs(by_gate[f"gate_{tag}"][0])
        a2 = abs(by_input[f"gate_{tag}"][0]) / abs(by_input[f"s1b_{tag}"][0])
        start.update({f"gm2_{tag}": a2 * gg, f"gg_{tag}": gg})

    def residual(values):
        shared = shared_parameters(values)
        parts = []
        for tag in LOADS:
            stage = (values[f"gm2_{tag}"], values[f"gg_{tag}"])
            for excitation, measured in (("input", by_input), ("gate", by_gate)):
                s1, gate = amplifier_response(shared, f, stage, cgate[tag], excitation)
                parts.append(log_error(s1, measured[f"s1b_{tag}"][band]))
                parts.append(log_error(gate, measured[f"gate_{tag}"][band]))
        return np.concatenate(parts)

    values, _ = bounded_fit("amplifier responses", residual, start, BOUNDS, BOUND_EA)
    return values


def sink_conductance(frequency, by_supply, small):
    """GATE's conductance to VSS, from how far GATE falls short of VIN at the lowest frequency,
    where the amplifier's only path from VIN to GATE is its conductance."""
    # Read at 0.1 mA only. At 5 mA the replica's channel-length modulation adds a pull-up that
    # grows with VIN, which the model does not have, and GATE can even rise above VIN's step
    # (1.02 at ss_cold).
    low = int(np.argmin(frequency))
    gvss = small["gg_light"] * (1 - by_supply["gate_light"][low].real)
    inside("gvss", gvss, BOUNDS["gvss"])
    return gvss


def fit_supply(frequency, by_supply, small, cgate, cgs, gvss):
    """cff and rff from GATE's response to VIN, with the rest of the amplifier as fitted."""
    band = (frequency >= SUPPLY_BAND[0]) & (frequency <= SUPPLY_BAND[1])
    f = frequency[band]
    shared = shared_parameters(small)

    def residual(values):
        parts = []
        for tag in LOADS:
            stage = (small[f"gm2_{tag}"], small[f"gg_{tag}"])
            supply = (values["cff"], cgs[tag], gvss, values["rff"])
            _, gate = amplifier_response(shared, f, stage, cgate[tag], "supply", supply)
            parts.append(log_error(gate, by_supply[f"gate_{tag}"][band]))
        return np.concatenate(parts)

    values, _ = bounded_fit("GATE against VIN", residual, {"cff": small["cm"], "rff": 20e3}, BOUNDS, BOUND_SUPPLY)
    return values


# SECOND STAGE
# A square-law NMOS under the pull-up i2 + adapt * Ipass + g2 * (VSG - VSG at i_light). gm2 at
# both loads and S1B at 0.1 mA fix beta2, i2 and vt2. S1B at 5 mA is held by the offset check.


def second_stage_level(current, beta2, vt2):
    """S1B at which the model's second stage sinks current, with its softplus knee."""
    overdrive = np.sqrt(2 * current / beta2)
    return vt2 + SOFTPLUS_V * np.log(np.expm1(overdrive / SOFTPLUS_V))


def fit_second_stage(gm2, s1b, rest):
    def residual(values):
        current = {tag: values["i2"] + rest[tag] for tag in LOADS}
        parts = [math.log(math.sqrt(2 * values["beta2"] * current[tag]) / gm2[tag]) for tag in LOADS]
        parts.append((second_stage_level(current["light"], values["beta2"], values["vt2"]) - s1b["light"]) / S1B_SCALE_V)
        return np.array(parts)

    current = 0.5 * gm2["light"] ** 2 / 2.5e-3
    start = {"beta2": 2.5e-3, "i2": min(max(current - rest["light"], 20e-6), 100e-6), "vt2": 0.6}
    values, _ = bounded_fit("second stage", residual, start, BOUNDS, BOUND_SECOND_STAGE)
    return values


def fit_ea(corner, fit):
    values = simulate(corner, "ea", ea_deck(corner), ["ea_noise.txt", "ea_ac_input.txt", "ea_ac_gate.txt",
                                                       "ea_ac_supply.txt"])
    op = {key[: -len("_op")]: value for key, value in values.items() if key.endswith("_op")}
    vectors = [f"{net}_{tag}" for tag in LOADS for net in ("gate", "s1b", "input")]
    frequency, by_input = complex_columns(corner.folder / "ea_ac_input.txt", vectors)
    _, by_gate = complex_columns(corner.folder / "ea_ac_gate.txt", vectors)
    _, by_supply = complex_columns(corner.folder / "ea_ac_supply.txt", vectors)
    for tag in LOADS:
        if abs(printed(op, f"vout_{tag}") - TARGET_V) > 0.02 * TARGET_V:
            raise MeasureError(f"the amplifier bench at {tag} load regulates VOUT to {printed(op, f'vout_{tag}'):.4f} V")
    cgate = {tag: fit[f"cgg_{tag}"] for tag in LOADS}
    cgs = {tag: fit[f"cgs_{tag}"] for tag in LOADS}

    small = fit_small_signal(frequency, by_input, by_gate, cgate)
    result = {name: small[name] for name in ("gm1", "r1", "c1", "cm", "fmirror")}

    # SUPPLY COUPLING
    gvss = sink_conductance(frequency, by_supply, small)
    result["gvss"] = gvss
    result.update(fit_supply(frequency, by_supply, small, cgate, cgs, gvss))

    # INPUT CAPACITANCE
    # The current into INN over 1 to 10 MHz, where the amplifier's loop gain no longer counts.
    wide = (frequency >= 1e6) & (frequency <= 10e6)
    cin = {tag: float(np.median(np.abs(by_input[f"input_{tag}"][wide].imag) / (2 * np.pi * frequency[wide]))) for tag in LOADS}
    check("input capacitance at 0.1 and 5 mA", abs(cin["light"] / cin["heavy"] - 1), BOUND_CIN)
    result["cin"] = 0.5 * (cin["light"] + cin["heavy"])

    # SECOND STAGE
    # The gate conductance is g2 plus the adaptive share of the replica's gm plus gvss, and gvss
    # also takes its share of the pull-up's current at GATE's level.
    gm_replica = {tag: pass_gm(fit, fit[f"vsg_{tag}"], corner.vdd) for tag in LOADS}
    gg = {tag: small[f"gg_{tag}"] for tag in LOADS}
    adapt = (gg["heavy"] - gg["light"]) / (gm_replica["heavy"] - gm_replica["light"])
    g2 = gg["light"] - adapt * gm_replica["light"] - gvss
    vsg_light = vsg_at(fit["i_light"], fit)
    rest = {tag: adapt * fit[f"i_{tag}"] + g2 * (vsg_at(fit[f"i_{tag}"], fit) - vsg_light)
            - gvss * (corner.vdd - vsg_at(fit[f"i_{tag}"], fit)) for tag in LOADS}
    stage = fit_second_stage({tag: small[f"gm2_{tag}"] for tag in LOADS},
                             {tag: op[f"s1b_{tag}"] for tag in LOADS}, rest)
    result.update({**stage, "g2": g2, "adapt": adapt, "s1_level": op["s1a_light"]})

    # OFFSET
    # At DC the pair carries (S1B - S1A)/r1, which needs V(INP) - V(INN) + vos = that over gm1.
    gain1 = small["gm1"] * small["r1"]
    measured = {tag: op[f"inn_{tag}"] - op[f"inp_{tag}"] for tag in LOADS}
    s1b_model = {tag: second_stage_level(stage["i2"] + rest[tag], stage["beta2"], stage["vt2"]) for tag in LOADS}
    vos = measured["light"] + (s1b_model["light"] - op["s1a_light"]) / gain1
    heavy_model = vos - (s1b_model["heavy"] - op["s1a_light"]) / gain1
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
    result.update({"vnoise": math.sqrt(white), "fcorner": corner_frequency})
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
