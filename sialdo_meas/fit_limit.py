import math

from sialdo_meas.fitting import SUPPLIES, check, loopcore_fixture, printed, simulate
from sialdo_meas.measure import MeasureError

# The limit's replica is 1/200 of the pass device, and its excess over the threshold is mirrored
# twice out of S1B (cells/limit.spice), so S1B loses 2/200 of the pass current above the limit.
LIMIT_GAIN = 2 / 200
LIMIT_KNEE_A = 0.3e-3  # onset of the S1B sink, as pass current
SHORT_OHM = 1.0
SHORT_LOAD_A = 1e-3
BOUND_SHORT_VOUT = 0.05  # VOUT in the fixture's short, so the pass device is saturated

# The slew fit writes the model card before the limit is fitted; at its 0.1 mA the limit is far off.
START = {"ilim": 15e-3, "glim": LIMIT_GAIN, "ilim_knee": LIMIT_KNEE_A}

BOUNDS = {
    "ilim": (5e-3, 40e-3),  # the limit's threshold as pass current, 12 to 25 mA in a short
    "glim": (1e-3, 0.1),
    "ilim_knee": (0.05e-3, 2e-3),
}


# FIXTURE


def limit_deck(corner):
    """The loop core, its bias and the pass device regulating into 1 Ohm, with INN on VFB, so the
    amplifier asks for full current and the limit alone holds the pass current."""
    return "\n".join([
        corner.head("sialdo model fit: pass current in a 1 Ohm short"), SUPPLIES,
        "VREF vref_src 0 0.6",
        loopcore_fixture("short", "inp_short", "vfb_short", "gate_short", "vout_short"),
        f"""RREF_short vref_src inp_short 1k
XPASS_short vin 0 gate_short vout_short vfb_short passfb
RSHORT vout_short 0 {SHORT_OHM:g}
ILOAD_short vout_short 0 {SHORT_LOAD_A:g}
.nodeset v(vout_short)=0.02 v(vfb_short)=0.01 v(gate_short)={{vdd-1.2}}
.control
op
let short_vout = v(vout_short)
let short_a = v(vout_short)/{SHORT_OHM:g} + {SHORT_LOAD_A:g}
print short_vout short_a
.endc
.end
"""])


def fit_limit(corner, fit):
    """The model's threshold from the transistors' current in the short. In a short the first stage
    puts its whole tail into S1B, and the limit's sink must take it, so the pass current stands
    above the threshold by the knee's inverse of itail over glim."""
    values = simulate(corner, "limit", limit_deck(corner))
    vout = printed(values, "short_vout")
    check("VOUT in the limit fixture's short, V", abs(vout), BOUND_SHORT_VOUT)
    short = printed(values, "short_a")
    excess = fit["itail"] / (LIMIT_GAIN * LIMIT_KNEE_A)
    ilim = short - LIMIT_KNEE_A * (excess + math.log(-math.expm1(-excess)))
    if ilim <= 0:
        raise MeasureError(f"the short's {1e3 * short:.2f} mA leaves no threshold below it")
    return {"ilim": ilim, "glim": LIMIT_GAIN, "ilim_knee": LIMIT_KNEE_A, "short_transistors": short}
