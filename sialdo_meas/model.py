import math
import sys

import numpy as np
import scipy.optimize

from sialdo_meas.fit_amplifier import BOUNDS as AMPLIFIER_BOUNDS
from sialdo_meas.fit_amplifier import (
    SLEW_RUN_S,
    SLEW_START_S,
    SLEW_STEP_V,
    fit_ea,
    fit_slew_line,
    run_slew,
)
from sialdo_meas.fit_fastpath import BOUNDS as FAST_BOUNDS
from sialdo_meas.fit_fastpath import fit_fast
from sialdo_meas.fit_limit import BOUNDS as LIMIT_BOUNDS
from sialdo_meas.fit_limit import START as LIMIT_START
from sialdo_meas.fit_limit import SHORT_LOAD_A, SHORT_OHM, fit_limit
from sialdo_meas.fit_pass import BOUNDS as PASS_BOUNDS
from sialdo_meas.fit_pass import fit_pass_ac, fit_pass_dc
from sialdo_meas.fit_trim import BOUNDS as TRIM_BOUNDS
from sialdo_meas.fit_trim import fit_trim
from sialdo_meas.fitting import (
    LOAD_HEAVY,
    LOAD_LIGHT,
    LOADS,
    ROOT,
    Corner,
    FitError,
    check,
    complex_columns,
    inside,
    printed,
    simulate,
    thermal_voltage,
)
from sialdo_meas.measure import (
    STEP_BACK_S,
    STEP_RISE_S,
    TARGET_V,
    MeasureError,
    integrated_noise,
    lowest_rejection,
    magnitude_at,
    read_columns,
    regulated_level,
    stability,
    tian_loop_gain,
    undershoot,
    wrdata_names,
)

WRAPPER = ROOT / "model/sialdo.spice"
LOADSTEP_DECK = ROOT / "benches/loadstep.sp"
PSRR_DECK = ROOT / "benches/psrr.sp"
HINTS = ROOT / "benches/regulated_hints.spice"
REJECTION_BAND = (10.0, 100e6)
OPERATING_POINT_MV = 24  # the transistors' VOUT at the rejection bench's operating point
PARENTS = [ROOT / "cells/core.spice", ROOT / "cells/sialdo.spice"]

BOUND_SLEW_MODEL = 0.01  # the model's slew against the transistors', after the tail current is fitted


def parents():
    """core and sialdo without their .include lines, since signoff supplies the leaves."""
    lines = []
    for path in PARENTS:
        lines += [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


# THE MODEL

MODEL_PARAMETERS = (
    "gm1", "r1", "c1", "s1_level", "fmirror", "cff", "rff", "gvss", "cin", "itail", "vos", "vnoise", "fcorner", "cm",
    "beta2", "vt2", "i2", "g2", "adapt",
    "cc", "cn", "rhp", "gmf", "fpole", "vexp_source", "ilim_sink", "ilim_source", "ilim", "glim", "ilim_knee",
    "beta", "vth", "nslope", "lambda", "cgs_light", "cgs_heavy", "cgd", "i_light", "i_heavy",
    "rtop", "rbottom", "cout", "trim_lsb", "trim_fraction",
)

BOUNDS = {**PASS_BOUNDS, **AMPLIFIER_BOUNDS, **FAST_BOUNDS, **TRIM_BOUNDS, **LIMIT_BOUNDS}


def check_bounds(fit):
    """Every parameter of the card inside its physical bounds."""
    missing = [name for name in MODEL_PARAMETERS if name not in BOUNDS]
    if missing:
        raise FitError(f"{', '.join(missing)} has no bounds")
    for name in MODEL_PARAMETERS:
        inside(name, fit[name], BOUNDS[name])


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
    pair's current charges Cm as S1B rises, so the slew is not tail/Cm and the tail is searched."""

    def model_rate(tail):
        fit["itail"] = tail
        (corner.folder / "sialdo_fit.spice").write_text(model_card(fit))
        simulate(corner, "model_slew", model_slew_deck(corner), ["model_slew.txt"])
        return fit_slew_line(corner.folder / "model_slew.txt")[0]

    search = scipy.optimize.root_scalar(lambda tail: model_rate(tail) / rate - 1, method="secant",
                                        x0=rate * fit["cm"], x1=2 * rate * fit["cm"], rtol=1e-4, maxiter=10)
    check("the model's slew", abs(model_rate(search.root) / rate - 1), BOUND_SLEW_MODEL)
    inside("itail", fit["itail"], BOUNDS["itail"])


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


def include_lines(deck, line, corner):
    """A deck's .include of the sialdo cells becomes the corner's models, netlist and parent cells;
    any other .include (the regulated-state hints) keeps its file, by its absolute path."""
    target = line.split()[1]
    if target.endswith("cells/sialdo.spice"):
        return [f".include {corner.header}", f".include {corner.netlist}", ".include parents.spice"]
    return [f".include {(deck.parent / target).resolve()}"]


def transistor_loadstep_deck(corner, gate):
    """benches/loadstep.sp with the corner's models and netlist in place of its include, the
    header's parameters and options in place of its own, and the controls at their final levels.
    The operating point is hinted at the regulated state of benches/regulated_hints.spice, at VFB,
    GATE, S1A and S1B, as in the loop-gain bench. S1B is written too, to show that the regulator is settled."""
    lines = []
    replaced = set()
    for line in loadstep_lines():
        words = line.split()
        word = words[0] if words else ""
        if word.startswith("*") and lines:
            continue
        if word.lower() == ".include":
            lines += include_lines(LOADSTEP_DECK, line, corner)
        elif word.lower() in (".param", ".option"):
            continue
        elif word in CONTROLS:
            lines.append(CONTROLS[word])
            replaced.add(word)
        elif word.lower() == ".control":
            lines += [f".include {HINTS}", f".nodeset v(xdut.vfb)=0.6 v(xdut.gate)={gate:.4f}",
                      ".nodeset v(xdut.s1a)=0.73 v(xdut.s1b)=0.9", line]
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


def model_short_deck(corner):
    return model_head(corner, "sialdo model: pass current in a 1 Ohm short") + f"""
VIN vin 0 {{vdd}}
VREF vref 0 0.6
XDUT vin 0 vref vout sialdo_model
RSHORT vout 0 {SHORT_OHM:g}
ILOAD vout 0 {SHORT_LOAD_A:g}
.control
op
let short_a = v(vout)/{SHORT_OHM:g} + {SHORT_LOAD_A:g}
print short_a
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


def transistor_psrr_deck(corner):
    """benches/psrr.sp with the corner's models and netlist in place of its include, and the
    header's parameters and options in place of its own."""
    lines = []
    for line in PSRR_DECK.read_text().splitlines():
        word = (line.split() or [""])[0].lower()
        if word == ".include":
            lines += include_lines(PSRR_DECK, line, corner)
        elif word in (".param", ".option"):
            continue
        elif word == "wrdata":
            lines.append(line.replace("psrr.txt", "transistor_psrr.txt"))
        else:
            lines.append(line)
    deck = "\n".join(lines) + "\n"
    if "transistor_psrr.txt" not in deck or ".include parents.spice" not in deck:
        raise MeasureError(f"{PSRR_DECK} lacks its include or its wrdata psrr.txt")
    return deck


def transistor_rejection(corner):
    values = simulate(corner, "transistor_psrr", transistor_psrr_deck(corner), ["transistor_psrr.txt"])
    if printed(values, "vout_op_err_mv") > OPERATING_POINT_MV:
        raise MeasureError("the transistors do not regulate at the rejection bench's operating point")
    frequency, runs = complex_columns(corner.folder / "transistor_psrr.txt", ["vout"])
    return lowest_rejection(frequency, runs["vout"], *REJECTION_BAND)


def model_ac_deck(corner):
    return spectrum_deck(corner, "sialdo model: output noise and supply rejection at 5 mA", LOAD_HEAVY, "model",
                         "dec 20 10 100meg")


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
    fit.update(LIMIT_START)
    fit_tail(corner, fit, rate)
    fit.update(fit_limit(corner, fit))
    check_bounds(fit)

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
    transistor_lowest = transistor_rejection(corner)
    short_model = printed(simulate(corner, "model_short", model_short_deck(corner)), "short_a")

    figure("undershoot_error_pct", 100 * abs(model - transistors) / transistors)
    figure("undershoot_model_mv", 1e3 * model)
    figure("undershoot_transistors_mv", 1e3 * transistors)
    figure("pm_light_deg", margins["light"][0])
    figure("pm_heavy_deg", margins["heavy"][0])
    figure("crossover_light_mhz", margins["light"][1] / 1e6)
    figure("crossover_heavy_mhz", margins["heavy"][1] / 1e6)
    figure("noise_uvrms", 1e6 * integrated_noise(noise["frequency"], noise["density"], 10, 1e6))
    figure("psrr_100k_db", -20 * math.log10(magnitude_at(rejection[0], rejection[1]["vout"], 1e5)))
    figure("model_lowest_rejection_db", lowest_rejection(rejection[0], rejection[1]["vout"], *REJECTION_BAND))
    figure("transistor_lowest_rejection_db", transistor_lowest)
    figure("gate_slew_v_per_us", rate / 1e6)
    figure("short_transistors_ma", 1e3 * fit["short_transistors"])
    figure("short_model_ma", 1e3 * short_model)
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
