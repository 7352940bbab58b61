import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from durbridge import measure

UI = 62.5e-12
CODES = range(16)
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


class ModelError(ValueError):
    """Pulse data that the model can't use: missing, garbled, not finite or too short."""


@dataclass
class Pulses:
    """Differential pulse responses at the receiver on a uniform grid from the data launch.

    main is one UI high on dmain at post code 0. post is one UI high on dpost for a single
    post unit, with the sign that the circuit gives it, launched at the same time as main.
    """
    time: np.ndarray
    main: np.ndarray
    post: np.ndarray
    ui: float = UI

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
    peak = int(np.argmax(main))
    if main[peak] <= 0:
        raise ModelError("the main pulse has no positive peak")
    if peak < BEFORE_PEAK_UI * per_ui or main.size - 1 - peak < AFTER_PEAK_UI * per_ui:
        raise ModelError(f"the record must hold {BEFORE_PEAK_UI} UI before the main peak and "
                         f"{AFTER_PEAK_UI} UI after it")
    if np.max(np.abs(main[-per_ui:])) > TAIL_SHARE * main[peak]:
        raise ModelError("the record ends before the main pulse has settled")
    return Pulses(time, main, post, pulses.ui)


def write_pulses(path, pulses):
    table = np.column_stack([pulses.time, pulses.main, pulses.post])
    np.savetxt(path, table, header=HEADER, comments="", fmt="%.9e")


def read_pulses(path, ui=UI):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing pulse file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER.split():
        raise ModelError(f"{path} does not begin with the line '{HEADER}'")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise ModelError(f"{path} holds {table.shape} values, not rows of three")
    return check(Pulses(table[:, 0], table[:, 1], table[:, 2], ui))


# COMPOSITION

def pulse_at(pulses, code):
    """Main tap plus code units of the post tap, which carries the previous bit."""
    delayed = np.concatenate([np.zeros(pulses.per_ui), pulses.post[:-pulses.per_ui]])
    return pulses.main + code * delayed


# PEAK DISTORTION

def worst_heights(time, pulse, ui, offsets):
    """Worst-case inner eye height at sampling instants offset from the pulse peak.

    The main cursor is the pulse at the instant and every other cursor, one UI apart, closes
    the eye by its magnitude. Outside the record the pulse is taken as zero.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    peak = time[np.argmax(pulse)]
    first = math.floor((time[0] - peak) / ui) - 2
    last = math.ceil((time[-1] - peak) / ui) + 2
    k = np.arange(first, last + 1)
    samples = np.interp(peak + offsets[:, None] + k[None, :] * ui, time, pulse, left=0.0, right=0.0)
    main = samples[:, k == 0][:, 0]
    isi = np.abs(samples[:, k != 0]).sum(axis=1)
    return main - isi


@dataclass
class Margin:
    code: int
    offsets: np.ndarray    # sampling instant from the pulse peak, s
    heights: np.ndarray    # worst-case eye height there without the budget, V
    height: float          # eye height at the target BER with the budget, V
    offset: float          # sampling instant of that height, s
    width: float           # share of the UI open at the target BER with the budget, negative when shut

    @property
    def worst_case(self):
        return float(self.heights.max())


def margins(time, pulse, ui, budget, code=0, steps=64):
    """Eye height and open width at the target BER for one pulse."""
    step = ui / steps
    offsets = np.arange(-steps, steps + 1) * step
    heights = worst_heights(time, pulse, ui, offsets)
    jitter = budget.jitter

    def jittered(offset):
        inside = offsets[(offsets > offset - jitter) & (offsets < offset + jitter)]
        points = np.concatenate([[offset - jitter, offset + jitter], inside])
        return float(worst_heights(time, pulse, ui, points).min()) - budget.voltage

    # best instant on the grid, then between its neighbours
    centre = offsets[np.abs(offsets) <= ui / 2]
    values = np.array([jittered(x) for x in centre])
    grid_best = centre[int(np.argmax(values))]
    refined = optimize.minimize_scalar(lambda x: -jittered(x), bounds=(grid_best - step, grid_best + step),
                                       method="bounded", options={"xatol": ui * 1e-5})
    offset, height = grid_best, float(values.max())
    if refined.success and -refined.fun > height:
        offset, height = float(refined.x), float(-refined.fun)

    return Margin(code, offsets, heights, height, offset, _open_width(time, pulse, ui, offsets, heights, budget))


def _open_width(time, pulse, ui, offsets, heights, budget):
    """Width in UI where the worst-case eye clears the voltage budget, less the jitter on both sides."""
    level = heights - budget.voltage
    best = int(np.argmax(level))
    if level[best] <= 0:
        return -2 * budget.jitter / ui

    def above(x):
        return float(worst_heights(time, pulse, ui, [x])[0]) - budget.voltage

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
    rows = [margins(pulses.time, pulse_at(pulses, code), pulses.ui, budget, code) for code in codes]
    best = max(rows, key=lambda row: (round(row.height, 9), round(row.width, 6)))
    return Choice(best, rows)


# BIT SEQUENCES

def sequence_wave(pulses, code, bits, before=None):
    """Received differential waveform of bits after the bits 'before', by superposing pulses.

    Without 'before' the pattern is taken as repeating, so it is preceded by its own end.
    The level with every bit low is half the pulse's DC swing below zero, as for a
    balanced driver. Returns the time, the waveform and the start of the judged bits'
    window (half a UI before the first judged bit's pulse peak).
    """
    pulses = check(pulses)
    bits = _bits(bits)
    pulse = pulse_at(pulses, code)
    per_ui = pulses.per_ui
    span = math.ceil(pulse.size / per_ui)
    if before is None:
        before = np.tile(bits, span // bits.size + 1)[-span:]
    before = _bits(before, allow_empty=True)
    stream = np.concatenate([before, bits])
    train = np.zeros(stream.size * per_ui)
    train[::per_ui] = stream
    level = -0.5 * pulse.sum() / per_ui
    wave = level + np.convolve(train, pulse)
    time = pulses.time[0] + np.arange(wave.size) * pulses.step
    start = before.size * pulses.ui + pulses.time[np.argmax(pulse)] - pulses.ui / 2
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
