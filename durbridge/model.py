import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from durbridge import measure

UI = 62.5e-12
CODES = range(16)
FULL_CODE = 15   # post code of the pulses taken in a data stream
TARGET_BER = 1e-12

# BUDGET
# The pulse runs are noiseless and their bench data has clean edges, so every random and
# residual term is added here.
RANDOM_JITTER_PS = 0.5    # rms, bench clock source and the CMOS clock buffers to the final muxes
RECEIVER_OFFSET_MV = 5.0  # the bench receiver decides at exactly zero, a real sampler keeps this after trim
RECEIVER_NOISE_MV = 1.0   # rms at the receiver input; the 100 ohm termination adds under 0.1 mV
DCC_RESIDUAL_PS = 2.0     # even/odd UI mismatch left after the duty loop, at the specification's limit

# PULSE RECORD
BEFORE_PEAK_UI = 2
AFTER_PEAK_UI = 32
TAIL_SHARE = 0.02  # of the main peak, largest value allowed in the last UI of the record
HEADER = "time main post"
STREAM_HEADER = "time main post after_zero after_one"


class ModelError(ValueError):
    """Pulse data that the model can't use: missing, garbled, not finite or too short."""


@dataclass
class Pulses:
    """Differential pulse responses at the receiver on a uniform grid from the data launch.

    main is one UI high on dmain at post code 0. post is one UI high on dpost for a single
    post unit, with the sign that the circuit gives it, launched at the same time as main,
    with dmain low. after_zero and after_one are taken at FULL_CODE in a data stream whose
    dpost carries the previous bit: each is the change that setting one bit to one makes,
    where the bit before it is a zero or a one and the bit after it a zero. Without them
    the taps superpose.
    """
    time: np.ndarray
    main: np.ndarray
    post: np.ndarray
    ui: float = UI
    after_zero: np.ndarray = None
    after_one: np.ndarray = None

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @property
    def per_ui(self):
        return int(round(self.ui / self.step))


@dataclass(frozen=True)
class Budget:
    random_jitter: float = RANDOM_JITTER_PS * 1e-12
    offset: float = RECEIVER_OFFSET_MV * 1e-3
    noise: float = RECEIVER_NOISE_MV * 1e-3
    dcc_residual: float = DCC_RESIDUAL_PS * 1e-12
    ber: float = TARGET_BER

    @property
    def q(self):
        return float(stats.norm.isf(self.ber))

    @property
    def voltage(self):
        """Taken off the worst-case eye height: offset and noise on both rails."""
        return 2 * (self.offset + self.q * self.noise)

    @property
    def jitter(self):
        """Sampling error allowed on each side of the sampling instant, s.

        A short UI loses half the even/odd mismatch from its width, a quarter on each side.
        """
        return self.dcc_residual / 4 + self.q * self.random_jitter


# PULSE FILE

def check(pulses):
    """The pulses, or ModelError when they can't be used."""
    time = np.asarray(pulses.time, dtype=float)
    main = np.asarray(pulses.main, dtype=float)
    post = np.asarray(pulses.post, dtype=float)
    if time.ndim != 1 or time.size < 2 or main.shape != time.shape or post.shape != time.shape:
        raise ModelError("pulse columns are missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(main)) and np.all(np.isfinite(post))):
        raise ModelError("a pulse holds values that are not finite")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("the pulse grid is not uniform and increasing")
    per_ui = pulses.ui / step
    if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 4:
        raise ModelError(f"the pulse step {step:.4g} s does not divide the UI into 4 or more points")
    per_ui = int(round(per_ui))
    stream = [pulses.after_zero, pulses.after_one]
    if (stream[0] is None) != (stream[1] is None):
        raise ModelError("a stream pulse is given after one bit value only")
    if stream[0] is not None:
        stream = [np.asarray(pulse, dtype=float) for pulse in stream]
        if any(pulse.shape != time.shape for pulse in stream):
            raise ModelError("pulse columns are missing or of unequal length")
        if not all(np.all(np.isfinite(pulse)) for pulse in stream):
            raise ModelError("a pulse holds values that are not finite")
    for pulse in [main, *(pulse for pulse in stream if pulse is not None)]:
        peak = int(np.argmax(pulse))
        if pulse[peak] <= 0:
            raise ModelError("the main pulse has no positive peak")
        if peak < BEFORE_PEAK_UI * per_ui or pulse.size - 1 - peak < AFTER_PEAK_UI * per_ui:
            raise ModelError(f"the record must hold {BEFORE_PEAK_UI} UI before the main peak and "
                             f"{AFTER_PEAK_UI} UI after it")
        if np.max(np.abs(pulse[-per_ui:])) > TAIL_SHARE * pulse[peak]:
            raise ModelError("the record ends before the main pulse has settled")
    return Pulses(time, main, post, pulses.ui, *stream)


def write_pulses(path, pulses):
    columns = [pulses.time, pulses.main, pulses.post]
    header = HEADER
    if pulses.after_zero is not None:
        columns += [pulses.after_zero, pulses.after_one]
        header = STREAM_HEADER
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def read_pulses(path, ui=UI):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing pulse file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() not in (HEADER.split(), STREAM_HEADER.split()):
        raise ModelError(f"{path} does not begin with the line '{HEADER}' or '{STREAM_HEADER}'")
    width = len(lines[0].split())
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != width:
        raise ModelError(f"{path} holds {table.shape} values, not rows of {width}")
    return check(Pulses(*table.T[:3], ui, *table.T[3:]))


# COMPOSITION
# The bridge compresses near its largest levels, and in the lane dpost carries the previous
# bit, so a bit's pulse depends on the bit before it. Each one adds the pulse of a one after
# a zero or after a one. Pulses taken against levels held since the operating point show a
# dependence several times larger than a data stream does, so these are taken in a stream.
# Between code 0, where the post groups are off, and FULL_CODE, they are interpolated in the code.

@dataclass
class Taps:
    """The pulses that make up the received wave at one post code, on the pulse grid."""
    time: np.ndarray
    after_zero: np.ndarray
    after_one: np.ndarray
    ui: float


def taps_at(pulses, code):
    if pulses.after_zero is None:
        delayed = np.concatenate([np.zeros(pulses.per_ui), pulses.post[:-pulses.per_ui]])
        plain = pulses.main + code * delayed
        return Taps(pulses.time, plain, plain, pulses.ui)
    share = code / FULL_CODE
    return Taps(pulses.time, pulses.main + share * (pulses.after_zero - pulses.main),
                pulses.main + share * (pulses.after_one - pulses.main), pulses.ui)


def pulse_at(pulses, code):
    """A lone one at a post code: the main tap, and the post tap a UI later."""
    return taps_at(pulses, code).after_zero


# CURSORS FROM WHOLE STREAMS
# At ss_hot a bit's pulse depends on more than the bit before it, so a pulse taken around a
# single set bit holds the pattern around that bit: its cursors near the peak moved by up to
# 5 mV between set bits, and the model's eye by 10 mV. The cursors near the peak are
# therefore fitted by least squares to the pulse bench's whole streams, where every pattern
# counts, and the tail beyond them is kept as the set bits gave it.

REFIT_CURSORS = range(-2, 4)   # from the peak of after_zero


@dataclass
class Stream:
    """A transistor stream on the pulse grid: bits a UI apart from the first bit's launch,
    with every bit before them low, and the differential less its level with every bit low."""
    bits: np.ndarray
    wave: np.ndarray


def _design(bits, span, rows):
    """The weights of every cursor of after_zero and of after_one in each of rows samples,
    one UI apart."""
    previous = np.concatenate([[0], bits[:-1]])
    index = np.arange(rows)[:, None] - np.arange(span)[None, :]
    weights = []
    for value in (bits * (1 - previous), bits * previous):
        inside = (index >= 0) & (index < bits.size)
        weights.append(np.where(inside, value[np.clip(index, 0, bits.size - 1)], 0).astype(float))
    return weights


def refit(pulses, streams, cursors=REFIT_CURSORS):
    """The stream pulses with after_zero and after_one at the given cursors replaced by the
    least-squares fit to the streams; raises ModelError when the streams can't fix them."""
    pulses = check(pulses)
    if pulses.after_zero is None:
        raise ModelError("only stream pulses can be fitted to streams")
    if not streams:
        raise ModelError("no stream to fit the pulses to")
    per_ui = pulses.per_ui
    span = math.ceil(pulses.time.size / per_ui)
    centre = int(np.argmax(pulses.after_zero)) // per_ui
    chosen = np.array([centre + cursor for cursor in cursors])
    if chosen.min() < 0 or chosen.max() >= span:
        raise ModelError("the fitted cursors reach outside the pulse record")
    kept = np.setdiff1d(np.arange(span), chosen)
    padded = [np.concatenate([pulse, np.zeros(span * per_ui - pulse.size)])
              for pulse in (pulses.after_zero, pulses.after_one)]
    streams = [Stream(_bits(stream.bits), np.asarray(stream.wave, dtype=float)) for stream in streams]
    if any(stream.wave.ndim != 1 or not np.all(np.isfinite(stream.wave)) for stream in streams):
        raise ModelError("a stream's wave is not a finite list of values")

    designs = [_design(stream.bits, span, math.ceil(stream.wave.size / per_ui)) for stream in streams]
    fitted = [pulse.copy() for pulse in padded]
    for phase in range(per_ui):
        known, unknown, wanted = [], [], []
        for stream, (after_zero, after_one) in zip(streams, designs):
            samples = stream.wave[phase::per_ui]
            after_zero, after_one = after_zero[:samples.size], after_one[:samples.size]
            wanted.append(samples)
            known.append(after_zero[:, kept] @ padded[0][kept * per_ui + phase]
                         + after_one[:, kept] @ padded[1][kept * per_ui + phase])
            unknown.append(np.hstack([after_zero[:, chosen], after_one[:, chosen]]))
        matrix = np.vstack(unknown)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ModelError("the streams hold too few patterns to fix the cursors near the peak")
        solution = np.linalg.lstsq(matrix, np.concatenate(wanted) - np.concatenate(known), rcond=None)[0]
        fitted[0][chosen * per_ui + phase] = solution[:chosen.size]
        fitted[1][chosen * per_ui + phase] = solution[chosen.size:]
    size = pulses.time.size
    return check(Pulses(pulses.time, pulses.main, pulses.post, pulses.ui, fitted[0][:size], fitted[1][:size]))


# PEAK DISTORTION

def worst_heights(taps, offsets):
    """Worst-case inner eye height at sampling instants offset from the lone one's peak.

    Every bit's share of a sample depends on that bit and the one before it, so the lowest
    one and the highest zero over all patterns are found by one pass over the bits, oldest
    first, keeping the extreme sum so far for either value of the latest bit. When the pulse
    is the same after either bit, this is the main cursor less the magnitude of every other
    cursor. Outside the record the pulses are taken as zero.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    time, ui = taps.time, taps.ui
    peak = time[np.argmax(taps.after_zero)]
    first = math.floor((time[0] - peak) / ui) - 2
    last = math.ceil((time[-1] - peak) / ui) + 2
    cursors = np.arange(last, first - 1, -1)

    def sampled(pulse):
        return np.interp(peak + offsets[:, None] + cursors[None, :] * ui, time, pulse, left=0.0, right=0.0)

    after_zero = sampled(taps.after_zero)
    after_one = sampled(taps.after_one)

    def extreme(value, pick, barred):
        zero = one = np.zeros(offsets.size)
        for index, cursor in enumerate(cursors):
            zero, one = pick(zero, one), pick(zero + after_zero[:, index], one + after_one[:, index])
            if cursor == 0 and value == 1:
                zero = np.full(offsets.size, barred)
            elif cursor == 0:
                one = np.full(offsets.size, barred)
        return pick(zero, one)

    return extreme(1, np.minimum, np.inf) - extreme(0, np.maximum, -np.inf)


@dataclass
class Margin:
    code: int
    offsets: np.ndarray    # sampling instant from the lone one's peak, s
    heights: np.ndarray    # worst-case eye height there without the budget, V
    height: float          # eye height at the target BER with the budget, V
    offset: float          # sampling instant of that height, s
    width: float           # share of the UI open at the target BER with the budget, negative when shut

    @property
    def worst_case(self):
        return float(self.heights.max())


def margins(taps, budget, code=0, steps=64):
    """Eye height and open width at the target BER for one post code's pulses."""
    ui = taps.ui
    step = ui / steps
    offsets = np.arange(-steps, steps + 1) * step
    heights = worst_heights(taps, offsets)
    jitter = budget.jitter

    def jittered(points):
        points = np.atleast_1d(points)
        ends = worst_heights(taps, np.concatenate([points - jitter, points + jitter])).reshape(2, -1).min(axis=0)
        inside = (offsets[None, :] > points[:, None] - jitter) & (offsets[None, :] < points[:, None] + jitter)
        return np.minimum(ends, np.where(inside, heights[None, :], np.inf).min(axis=1)) - budget.voltage

    # best instant on the grid, then between its neighbours
    centre = offsets[np.abs(offsets) <= ui / 2]
    values = jittered(centre)
    grid_best = centre[int(np.argmax(values))]
    refined = optimize.minimize_scalar(lambda x: -float(jittered(x)[0]), bounds=(grid_best - step, grid_best + step),
                                       method="bounded", options={"xatol": ui * 1e-5})
    offset, height = grid_best, float(values.max())
    if refined.success and -refined.fun > height:
        offset, height = float(refined.x), float(-refined.fun)

    return Margin(code, offsets, heights, height, offset, _open_width(taps, offsets, heights, budget))


def _open_width(taps, offsets, heights, budget):
    """Width in UI where the worst-case eye clears the voltage budget, less the jitter on both sides."""
    ui = taps.ui
    level = heights - budget.voltage
    best = int(np.argmax(level))
    if level[best] <= 0:
        return -2 * budget.jitter / ui

    def above(x):
        return float(worst_heights(taps, [x])[0]) - budget.voltage

    edges = []
    for direction in (-1, 1):
        index = best
        while 0 <= index + direction < offsets.size and level[index + direction] > 0:
            index += direction
        outer = index + direction
        if not 0 <= outer < offsets.size:
            edges.append(offsets[index])
            continue
        edges.append(optimize.brentq(above, *sorted((offsets[index], offsets[outer])), xtol=ui * 1e-6))
    return (edges[1] - edges[0] - 2 * budget.jitter) / ui


@dataclass
class Choice:
    best: Margin
    rows: list    # a Margin for every code

    @property
    def code(self):
        return self.best.code


def choose(pulses, budget=Budget(), codes=CODES):
    """The post code with the tallest eye at the target BER, the wider eye on a tie."""
    pulses = check(pulses)
    rows = [margins(taps_at(pulses, code), budget, code) for code in codes]
    best = max(rows, key=lambda row: (round(row.height, 9), round(row.width, 6)))
    return Choice(best, rows)


# BIT SEQUENCES

def sequence_wave(pulses, code, bits, before=None):
    """Received differential waveform of bits after the bits 'before'.

    Without 'before' the pattern is taken as repeating, so it is preceded by its own end;
    the bit before the first of the stream is a zero. The level with every bit low is half
    the all-ones DC swing below zero, as for a balanced driver. Returns the time, the
    waveform and the start of the judged bits' window (half a UI before the first judged
    bit's pulse peak).
    """
    pulses = check(pulses)
    bits = _bits(bits)
    taps = taps_at(pulses, code)
    per_ui = pulses.per_ui
    span = math.ceil(taps.time.size / per_ui)
    if before is None:
        before = np.tile(bits, span // bits.size + 1)[-span:]
    before = _bits(before, allow_empty=True)
    stream = np.concatenate([before, bits])
    previous = np.concatenate([[0], stream[:-1]])

    def train(weights):
        spaced = np.zeros(stream.size * per_ui)
        spaced[::per_ui] = weights
        return spaced

    level = -0.5 * taps.after_one.sum() / per_ui
    wave = (level + np.convolve(train(stream * (1 - previous)), taps.after_zero)
            + np.convolve(train(stream * previous), taps.after_one))
    time = pulses.time[0] + np.arange(wave.size) * pulses.step
    start = before.size * pulses.ui + pulses.time[np.argmax(taps.after_zero)] - pulses.ui / 2
    return time, wave, start


def sequence_eye(pulses, code, bits, before=None, steps=64):
    """Eye of a bit sequence at a post code, measured as the lane measures its transistor eye."""
    time, wave, start = sequence_wave(pulses, code, bits, before)
    bits = _bits(bits)
    return measure.eye_scan(time, wave, start, pulses.ui, bits.size, bits, steps=steps)


def _bits(bits, allow_empty=False):
    bits = np.asarray(bits)
    if bits.ndim != 1 or (bits.size == 0 and not allow_empty):
        raise ModelError("bits must be a flat, non-empty sequence")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    return bits.astype(np.int8)
