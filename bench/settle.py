#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from durbridge import codes, lane, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402
from durbridge.prbs import prbs7  # noqa: E402

UI = 62.5e-12
BLOCK = 16 * UI          # common mode is read as its mean over 16 UI, as the lane reads it
WAIT = 8e-9              # settle budget after every event
RAMP_WAIT = 30e-9        # power-on limit from a supply ramp, which the sequencer waits out
DRIFT = 127 * UI         # drift window that follows the budget
CM_BAND = 2e-3
SWING_BAND = 0.01
# The FFE write of the block benches' codes turns on the second post group, so its enable
# marks the step.
STEP_PIN = "post4"
VECTORS = ["time", "v(vdd)", "v(txp)", "v(txn)", "v(en)", f"v({STEP_PIN})", "v(dmain)"]

# EVENTS OF THE DECK
RAMP = 0.3e-9
DISABLED = (40e-9, 44e-9)
DATA_START = 60e-9
DATA_BITS = 521         # PRBS7 up to the end of the run
POST_STEP = 76.5e-9
STOP = 92.5e-9
# Code edges are 50 ps. With 20 ps edges the solver stopped at the enable edge at ss_cold
# (timestep too small), with no sign of it in the circuit.
CODE_EDGE = 50e-12
# Gear with a 5 ps step ceiling. At 25 ps the solver stopped at the enable edge (timestep
# too small at node iref) at tt and ss_cold. With reltol=3e-3 it stopped the same way at the
# start of data at ss_cold, merged or not. 2e-3 runs through, and its figures match 1e-3.
# With the pre tap and 58 units, 10 ps stopped the same way at the start of data at tt, as
# did reltol=1e-3 five nanoseconds later, and 5 ps runs through.
OPTIONS = "klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10"
MAX_STEP = 5e-12


class SettleError(Exception):
    pass


# DECK

def code_levels():
    """Logic levels after reset, with the enable cleared, and after the FFE write of the block
    benches' codes."""
    taps = (codes.BLOCK_PRE_CODE, codes.BLOCK_POST_CODE, codes.BLOCK_TAIL_CODE)
    reset, disabled = codes.levels(), codes.levels(enable=0)
    ffe = codes.levels(pre=taps[0], post=taps[1], tail=taps[2])
    if (codes.units(reset, "pre"), codes.units(reset, "post")) != (0, 0):
        raise codes.CodeError("the logic did not reset the taps to 0")
    if (codes.units(ffe, "pre"), codes.units(ffe, "post"), codes.value(ffe, "tail")) != taps:
        raise codes.CodeError(f"the logic did not put out the taps and tail code {taps}")
    if reset[STEP_PIN] != 0 or ffe[STEP_PIN] != 1:
        raise codes.CodeError(f"the FFE write does not set {STEP_PIN}, on which the step is read")
    if reset["en"] != 1 or disabled["en"] != 0:
        raise codes.CodeError("the logic did not clear the enable")
    return reset, disabled, ffe


def code_lines(reset, disabled, post):
    """Each pin moves between the reset level and the level that its event writes, and follows
    the supply during the ramp as a logic output would."""
    lines = []
    for pin in decks.CODE_PINS:
        if pin.startswith(("pre", "post", "tail")):
            later, step = post[pin], "post_step"
        elif pin == "en":
            later, step = disabled[pin], "enable_step"
        else:
            later, step = reset[pin], None
        level = f"{reset[pin]}" if later == reset[pin] else f"({reset[pin]} + ({later - reset[pin]})*v({step}))"
        lines += [f"b{pin} {pin}_source 0 v = {level}*v(vdd)",
                  f"r{pin} {pin}_source {pin} {decks.SOURCE_OHMS}",
                  f"cw{pin} {pin} 0 {decks.WIRE}"]
    return lines


def deck_text(corner, netlist_text, levels, reference=False):
    """The settle deck, or with reference set the same deck with the FFE codes written from the
    start, whose pads give the pattern's own common mode for the FFE step."""
    off, on = DISABLED
    post_step = "1" if reference else f"pwl(0 0 {POST_STEP:.6e} 0 {POST_STEP + CODE_EDGE:.6e} 1)"
    name = "settle_reference" if reference else "settle"
    body = [
        f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        "vss vss 0 0",
        f"iref vdd iref pwl(0 0 {RAMP:.4e} 50u)",
        f"venable enable_step 0 pwl(0 0 {off:.6e} 0 {off + CODE_EDGE:.6e} 1 {on:.6e} 1 {on + CODE_EDGE:.6e} 0)",
        f"vpost post_step 0 {post_step}",
        *code_lines(*levels),
        *decks.pattern_data([int(b) for b in prbs7(DATA_BITS)], DATA_START, corner.vdd),
        f"xdriver {' '.join(decks.DATA_PINS)} {' '.join(decks.CODE_PINS)} iref txp txn vdd vss driver",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        *[f"cw{pin} {pin} 0 {decks.WIRE}" for pin in (*decks.DATA_PINS, "iref", "txp", "txn")],
    ]
    # The run starts from zero on every node (uic), so the supply ramp is the first event.
    # The solver may take a dozen steps of under 1e-17 s at a data edge, which 10 digits
    # print as one time, so the table is written with 16.
    control = ["save " + " ".join(VECTORS[1:]),
               f"tran 1p {STOP:.4e} 0 {MAX_STEP:.3e} uic",
               "set numdgt=16",
               f"wrdata {name}.dat " + " ".join(VECTORS[1:])]
    title = ("driver with the FFE codes throughout, reference for the FFE step" if reference else
             "driver settling after a supply ramp, an enable, the start of data and an FFE write")
    # The corner's header keeps rshunt here. The run starts with uic, so the operating points
    # that made the other driver decks drop it are not met.
    return decks.deck(title, corner.signoff_header, netlist_text, body, control, options=OPTIONS, supplies=False)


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
    post = crossings(t, data[f"v({STEP_PIN})"], vdd / 2, "rise")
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


def pad_common_mode(data):
    return data["time"], (data["v(txp)"] + data["v(txn)"]) / 2


def block_means(data, centres):
    t, cm = pad_common_mode(data)
    return np.array([window_mean(t, cm, c - BLOCK / 2, c + BLOCK / 2) for c in centres])


def check_reference(data, reference, vdd, start, end):
    """The reference must hold the FFE codes and carry the same bits at the same times as the
    run it serves, from one block before the event to the end of the window."""
    for run in (data, reference):
        if run["time"][0] > start - BLOCK or run["time"][-1] < end:
            raise SettleError("the reference and the run do not both span the post window")
    t = reference["time"]
    span = (t >= start - BLOCK) & (t <= end)
    if np.min(reference[f"v({STEP_PIN})"][span]) < vdd / 2:
        raise SettleError("the reference does not hold the FFE codes through the window")
    centres = np.arange(start - BLOCK + UI / 2, end, UI)
    bits = [np.interp(centres, run["time"], run["v(dmain)"]) > vdd / 2 for run in (data, reference)]
    if np.any(bits[0] != bits[1]):
        raise SettleError("the reference carries other bits than the run")


def common_mode(data, start, stop, wait=WAIT, reference=None):
    """Settle time of the 16 UI mean to CM_BAND about its mean over the DRIFT window, which
    spans a whole PRBS7 period; its error at wait; and its drift over that window, the change
    across it of the line fitted through it.

    With a reference run (the same bits, with the event's final state held from the start) the
    settle time and the error are read on the difference of the two runs' 16 UI means about
    zero, so the pattern's own wander cancels and a tail that outlasts the window still counts.
    The drift stays the run's own."""
    if stop - start < wait + DRIFT:
        raise SettleError("the window after the event is shorter than the budget and the drift")
    t, cm = pad_common_mode(data)
    end = start + wait + DRIFT
    centres = np.arange(start + BLOCK / 2, end - BLOCK / 2, UI / 4)
    at = np.append(centres, start + wait)
    means = block_means(data, at)
    if reference is None:
        final = window_mean(t, cm, end - DRIFT, end)
    else:
        means = means - block_means(reference, at)
        final = 0.0
    settle = settle_time(centres, means[:-1], final, CM_BAND, start)
    at_wait = means[-1] - final

    # The solver's steps crowd at the data edges, so the pads are put on an even grid before
    # the fit, as the lane's fixed step has them.
    grid = np.linspace(end - DRIFT, end, 16 * 127 + 1)
    try:
        drift = lane.line_drift(grid, np.interp(grid, t, cm), grid[0], grid[-1])
    except MeasureError as error:
        raise SettleError(f"drift: {error}") from None
    return settle, at_wait, drift


def pattern_wander(reference, start, stop, wait=WAIT):
    """Largest distance of the reference's 16 UI mean from its mean over the DRIFT window,
    between the event and the end of that window: the pattern's own common-mode wander."""
    end = start + wait + DRIFT
    if stop - start < wait + DRIFT:
        raise SettleError("the window after the event is shorter than the budget and the drift")
    t, cm = pad_common_mode(reference)
    means = block_means(reference, np.arange(start + BLOCK / 2, end - BLOCK / 2, UI / 4))
    return float(np.max(np.abs(means - window_mean(t, cm, end - DRIFT, end))))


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


def figures(data, vdd, reference=None):
    """Figures of every event found. The post step is read against the reference run, which
    it must have."""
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
        against = None
        if name == "post":
            if reference is None:
                raise SettleError("the post step has no reference run")
            check_reference(data, reference, vdd, start, start + wait + DRIFT)
            against = reference
            out["post_pattern_cm_wander_mv"] = pattern_wander(reference, start, stop, wait) * 1e3
        cm_settle, cm_error, cm_drift = common_mode(data, start, stop, wait, against)
        swing_settle, settled = swing(t, diff, phase, start, stop, wait)
        out[f"{name}_cm_settle_ns"] = cm_settle * 1e9
        out[f"{name}_swing_settle_ns"] = swing_settle * 1e9
        out[f"{name}_cm_error_at_{wait * 1e9:.0f}ns_mv"] = cm_error * 1e3
        out[f"{name}_cm_drift_mv"] = cm_drift * 1e3
        out[f"{name}_swing_mvppd"] = settled * 1e3
    return out


# RUN

def main():
    corner = decks.corner_from_env("settle")
    # Arrays are merged as the lane merges them; "unmerged" keeps every device, to check the merge.
    merge = "unmerged" not in sys.argv[1:]
    try:
        text = decks.product_netlist(corner.cells, merge=merge)
        levels = code_levels()
        _, cpu = decks.run(corner.folder, "settle", deck_text(corner, text, levels))
        _, more = decks.run(corner.folder, "settle_reference", deck_text(corner, text, levels, reference=True))
        found = figures(read(corner.folder / "settle.dat"), corner.vdd,
                        read(corner.folder / "settle_reference.dat"))
        cpu += more
    except (SettleError, spice.SimulationError, codes.CodeError, MeasureError, ValueError) as error:
        decks.fail("settle", error)
    decks.print_figures({**found, "cpu_s": cpu})


if __name__ == "__main__":
    main()
