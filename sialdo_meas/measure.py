"""Measurements of the sialdo benches, run as each bench's post over the data that its deck writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The data can't give the figure: a missing file or column, a garbled line, or no crossing."""


class NotSettled(MeasureError):
    """The values are still outside the band when the window ends."""


# READING


def wrdata_names(scale, vectors, complex_values=False):
    """Column names of an ngspice wrdata file: the scale before every vector, and a real and an
    imaginary column for each complex vector. Repeated scale columns get empty names."""
    names = []
    for index, vector in enumerate(vectors):
        names.append(scale if index == 0 else "")
        names += [vector + "_re", vector + "_im"] if complex_values else [vector]
    return names


def read_columns(path, names):
    """Read an ngspice wrdata file into {name: array}, every row with exactly len(names) columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(names):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns where {len(names)} were expected")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    return {name: table[:, index] for index, name in enumerate(names) if name}


def read_raw_scalars(path):
    """Read an ngspice ASCII raw file of one point (the noise2 plot) into {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        first = lines.index("Variables:")
        last = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path} has no Variables or Values section") from None
    names = []
    for number, line in enumerate(lines[first + 1 : last], first + 2):
        match = re.fullmatch(r"\s*(\d+)\s+v\((.*)\)\s+\w+", line)
        if not match or int(match.group(1)) != len(names):
            raise MeasureError(f"{path}:{number}: not a variable line: {line[:60]!r}")
        names.append(match.group(2))
    values = []
    for number, line in enumerate(lines[last + 1 :], last + 2):
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a value: {line[:60]!r}") from None
    if len(values) != len(names) or not names:
        raise MeasureError(f"{path}: {len(values)} values for {len(names)} variables")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    return dict(zip(names, values))


# LOOP GAIN


def tian_return_ratio(current_v, voltage_v, current_i, voltage_i):
    """Loop gain T from Tian's two injections at one break.

    The probe is a voltage source from the loaded side x to the driving side y, with a current source
    into x. The first run drives the voltage source (current_v through it, voltage_v at x), the second
    the current source (current_i, voltage_i). T is positive at DC for a negative-feedback loop.
    """
    a1, b1, a2, b2 = (np.asarray(value, dtype=complex) for value in (current_v, voltage_v, current_i, voltage_i))
    return -1 / (1 - 1 / (2 * (a1 * b2 - b1 * a2) + b1 + a2))


def tian_loop_gain(prefix):
    """Frequency and loop gain from the voltage and current injections that a bench wrote to
    PREFIX_v.txt and PREFIX_i.txt, each holding i(vprobe) and the probe's voltage."""
    names = wrdata_names("frequency", ["current", "voltage"], True)
    first, second = (read_columns(f"{prefix}_{drive}.txt", names) for drive in ("v", "i"))
    frequency = first["frequency"]
    if len(frequency) != len(second["frequency"]) or not np.allclose(frequency, second["frequency"]):
        raise MeasureError(f"{Path(prefix).name}: the two injections were swept over different frequencies")
    runs = [table[name + "_re"] + 1j * table[name + "_im"] for table in (first, second) for name in ("current", "voltage")]
    return frequency, tian_return_ratio(*runs)


def stability(frequency, loop_gain):
    """(phase margin in degrees, crossover in Hz, gain margin in dB, or nan where the phase never reaches -180).

    Phase is unwrapped from the lowest frequency. The crossover is the last fall of |T| through one,
    interpolated on a log frequency axis.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) != len(loop_gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs rising frequencies with one value each")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if not len(falls):
        raise MeasureError("|T| never falls through one in the swept band")
    index = falls[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log10(frequency)
    crossover = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    gain_margin = math.nan
    if len(below):
        where = below[0]
        part = (phase[where] + 180) / (phase[where] - phase[where + 1])
        gain_margin = -(magnitude[where] + part * (magnitude[where + 1] - magnitude[where]))
    return margin, crossover, gain_margin


def magnitude_at(frequency, values, at):
    """|values| at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the swept band")
    return 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(np.abs(values)))


def lowest_rejection(frequency, values, low, high):
    """The least supply rejection (dB, -20 log10 |VOUT/VIN|) from low to high, both inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not (frequency[0] <= low * (1 + 1e-9) and high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    magnitude = np.abs(np.asarray(values)[band])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("the rejection holds a zero or a value that is not finite")
    return float(-20 * np.log10(np.max(magnitude)))


# NOISE


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) from low to high, trapezoids on the squared density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def device_noise(totals, prefix="onoise_total_"):
    """Integrated output noise of each device, from the noise2 totals. ngspice also lists each
    device's generators as the device's name plus a suffix, and those are left out."""
    devices = {}
    for name in sorted(name for name in totals if name.startswith(prefix)):
        device = name[len(prefix) :]
        if not any(device.startswith(kept + "_") for kept in devices):
            devices[device] = totals[name]
    if not devices:
        raise MeasureError("the noise totals hold no device")
    return devices


def noise_share(devices, pattern):
    """Share of the summed noise power that comes from the devices whose names match pattern."""
    matched = [value**2 for name, value in devices.items() if re.search(pattern, name)]
    if not matched:
        raise MeasureError(f"no device matches {pattern!r}")
    return sum(matched) / sum(value**2 for value in devices.values())


# TRANSIENTS


def mean_between(time, values, start, stop):
    """Time-weighted mean over a window that the run covers."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def undershoot(time, values, start, stop, before):
    """How far the lowest value in [start, stop] falls below the level 'before' (positive when it falls)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return before - float(np.min(values[inside]))


def overshoot(time, values, start, stop, before):
    """How far the highest value in [start, stop] rises above the level 'before'."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(values[inside])) - before


def settling_time(time, values, start, final, band, stop=None, allowed=None):
    """Time from start until values last enter final +- band and stay there until stop.

    allowed, where given, is a boolean array: samples where it is false count as outside the band.
    Returns 0 when the values never leave the band after start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    outside = np.abs(values - final) > band
    if allowed is not None:
        outside |= ~np.asarray(allowed, dtype=bool)
    window = (time >= start) & (time <= stop)
    late = np.nonzero(outside & window)[0]
    if not len(late):
        return 0.0
    last = late[-1]
    if time[last] >= stop or last + 1 >= len(time):
        raise NotSettled("the values are still outside the band at the end of the window")
    # interpolate the entry between the last sample outside and the next one inside
    edge = final + band * np.sign(values[last] - final) if abs(values[last] - final) > band else None
    entry = time[last + 1]
    if edge is not None and values[last + 1] != values[last]:
        share = (edge - values[last]) / (values[last + 1] - values[last])
        entry = time[last] + min(max(share, 0.0), 1.0) * (time[last + 1] - time[last])
    return entry - start


def crossing_time(time, values, level, rising=True, after=None):
    """First time that values cross level in the given sense after 'after'."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")
    index = edges[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


# BENCH POSTS


def figure(name, value):
    print(f"{name} = {value:.6g}")


def settling_or_window(name, time, values, start, final, band, stop=None, allowed=None):
    """Settling time, or the whole window when the values never settle. The window's length is then
    only a lower bound, which is said on stderr; it still fails any limit shorter than the window."""
    try:
        return settling_time(time, values, start, final, band, stop=stop, allowed=allowed)
    except NotSettled:
        end = time[-1] if stop is None else stop
        print(f"note: {name} did not settle by the window's end; the window's length is printed", file=sys.stderr)
        return end - start


TARGET_V = 1.2
LSB_OUT_V = 0.87e-3  # one trim code at VOUT, pinned-code sweep at tt on the drawn core
STEP_RISE_S = 12e-6  # the load-step deck's up and back steps
STEP_BACK_S = 22e-6
TRIM_NAMES = ["trim4", "trim3", "trim2", "trim1", "trim0"]


def final_error(time, vout):
    """Signed error of VOUT from 1.2 V, averaged over the run's last 2 us."""
    return mean_between(time, vout, time[-1] - 2e-6, time[-1]) - TARGET_V


def post_startup(folder):
    data = read_columns(folder / "startup.txt", wrdata_names("time", ["vout", "en", "cal", "vddd"]))
    codes = read_columns(folder / "startup_codes.txt", wrdata_names("time", ["ready", "strobe"] + TRIM_NAMES))
    time, vout = data["time"], data["vout"]
    if len(codes["time"]) != len(time) or not np.allclose(codes["time"], time):
        raise MeasureError("startup.txt and startup_codes.txt hold different time points")
    logic_high = 0.5 * float(np.median(data["vddd"]))
    # a case may raise EN twice, and every time is read from its last rise
    en_time = last_rise(time, data["en"], logic_high)
    cal_fall = crossing_time(time, data["cal"], logic_high, rising=False, after=en_time)
    ready_rise = crossing_time(time, codes["ready"], logic_high, after=en_time)
    error = final_error(time, vout)
    figure("vout_err_mv", 1e3 * abs(error))
    figure("residual_lsb", error / LSB_OUT_V)
    calibrated = time > cal_fall
    settle = settling_or_window("t_ready_us", time, vout, en_time, TARGET_V, 0.01 * TARGET_V, allowed=calibrated)
    figure("t_ready_us", 1e6 * settle)
    figure("t_enable_us", 1e6 * (ready_rise - en_time))
    figure("overshoot_mv", 1e3 * max(0.0, overshoot(time, vout, cal_fall, time[-1], TARGET_V)))


def last_rise(time, values, level):
    """Time of the last rise through level."""
    values = np.asarray(values, dtype=float)
    above = values > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(rises):
        raise MeasureError(f"the signal never rises through {level:g}")
    return crossing_time(time, values, level, after=time[rises[-1]])


def regulated_level(time, vout, start, stop, name):
    """Mean VOUT over a window, or the 1.2 V target when that mean is more than 2% off, so that an
    output that is off or oscillating is measured against the target and fails its rows."""
    level = mean_between(time, vout, start, stop)
    if abs(level - TARGET_V) <= 0.02 * TARGET_V:
        return level, True
    print(f"note: {name}: VOUT averages {level:.4f} V, not regulated, so 1.2 V is the reference", file=sys.stderr)
    return TARGET_V, False


def post_loadstep(folder):
    data = read_columns(folder / "loadstep.txt", wrdata_names("time", ["vout"]))
    time, vout = data["time"], data["vout"]
    before, _ = regulated_level(time, vout, STEP_RISE_S - 1e-6, STEP_RISE_S, "before the step")
    final, regulated = regulated_level(time, vout, STEP_BACK_S - 1e-6, STEP_BACK_S, "at 5 mA")
    figure("undershoot_mv", 1e3 * undershoot(time, vout, STEP_RISE_S, STEP_BACK_S, before))
    if regulated:
        settle = settling_or_window("settle_us", time, vout, STEP_RISE_S, final, 0.01 * final, stop=STEP_BACK_S)
    else:
        settle = STEP_BACK_S - STEP_RISE_S
    figure("settle_us", 1e6 * settle)
    figure("overshoot_mv", 1e3 * overshoot(time, vout, STEP_BACK_S, time[-1], final))
    figure("peak_back_v", float(np.max(vout[time >= STEP_BACK_S])))


LOOP_LOADS = ("light", "0m3", "1m", "2m", "heavy")  # 0.1, 0.3, 1, 2 and 5 mA


def post_loopgain(folder):
    margins = []
    for load in LOOP_LOADS:
        frequency, gain = tian_loop_gain(folder / f"loop_{load}")
        margin, crossover, gain_margin = stability(frequency, gain)
        margins.append(margin)
        figure(f"pm_{load}_deg", margin)
        figure(f"crossover_{load}_mhz", crossover / 1e6)
        figure(f"gain_margin_{load}_db", gain_margin)
        figure(f"t_100k_{load}_db", 20 * math.log10(magnitude_at(frequency, gain, 1e5)))
        figure(f"t_dc_{load}_db", 20 * math.log10(abs(gain[0])))
    figure("pm_sweep_min_deg", min(margins))


# Current noise at GATE: the second stage, its adaptive current, the fast path and the bias
# lines that feed them.
GATE_DEVICES = r"\.xcore\.(xbias|xloop\.xfast|xloop\.xea\.xm(2|2s|l2|an|ad|ao|hold))\."
GATE_NETS = ("gate", "xea_g2d", "xea_adp")
GATE_NET_PREFIX = "xfast_"


def subcircuit_devices(path, name):
    """{device: (nets, model)} of one subcircuit of a SPICE netlist, continuation lines joined. The
    model is the last word without '=', and the nets are the words before it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            devices = {}
        elif devices is not None and key.startswith(".ends"):
            return devices
        elif devices is not None and key[0] in "xmrcq":
            plain = [word for word in words[1:] if "=" not in word]
            devices[key] = ([net.lower() for net in plain[:-1]], plain[-1].lower() if plain else "")
    raise MeasureError(f"{path} holds no whole subcircuit {name}")


def gate_devices(netlist):
    """Pattern of the devices whose noise lands on GATE. A drawn loopcore is flat and its devices
    are numbered, so they are picked by their nets; the schematic's keep their block names."""
    devices = subcircuit_devices(netlist, "loopcore")
    if any(model in ("ea", "fastpath") for _, model in devices.values()):
        return GATE_DEVICES
    names = sorted(
        device for device, (nets, _) in devices.items()
        if not device.startswith("c") and any(net in GATE_NETS or net.startswith(GATE_NET_PREFIX) for net in nets)
    )
    if not names:
        raise MeasureError(f"{netlist}: no device of loopcore sits on GATE")
    return r"\.xcore\.(xbias|xloop\.(" + "|".join(names) + r"))\."


def post_noise(folder):
    data = read_columns(folder / "noise.txt", wrdata_names("frequency", ["total"]))
    total = integrated_noise(data["frequency"], data["total"], 10, 1e6)
    devices = device_noise(read_raw_scalars(folder / "noise_totals.raw"))
    figure("out_uvrms", 1e6 * total)
    figure("gate_share_pct", 100 * noise_share(devices, gate_devices(folder / "cells.spice")))


VIN_VALID_V = 1.8


def first_reach(time, values, level):
    """First time that values reach level, interpolated; a sample exactly at the level counts."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    reached = np.nonzero(values >= level)[0]
    if not len(reached):
        raise MeasureError(f"the signal never reaches {level:g}")
    index = reached[0]
    if index == 0:
        return float(time[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def ready_while_unregulated(vout, ready, logic_high, band):
    """1 where READY is high at any sample with VOUT outside TARGET_V +- band, else 0."""
    early = (np.asarray(ready) > logic_high) & (np.abs(np.asarray(vout) - TARGET_V) > band)
    return int(np.any(early))


def post_vin_ramp(folder):
    data = read_columns(folder / "vin_ramp.txt", wrdata_names("time", ["vout", "vin", "ready", "vddd"]))
    time, vout, ready = data["time"], data["vout"], data["ready"]
    logic_high = 0.5 * float(np.median(data["vddd"]))
    vin_valid = first_reach(time, data["vin"], VIN_VALID_V)
    rises = np.nonzero((ready[:-1] <= logic_high) & (ready[1:] > logic_high))[0]
    if not len(rises) or ready[-1] <= logic_high:
        raise MeasureError("READY is not high at the end of the run")
    ready_rise = crossing_time(time, ready, logic_high, after=time[rises[-1]])
    figure("peak_mv", 1e3 * (float(np.max(vout)) - TARGET_V))
    figure("vout_err_mv", 1e3 * abs(final_error(time, vout)))
    figure("ready_early", ready_while_unregulated(vout, ready, logic_high, 0.01 * TARGET_V))
    figure("t_ready_us", 1e6 * (ready_rise - vin_valid))

SHORT_START_S = 23e-6
SHORT_END_S = 43e-6
READY_FALL_S = 2e-6  # allowed from the short's start, for power good's 1 us filter and two clocks


def post_short_ready(folder):
    data = read_columns(folder / "short_ready.txt", wrdata_names("time", ["vout", "ready", "vddd"]))
    time, vout, ready = data["time"], data["vout"], data["ready"]
    logic_high = 0.5 * float(np.median(data["vddd"]))
    before = time < SHORT_START_S
    if not np.any(before & (ready > logic_high)):
        raise MeasureError("READY is not high before the short")
    fall = crossing_time(time, ready, logic_high, rising=False, after=SHORT_START_S)
    back = crossing_time(time, ready, logic_high, after=SHORT_END_S)
    if ready[-1] <= logic_high:
        raise MeasureError("READY is not high at the end of the run")
    after = time >= SHORT_START_S + READY_FALL_S
    figure("ready_fall_us", 1e6 * (fall - SHORT_START_S))
    figure("ready_early", ready_while_unregulated(vout[after], ready[after], logic_high, 0.01 * TARGET_V))
    figure("ready_back_us", 1e6 * (back - SHORT_END_S))
    figure("release_peak_v", float(np.max(vout[time >= SHORT_END_S])))
    figure("vout_err_mv", 1e3 * abs(final_error(time, vout)))


POSTS = {
    "startup": post_startup,
    "loadstep": post_loadstep,
    "loopgain": post_loopgain,
    "noise": post_noise,
    "vin_ramp": post_vin_ramp,
    "short_ready": post_short_ready,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m sialdo_meas.measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[argv[1]](folder)
    except MeasureError as error:
        print(f"Error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
