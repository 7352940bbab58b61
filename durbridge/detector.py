import re
from dataclasses import dataclass

import numpy as np

from durbridge.measure import MeasureError, crossings

UI = 62.5e-12
PERIOD = 2 * UI
PATTERNS = {"1010": 1, "0101": -1}


# PAD WAVEFORMS

@dataclass(frozen=True)
class Segment:
    duration: float
    pattern: str
    mismatch: float  # even UI less odd UI, s
    swap: int = 0


def pad_transitions(segments, start, pulse_width=0.0):
    """Transitions of txp - txn as (time, new sign), from start on.

    Each UI pair is an even UI of UI + mismatch/2 and an odd UI of UI - mismatch/2. Every
    positive pulse of the difference is pulse_width longer than the negative one beside it,
    as pulse-width distortion would make it, whichever UI carries it.
    """
    events, t = [], start
    for segment in segments:
        if segment.pattern not in PATTERNS:
            raise ValueError(f"unknown pattern {segment.pattern!r}")
        if abs(segment.mismatch) + abs(pulse_width) >= UI:
            raise ValueError("mismatch and pulse width leave no UI")
        even = PATTERNS[segment.pattern]
        pairs = int(round(segment.duration / PERIOD))
        if pairs < 1 or abs(pairs * PERIOD - segment.duration) > 1e-15:
            raise ValueError(f"segment of {segment.duration:g} s is not a whole number of UI pairs")
        for _ in range(pairs):
            for offset, sign in [(0.0, even), (UI + segment.mismatch / 2, -even)]:
                events.append((t + offset - sign * pulse_width / 4, sign))
            t += PERIOD
    return events


def pad_points(transitions, common, amplitude, polarity, edge):
    """PWL points of one pad: common mode at t = 0, then amplitude/2 about it, linear edges."""
    points, level, last = [(0.0, common)], 0, 0.0
    for time, sign in transitions:
        new = sign * polarity
        if new == level:
            continue
        if time - edge / 2 <= last:
            raise ValueError(f"edge at {time:g} s overlaps the one before")
        points.append((time - edge / 2, common + amplitude / 2 * level))
        points.append((time + edge / 2, common + amplitude / 2 * new))
        level, last = new, time + edge / 2
    return points


def pwl_source(name, node, points, per_line=6):
    """A SPICE PWL voltage source from node to ground."""
    words = [f"{t * 1e12:.4f}p {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[i:i + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def segment_starts(segments, start):
    times = [start]
    for segment in segments:
        times.append(times[-1] + segment.duration)
    return times


# MEASUREMENTS

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise MeasureError("waveform is missing or shorter than two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise MeasureError("waveform is not finite or its time axis is not increasing")
    return t, v


def _integral(t, v):
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])


def _area_at(t, v, area, times):
    """Integral of the piecewise-linear v from t[0] to each time, exact inside a segment."""
    times = np.asarray(times, dtype=float)
    i = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    step = t[i + 1] - t[i]
    slope = np.divide(v[i + 1] - v[i], step, out=np.zeros_like(step), where=step > 0)
    dt = times - t[i]
    return area[i] + dt * v[i] + 0.5 * dt * dt * slope


def window_mean(t, v, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    start_area, stop_area = _area_at(t, v, _integral(t, v), [start, stop])
    return float(stop_area - start_area) / (stop - start)


def window_ripple(t, v, start, stop):
    """Peak-to-peak of v over [start, stop]."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    edges = np.interp([start, stop], t, v)
    values = np.concatenate([v[inside], edges])
    return float(values.max() - values.min())


def settle_time(t, v, step, stop, final, band, period=PERIOD, grid=1e-12):
    """Time after step from which the mean of v over the last period stays within band of final.

    The period mean removes the ripple of the pattern. The waveform must be inside the
    band at stop, or the step has not settled.
    """
    t, v = _checked(t, v)
    if band <= 0:
        raise ValueError("band must be positive")
    if not t[0] <= step < stop - period <= t[-1] - period:
        raise MeasureError(f"step at {step:g} s and stop at {stop:g} s do not fit the record")
    area = _integral(t, v)
    times = np.arange(step + period, stop + grid / 2, grid)
    means = (_area_at(t, v, area, times) - _area_at(t, v, area, times - period)) / period
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError(f"not within {band:g} of the final value by {stop:g} s")
    if not outside.size:
        return period
    return float(times[outside[-1]] + grid - step)


def levels_at(t, v, times, threshold):
    """1 where v is above threshold at each time, else 0."""
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sampling time outside the record")
    return (np.interp(times, t, v) > threshold).astype(int)


@dataclass
class DetectorResult:
    gain: float            # output mV per ps of UI mismatch, straight, 1010
    gain_swapped: float
    gain_0101: float
    offset_mv: float       # output offset, from straight and swapped
    pulse_width_ps: float  # pulse-width term found, in ps of UI mismatch
    ripple_mv: float
    settle_ns: float


def analyse_detector(means, ripples, settles, mismatch_ps):
    """Gains, offset and the pulse-width term from the segment means (mV) of the sequence.

    means holds, by (pattern, mismatch in ps, swap): ("1010", -m, 0), ("1010", m, 0),
    ("0101", m, 0), ("0101", -m, 0), ("1010", 0, 0), ("0101", 0, 0), ("1010", -m, 1)
    and ("1010", m, 1).
    """
    m = mismatch_ps
    try:
        gain = (means[("1010", m, 0)] - means[("1010", -m, 0)]) / (2 * m)
        gain_swapped = (means[("1010", m, 1)] - means[("1010", -m, 1)]) / (2 * m)
        gain_0101 = (means[("0101", m, 0)] - means[("0101", -m, 0)]) / (2 * m)
        offset = (means[("1010", -m, 0)] + means[("1010", -m, 1)]) / 2
        both = (means[("1010", 0, 0)] + means[("0101", 0, 0)]) / 2
    except KeyError as missing:
        raise MeasureError(f"no segment {missing} in the sequence") from None
    if gain == 0:
        raise MeasureError("the detector shows no gain")
    if not ripples or not settles:
        raise MeasureError("no ripple or settling figure")
    return DetectorResult(gain, gain_swapped, gain_0101, offset, (both - offset) / gain,
                          max(ripples), max(settles))


# COMPARATOR OFFSET

def search_trips(evaluate, count, span, resolution, passes=12):
    """Trip point of each of count comparators, where the decision turns from 0 to 1.

    evaluate(xs) runs every comparator once at its own input and returns the decisions
    (0 or 1). The first two passes are at -span and +span; a side that has not turned
    moves out by 2 span, and a bracket is halved until it is no wider than resolution.
    Returns the midpoints and widths of the brackets.
    """
    low = np.full(count, -np.inf)
    high = np.full(count, np.inf)
    tried = 0
    xs = np.full(count, -float(span))
    while True:
        bits = np.asarray(evaluate(xs.copy()))
        tried += 1
        if bits.shape != (count,) or not np.all(np.isin(bits, [0, 1])):
            raise MeasureError("a comparator run returned no decision")
        for i in range(count):
            if bits[i] and xs[i] <= low[i] or not bits[i] and xs[i] >= high[i]:
                raise MeasureError(f"comparator {i} does not decide monotonically about {xs[i]:g}")
            if bits[i]:
                high[i] = min(high[i], xs[i])
            else:
                low[i] = max(low[i], xs[i])
        width = high - low
        if np.all(width <= resolution * 1.000001):
            return (low + high) / 2, width
        if tried >= passes:
            raise MeasureError(f"trip not bracketed to {resolution:g} in {passes} passes")
        if tried == 1:
            xs = np.full(count, float(span))
            continue
        xs = np.where(np.isfinite(width), (low + high) / 2,
                      np.where(np.isfinite(low), low + 2 * span, high - 2 * span))


def decision_delay(t, strobe, decision, level, edge):
    """Time from the strobe's one rising edge to the decision's one edge (rise or fall) through level."""
    strobe_edges = crossings(t, strobe, level, "rise")
    decision_edges = crossings(t, decision, level, edge)
    if strobe_edges.size != 1 or decision_edges.size != 1:
        raise MeasureError(f"{strobe_edges.size} strobe edges and {decision_edges.size} decision edges, not one each")
    delay = decision_edges[0] - strobe_edges[0]
    if delay <= 0:
        raise MeasureError("the decision moved before the strobe")
    return float(delay)


# MISMATCH

DEVICE = re.compile(r"^[Nn]\S*\s")


def with_delvtrand(text, seed, sigma):
    """The netlist with delvtrand (V) drawn for every device line, from its own seed
    (an integer or a sequence of them).

    Returns the text and the values in the order of the devices.
    """
    rng = np.random.default_rng(seed)
    lines, values = [], []
    for line in text.splitlines():
        if DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"device line already holds delvtrand: {line}")
            value = float(rng.normal(0.0, sigma))
            values.append(value)
            line = f"{line} delvtrand={value:.6e}"
        elif line.lstrip().startswith("+") and lines and DEVICE.match(lines[-1]):
            raise ValueError("device lines with continuations are not handled")
        lines.append(line)
    if not values:
        raise ValueError("no device line found")
    return "\n".join(lines) + "\n", values


def renamed(text, names, suffix):
    """The subcircuits named in names, and every instance of them, renamed with suffix."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1 and words[1] in names:
            words[1] += suffix
        elif words and words[0][0] in "xX":
            pins = [i for i, w in enumerate(words) if "=" not in w]
            if words[pins[-1]] in names:
                words[pins[-1]] += suffix
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def spread(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least two finite values")
    return float(values.mean()), float(values.std(ddof=1))


# PAD LEVELS

PAD_STATE = re.compile(r"^pad_state (high|low) (\S+) (\S+)$", re.M)


def pad_deck(header, cells_text, root, code_lines, vdd, end_mark):
    """Operating points of the driver on the channel in both transition states.

    The main tap sends 1 and the pre and post taps their neighbours 0, then the reverse:
    the states that 1010 alternates between.
    """
    return "\n".join([
        "* pad levels in the transition states",
        f".include {header}",
        cells_text,
        f".include {root}/spice/driver.sp",
        f".include {root}/build/bench/channel.sp",
        f".include {root}/bench/parts/receiver.sp",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref 0 iref 50u",
        *code_lines,
        "vpre dpre 0 0",
        f"vmain dmain 0 {vdd}",
        "vpost dpost 0 0",
        "xdriver dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en iref "
        "txp txn vdd vss driver",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        ".control",
        "op",
        "let p = v(txp)",
        "let n = v(txn)",
        "echo pad_state high $&p $&n",
        f"alter vpre dc = {vdd}",
        "alter vmain dc = 0",
        f"alter vpost dc = {vdd}",
        "op",
        "let p = v(txp)",
        "let n = v(txn)",
        "echo pad_state low $&p $&n",
        f"echo {end_mark}",
        ".endc",
        ".end",
    ]) + "\n"


def read_pad(log):
    """Differential amplitude of the transition bit and the common mode, in V, from pad_deck's log."""
    states = {}
    for state, p, n in PAD_STATE.findall(log):
        try:
            states[state] = (float(p), float(n))
        except ValueError:
            raise MeasureError(f"unparsed pad level: {p} {n}") from None
    if set(states) != {"high", "low"}:
        raise MeasureError("the pad levels of both states are not in the log")
    (hp, hn), (lp, ln) = states["high"], states["low"]
    amplitude = ((hp - hn) - (lp - ln)) / 2
    if amplitude <= 0:
        raise MeasureError(f"the pads do not follow the data: {amplitude:g} V")
    return amplitude, (hp + hn + lp + ln) / 4


THRESHOLD = re.compile(r"^threshold (n0|n1|p0|p1)(?: (\S+))?\s*$", re.M)


def read_threshold_shifts(log):
    """Shift of |Vth| (V) of the n and the p device with delvtrand, from lines
    'threshold NAME VALUE', where n0 and p0 are the gate voltages at 1 uA without it."""
    found = {}
    for name, value in THRESHOLD.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"threshold {name} was not measured: {value!r}") from None
    if set(found) != {"n0", "n1", "p0", "p1"}:
        raise MeasureError("the threshold measures are not all in the log")
    return found["n1"] - found["n0"], found["p0"] - found["p1"]


DETECTOR_OUTPUT = re.compile(r"^detector (\d+) (\S+)(?: (\S+))?\s*$", re.M)


def read_detector_outputs(log, seeds, span):
    """{seed: (gain, output offset in V)} from lines 'detector SEED INPUT OUTPUT' at inputs -span and +span."""
    found = {}
    for seed, x, out in DETECTOR_OUTPUT.findall(log):
        try:
            found.setdefault(int(seed), {})[round(float(x) / span)] = float(out)
        except ValueError:
            raise MeasureError(f"unparsed detector output: {seed} {x} {out!r}") from None
    result = {}
    for seed in seeds:
        outs = found.get(seed, {})
        if set(outs) != {-1, 1}:
            raise MeasureError(f"detector {seed} was not solved at both inputs")
        result[seed] = ((outs[1] - outs[-1]) / (2 * span), (outs[1] + outs[-1]) / 2)
    return result


def nodesets(detect, compare, vdd, decision=0, outputs=("detectp", "detectn")):
    """Operating-point start for the detector and the comparator, with swap and strobe low
    and the latch holding decision.

    From 0 V, Newton fails on the comparator and on the detector's tail at the cold
    corners, and gmin stepping can then leave the SR latch at its metastable point.
    """
    levels = {
        f"{detect}.tail": vdd / 4, f"{detect}.bias": 0.3 * vdd, f"{detect}.swapb": vdd,
        outputs[0]: 0.72 * vdd, outputs[1]: 0.72 * vdd,
        **comparator_levels(compare, vdd, decision),
    }
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in levels.items())


def comparator_levels(compare, vdd, decision=0):
    """The comparator's nodes with strobe low and the latch holding decision."""
    return {
        f"{compare}.tail": 0.75 * vdd, f"{compare}.stackn": vdd, f"{compare}.stackp": vdd,
        f"{compare}.outp": vdd, f"{compare}.outn": vdd, f"{compare}.bufp": 0, f"{compare}.bufn": 0,
        f"{compare}.norq": vdd, f"{compare}.norqb": vdd,
        f"{compare}.q": decision * vdd, f"{compare}.qb": (1 - decision) * vdd,
    }
