#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

UI = 62.5e-12
BLOCK = 16 * UI          # common mode is read as its mean over 16 UI, as the lane reads it
WAIT = 8e-9              # settle budget after every event
RAMP_WAIT = 30e-9        # power-on limit from a supply ramp, which the sequencer waits out
DRIFT = 127 * UI         # drift window that follows the budget
CM_BAND = 2e-3
SWING_BAND = 0.01
VECTORS = ["time", "v(vdd)", "v(txp)", "v(txn)", "v(en)", "v(post0)", "v(dmain)"]


class SettleError(Exception):
    pass


# READING

def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SettleError(f"{path} holds no waveform")
    names = lines[0].split()
    missing = [name for name in VECTORS if name not in names]
    if missing:
        raise SettleError(f"{path} lacks {', '.join(missing)}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SettleError(f"{path}: unreadable line ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SettleError(f"{path}: rows of unequal length")
    data = {name: values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data["time"]) <= 0):
        raise SettleError(f"{path}: time does not rise")
    return data


def crossings(t, y, level, direction):
    """Interpolated times at which y crosses level, rising or falling."""
    above = y >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# EVENTS

def events(data, vdd):
    """Named event times: supply ramp, disable, enable, start of data and post step."""
    t = data["time"]
    found = {}
    ramp = crossings(t, data["v(vdd)"], vdd / 2, "rise")
    if len(ramp):
        found["ramp"] = ramp[0]
    disable = crossings(t, data["v(en)"], vdd / 2, "fall")
    if len(disable):
        found["disable"] = disable[0]
        enable = crossings(t, data["v(en)"], vdd / 2, "rise")
        enable = enable[enable > disable[0]]
        if len(enable):
            found["enable"] = enable[0]
    start = np.concatenate([crossings(t, data["v(dmain)"], vdd / 2, way) for way in ("rise", "fall")])
    if len(start):
        found["data"] = start.min()
    post = crossings(t, data["v(post0)"], vdd / 2, "rise")
    if len(post):
        found["post"] = post[0]
    if not found:
        raise SettleError("no event found")
    return dict(sorted(found.items(), key=lambda item: item[1]))


# MEASURES

def window_mean(t, y, left, right):
    inside = (t > left) & (t < right)
    times = np.concatenate([[left], t[inside], [right]])
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (right - left))


def settle_time(times, values, final, band, start):
    """Time from start to the last sample outside final +- band (0 when none is). A value
    still outside at the end of the window reads as the whole window."""
    outside = np.abs(values - final) > band
    if not outside.any():
        return 0.0
    return max(0.0, float(times[np.nonzero(outside)[0][-1]] - start))


def common_mode(t, cm, start, stop, wait=WAIT):
    """Settle time of the 16 UI mean to CM_BAND about its mean over the DRIFT window, which
    spans a whole PRBS7 period; its error at wait; and its drift over that window."""
    if stop - start < wait + DRIFT:
        raise SettleError("the window after the event is shorter than the budget and the drift")
    end = start + wait + DRIFT
    final = window_mean(t, cm, end - DRIFT, end)
    centres = np.arange(start + BLOCK / 2, end - BLOCK / 2, UI / 4)
    means = np.array([window_mean(t, cm, c - BLOCK / 2, c + BLOCK / 2) for c in centres])
    settle = settle_time(centres, means, final, CM_BAND, start)
    at_wait = window_mean(t, cm, start + wait - BLOCK / 2, start + wait + BLOCK / 2) - final
    lefts = np.arange(start + wait, end - BLOCK / 2, BLOCK)
    blocks = [window_mean(t, cm, left, min(left + BLOCK, end)) for left in lefts]
    return settle, at_wait, float(np.ptp(blocks))


def swing(t, diff, phase, start, stop, wait=WAIT):
    """Settle time of the pad differential to SWING_BAND, and the settled swing (twice the
    largest UI-centre level in the drift window) in volts peak to peak. Each UI-centre
    sample is compared with the sample a whole number of PRBS7 periods later in the drift
    window, so that the pattern's own levels (the post tap, the channel's echoes) cancel
    and only the settling remains."""
    end = start + wait + DRIFT
    if stop < end:
        raise SettleError("the window after the event is shorter than the budget and the drift")
    first = phase + np.ceil((start - phase) / UI) * UI
    times = np.arange(first, end - UI / 2, UI)
    values = np.interp(times, t, diff)
    period = int(round(DRIFT / UI))
    if len(times) <= period:
        raise SettleError("no swing sample before the drift window")
    reference_start = len(times) - period
    index = np.arange(reference_start)
    later = index + period * np.ceil((reference_start - index) / period).astype(int)
    reference = values[later]
    if np.min(np.abs(values[reference_start:])) <= 0:
        raise SettleError("a reference sample sits at zero")
    error = np.abs(values[index] - reference) / np.abs(reference)
    outside = error > SWING_BAND
    settle = float(times[np.nonzero(outside)[0][-1]] - start) if outside.any() else 0.0
    return max(0.0, settle), 2 * float(np.max(np.abs(values[reference_start:])))


def sampling_phase(t, diff, data_start):
    """UI centre of the pad, half a UI after its first crossing once data have started."""
    if data_start is None:
        return 0.0
    rises = crossings(t, diff, 0.0, "rise")
    falls = crossings(t, diff, 0.0, "fall")
    later = np.concatenate([rises, falls])
    later = later[later > data_start]
    if not len(later):
        raise SettleError("the pads never cross after the data start")
    return float(later.min() + UI / 2)


def figures(data, vdd):
    t = data["time"]
    cm = (data["v(txp)"] + data["v(txn)"]) / 2
    diff = data["v(txp)"] - data["v(txn)"]
    found = events(data, vdd)
    names = list(found)
    phase = sampling_phase(t, diff, found.get("data"))
    out = {}
    for index, name in enumerate(names):
        start = found[name]
        stop = found[names[index + 1]] if index + 1 < len(names) else t[-1]
        out[f"{name}_time_ns"] = start * 1e9
        if name == "disable":
            held = (t > stop - 2e-9) & (t < stop)
            if not held.any():
                raise SettleError("the disabled time is too short")
            out["disabled_swing_mvppd"] = float(np.ptp(diff[held])) * 1e3
            out["disabled_cm_mv"] = float(np.mean(cm[held])) * 1e3
            continue
        wait = RAMP_WAIT if name == "ramp" else WAIT
        cm_settle, cm_error, cm_drift = common_mode(t, cm, start, stop, wait)
        swing_settle, settled = swing(t, diff, phase, start, stop, wait)
        out[f"{name}_cm_settle_ns"] = cm_settle * 1e9
        out[f"{name}_swing_settle_ns"] = swing_settle * 1e9
        out[f"{name}_cm_error_at_{wait * 1e9:.0f}ns_mv"] = cm_error * 1e3
        out[f"{name}_cm_drift_mv"] = cm_drift * 1e3
        out[f"{name}_swing_mvppd"] = settled * 1e3
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    data = read(folder / "settle.dat")
    if vdd is None:
        vdd = float(data["v(vdd)"][-1])
    for name, value in figures(data, vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
