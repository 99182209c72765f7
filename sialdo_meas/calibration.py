import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sialdo_meas import fitting, model, records
from sialdo_meas.measure import MeasureError, crossing_time, mean_between, read_columns, wrdata_names

ROOT = fitting.ROOT
OUT = records.OUT / "calibration"
RECORD = records.RECORDS / "model_calibration.md"
COMMAND = "make records-calibration"
CORNER = "tt"
SEQUENCER = ROOT / "build/sialdo_ctrl"

PLANTED_V = tuple(step * 0.25e-3 for step in range(-32, 33))  # -8 to +8 mV
JOBS = 2
LOAD_A = 1e-3
VREF_V = 0.6
EN_RISE_S = 1e-6
RUN_S = 30e-6
MEAN_S = 2e-6  # VOUT is averaged over the run's last 2 us
BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
SAVED = ["vout", "vddd", "ready", "cal", *BITS]
LOGIC_MARGIN = 0.1  # share of VDDD within which a trim bit must sit at a rail


# MODEL CARD

CARD_WORD = re.compile(r"(\w+)=([-+0-9.eE]+)")


def card_values(text):
    """Parameters of the .model sialdo_fit line of a fit card."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".model sialdo_fit ")]
    if len(lines) != 1:
        raise MeasureError(f"the card holds {len(lines)} .model sialdo_fit lines")
    values = {name: float(value) for name, value in CARD_WORD.findall(lines[0])}
    missing = [name for name in model.MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"the card lacks {', '.join(missing)}")
    return values


def planted_card(text):
    """The fit card with the planted offset added to vos, through the deck's vos_planted."""
    card, count = re.subn(r"\bvos=([-+0-9.eE]+)", r"vos={\1+vos_planted}", text)
    if count != 1:
        raise MeasureError(f"the card sets vos {count} times")
    return card


def target_v(values):
    return VREF_V * (values["rtop"] + values["rbottom"]) / values["rbottom"]


def code_step_v(values):
    """One trim code at VOUT: two units over gm1 at the input, times the divider's gain."""
    return 2 * values["trim_lsb"] / values["gm1"] * (values["rtop"] + values["rbottom"]) / values["rbottom"]


def expected_code(values, planted):
    """The code that the sequencer should apply, from the model's own equations. The search ends
    on the last code below the calibrated balance and one code is added, saturating at 31."""
    offset = values["vos"] + planted
    pair = values["itail"] * math.tanh(values["gm1"] * offset / values["itail"])
    balance = 16 + values["trim_fraction"] - pair / (2 * values["trim_lsb"])
    search = 0 if balance <= 0 else min(31, math.ceil(balance) - 1)
    return min(31, search + 1)


# DECK


def tag(planted):
    millivolts = 1e3 * planted
    sign = "m" if millivolts < 0 else "p"
    return f"cal_{sign}{abs(millivolts):.2f}".replace(".", "p")


def calibration_deck(corner, name, planted):
    saved = " ".join(f"v({net})" for net in SAVED)
    return corner.head(f"sialdo model record: calibration with {1e3 * planted:g} mV planted at the input", transistors=False) + f"""\
.include sialdo_cal.spice
.include {model.WRAPPER}
.param vos_planted={planted:.6g}

* SUPPLIES
VIN vin 0 {{vdd}}
VDDD vddd 0 {{vddd}}

* REFERENCE
VREF vref_src 0 {VREF_V:g}
RREF vref_src vref 1k
CREF vref 0 1p

* CLOCK AND ENABLE
VCLK clk_src 0 pulse(0 {{vddd}} 0 1n 1n 49n 100n)
RCLK clk_src clk 50
CCLK clk 0 20f
VEN en_src 0 pwl(0 0 {EN_RISE_S:g} 0 {EN_RISE_S + 1e-9:.9g} {{vddd}})
REN en_src en 1k
CEN en 0 20f

* LOCK-OUT AND POWER GOOD
* The model has no lock-out and no power-good flag, so VGOOD and PGOOD are held at VDDD
* and FAULT and SLEW at ground.
RGOOD vddd vgood 1k
RFAULT fault 0 1k
RPGOOD vddd pgood 1k
RSLEW slew 0 1k

* SEQUENCER
AIN [clk en vgood fault cmp pgood slew] [clk_d en_d vgood_d fault_d cmp_d pgood_d slew_d] sense
.model sense adc_bridge in_low={{0.5*vddd}} in_high={{0.5*vddd}} rise_delay=100p fall_delay=100p
ACTRL [clk_d en_d vgood_d fault_d cmp_d pgood_d slew_d] [ready_d strobe_d cal_d ss_d t4_d t3_d t2_d t1_d t0_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"]
AOUT [ready_d strobe_d cal_d ss_d t4_d t3_d t2_d t1_d t0_d] [ready strobe cal ssdone trim4 trim3 trim2 trim1 trim0] drive
.model drive dac_bridge out_low=0 out_high={{vddd}} t_rise=100p t_fall=100p

* TIA LOAD
VLOAD iset 0 {LOAD_A:g}
NLOAD vout 0 iset sialdo_tia

XDUT vin 0 vddd vref vout cal ssdone trim4 trim3 trim2 trim1 trim0 cmp sialdo_model_cal

.control
save {saved}
tran 20n {RUN_S:g}
wrdata {name}.txt {saved}
.endc
.end
"""


# RESULTS


def calibration_result(path):
    """Final code and VOUT of one run. READY must rise once, after CAL has fallen, and the trim
    bits must sit at a rail and hold from READY to the end."""
    data = read_columns(path, wrdata_names("time", SAVED))
    time = data["time"]
    logic_high = 0.5 * float(np.median(data["vddd"]))
    if data["ready"][-1] <= logic_high:
        raise MeasureError(f"{path.name}: READY is not high at the end of the run")
    ready = crossing_time(time, data["ready"], logic_high)
    if np.any(data["ready"][time > ready] <= logic_high):
        raise MeasureError(f"{path.name}: READY falls after it rose")
    if data["cal"][-1] > logic_high:
        raise MeasureError(f"{path.name}: CAL is high at the end of the run")
    if crossing_time(time, data["cal"], logic_high, rising=False) > ready:
        raise MeasureError(f"{path.name}: CAL is high when READY rises")
    code = 0
    after = time >= ready
    for bit in BITS:
        levels = data[bit][after]
        high = levels[-1] > logic_high
        rail = 2 * logic_high if high else 0.0
        if np.any(np.abs(levels - rail) > LOGIC_MARGIN * 2 * logic_high):
            raise MeasureError(f"{path.name}: {bit} leaves its rail after READY")
        code = 2 * code + int(high)
    vout = mean_between(time, data["vout"], time[-1] - MEAN_S, time[-1])
    return {"code": code, "vout": vout, "ready_us": 1e6 * ready}


def run_one(corner, card, planted):
    name = tag(planted)
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sialdo_cal.spice").write_text(card)
    run = fitting.Corner(folder, corner.header, corner.netlist, corner.name, corner.vdd, corner.temp)
    fitting.simulate(run, name, calibration_deck(run, name, planted), [f"{name}.txt"])
    return calibration_result(folder / f"{name}.txt")


def record(corner, fit_folder, run):
    text = (fit_folder / "sialdo_fit.spice").read_text()
    values = card_values(text)
    card = planted_card(text)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {planted: pool.submit(run_one, corner, card, planted) for planted in PLANTED_V}
    rows, failures = [], []
    step = code_step_v(values)
    target = target_v(values)
    for planted, future in futures.items():
        label = f"{1e3 * planted:+.2f} mV"
        try:
            result = future.result()
        except MeasureError as error:
            failures.append((label, str(error)))
            rows.append((planted, None))
            continue
        rows.append((planted, result))
    return document(values, step, target, rows, failures, run), failures


def document(values, step, target, rows, failures, run):
    lines = [
        "# Model calibration over planted input offsets",
        "",
        f"The fitted Verilog-A model at {CORNER}, calibrated at one enable by the sequencer (build/sialdo_ctrl) in "
        "d_cosim, with the clock, EN, VREF and source impedances of benches/startup.sp and a 1 mA TIA load. "
        "Each run adds the planted offset to the model's fitted vos, so a positive offset raises VOUT before "
        "calibration. The final code is read from the trim lines after READY, and VOUT is averaged over the run's "
        "last 2 us. The residual is VOUT less 0.6 V times the fitted divider's gain (VREF over the fitted ratio), "
        "so it holds the search's quantisation, the gap between the calibrated and the regulated balance and the "
        "finite loop gain. The expected code is worked out from the model's equations alone (the balance with "
        "CAL high, the last code below it, plus one), as a check on the sequencer's run.",
        "",
        f"Made by `{COMMAND}`, which fits the model at {CORNER} with "
        f"`signoff sim signoff/sialdo.toml model --corner {CORNER} --samples 0 -j 1` on the extracted loop core "
        f"and then runs {len(PLANTED_V)} decks, {JOBS} at a time.",
        "",
        run,
        "",
        "| Fitted at tt | Value |",
        "|---|---|",
        f"| Trim LSB (trim_lsb) | {1e9 * values['trim_lsb']:.2f} nA |",
        f"| Fractional unit (trim_fraction) | {values['trim_fraction']:.3f} code |",
        f"| Input offset (vos) | {1e3 * values['vos']:.3f} mV |",
        f"| One code at VOUT | {1e3 * step:.3f} mV |",
        f"| Target (VOUT at zero error) | {target:.5f} V |",
        "",
        "| Planted offset (mV) | Final code | Expected code | Residual (mV) | Residual (codes) | READY (us) |",
        "|---|---|---|---|---|---|",
    ]
    for planted, result in rows:
        expected = expected_code(values, planted)
        if result is None:
            lines.append(f"| {1e3 * planted:+.2f} | failed | {expected} | | | |")
            continue
        residual = result["vout"] - target
        lines.append(f"| {1e3 * planted:+.2f} | {result['code']} | {expected} | {1e3 * residual:+.3f} | "
                     f"{residual / step:+.2f} | {result['ready_us']:.2f} |")
    lines += records.failure_lines(failures)
    return "\n".join(lines) + "\n"


def main():
    if not SEQUENCER.is_file():
        print(f"Error: calibration: {SEQUENCER} is missing; run make rtl", file=sys.stderr)
        return 1
    try:
        run = records.run_line(COMMAND)
        fit_folder = records.fit_corner(CORNER)
        corner = records.record_corner(CORNER, fit_folder)
    except MeasureError as error:
        print(f"Error: calibration: {error}", file=sys.stderr)
        return 1
    # signoff's start-up file of the fit run loads the model's OSDI file
    os.environ["SPICE_USERINIT_DIR"] = str(records.OUT / f"fit_{CORNER}" / "spice")
    with np.errstate(all="ignore"):
        text, failures = record(corner, fit_folder, run)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(text)
    print(f"wrote doc/records/{RECORD.name}, {len(failures)} failed runs", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
