import math

import numpy as np

from sialdo_meas.fitting import (
    SUPPLIES,
    bounded_fit,
    complex_columns,
    inside,
    loopcore_fixture,
    log_error,
    simulate,
)
from sialdo_meas.measure import read_columns, wrdata_names

# RESIDUAL BOUNDS
BOUND_FAST_AC = 0.10  # rms complex log error of the fast path's responses, 1 kHz to 30 MHz
BOUND_FAST_LARGE = 0.05  # rms error of the fast path's large-signal current, share of its peak

# PARAMETER BOUNDS
BOUNDS = {
    "cc": (1e-12, 20e-12),  # one 4 pF coupling
    "cn": (10e-15, 5e-12),
    "rhp": (10e3, 10e6),  # rhigh at 300 kOhm
    "gmf": (10e-6, 10e-3),
    "fpole": (1e6, 2e9),
    "gvout": (1e-9, 200e-6),  # the limit's cascode bias, 1 uA from VOUT
    "vexp_source": (0.05, 5.0),  # V
    "ilim_sink": (10e-6, 200e-6),  # five times the 8 uA PBIAS copy less the source half's 20 uA, near 40 uA
    "ilim_source": (50e-6, 10e-3),  # no hard limit, 1.4 mA at tt for the 1.2 V step
}

FAST_BAND = (1e3, 30e6)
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
    """The model's fast-path current for a lagged, high-passed droop x (positive pushes GATE up).
    A droop (x below 0) cuts the sense arrays' subthreshold current as exp(x / n Ut), so the sink
    approaches its bound as 1 - exp; a rise drives the class AB source under a tanh limit."""
    gmf, vexp_source, ilim_sink, ilim_source = p
    sink = ilim_sink * np.expm1(gmf * np.minimum(x, 0.0) / ilim_sink)
    drive = gmf * np.maximum(x, 0.0) * (1 + (x / vexp_source) ** 2)
    source = ilim_source * np.tanh(drive / ilim_source)
    return np.where(x < 0, sink, source)


def fast_responses(p, s):
    """GATE's current per volt at VOUT, and VOUT's admittance, of the model's fast path. The
    admittance also holds gvout, the conductance of the current limit's cascode bias, which draws
    1 uA from VOUT. The model leaves gvout out, since it is tiny beside the pass device's output
    conductance, and it is fitted here only so that it does not bend cc, cn and rhp."""
    node = 1 / p["rhp"] + s * (p["cc"] + p["cn"])
    highpass = s * p["cc"] / node
    gate = -p["gmf"] * highpass / (1 + s / (2 * np.pi * p["fpole"]))
    return gate, s * p["cc"] * (1 / p["rhp"] + s * p["cn"]) / node + p["gvout"]


def fit_fast(corner, fit):
    simulate(corner, "fast", fast_deck(corner, fit["vsg_light"]), ["fast_ac.txt", "fast_tran.txt"])
    frequency, runs = complex_columns(corner.folder / "fast_ac.txt", ["gate", "vout"])
    band = (frequency >= FAST_BAND[0]) & (frequency <= FAST_BAND[1])
    s = 2j * np.pi * frequency[band]
    transfer = runs["gate"][band]  # current from the holding source into GATE, per volt at VOUT
    admittance = -runs["vout"][band]  # current into VOUT

    # SMALL SIGNAL
    low = np.argmin(np.abs(frequency - 1e3))
    cc0 = abs((-runs["vout"][low]).imag) / (2 * np.pi * frequency[low])
    g0 = max(abs((-runs["vout"][low]).real), 1e-6)
    plateau = np.argmin(np.abs(frequency - 3e6))
    start = {"cc": cc0, "cn": 0.1 * cc0, "rhp": 2e5, "gmf": abs(runs["gate"][plateau]), "fpole": 50e6, "gvout": g0}

    def residual(p):
        gate, vout = fast_responses(p, s)
        return np.concatenate([log_error(gate, transfer), log_error(vout, admittance)])

    small, _ = bounded_fit("fast path responses", residual, start, BOUNDS, BOUND_FAST_AC)

    # LARGE SIGNAL
    data = read_columns(corner.folder / "fast_tran.txt", wrdata_names("time", ["gate", "vout"], False))
    grid = np.arange(0, data["time"][-1], 0.5e-9)
    vout = np.interp(grid, data["time"], data["vout"])
    current = -(np.interp(grid, data["time"], data["gate"]) - data["gate"][0])
    cc, cn = small["cc"], small["cn"]
    sensed = cc / (cc + cn) * first_order_steps(grid, vout, (cc + cn) * small["rhp"], "high")
    x = first_order_steps(grid, sensed, 1 / (2 * np.pi * small["fpole"]), "low")
    within = lambda window: (grid >= window[0]) & (grid < window[1])
    # The sink half is bounded, so its limit is the level it holds through the step to VSS, not
    # the peak of 1 to 3 uA that its sense node's recovery adds. The source half has no hard limit,
    # and its peak in the step to the top is taken.
    limits = {"ilim_sink": float(np.median(-current[within(FAST_DEEP["sink"])])),
              "ilim_source": float(np.max(current[within(FAST_DEEP["source"])]))}
    for name, value in limits.items():
        inside(name, value, BOUNDS[name])
    moderate = within(FAST_MODERATE[0]) | within(FAST_MODERATE[1])
    peak = float(np.max(np.abs(current[moderate])))

    def large_residual(p):
        law = [small["gmf"], p["vexp_source"], limits["ilim_sink"], limits["ilim_source"]]
        return (fast_current(x[moderate], law) - current[moderate]) / peak

    expansion, _ = bounded_fit("fast path large signal", large_residual, {"vexp_source": 0.4},
                               BOUNDS, BOUND_FAST_LARGE)
    return {**small, **expansion, **limits}
