from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured: missing, too short, or not finite."""


def _checked(t, v=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not finite and increasing")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasureError("waveform and time axis differ in length")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds NaN or infinite values")
    return t, v


def crossings(t, v, level=0.0, edge="both"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t, v = _checked(t, v)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[idx + 1]
    if edge == "rise":
        idx = idx[rising]
    elif edge == "fall":
        idx = idx[~rising]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def sample(t, v, times):
    """v at the given times, linearly interpolated; every time must lie inside the record."""
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sampling time outside the waveform")
    return np.interp(times, t, v)


# SENT BITS

def sent_bits(t, pins, strobe_times, threshold):
    """Bits on a parallel bus (pins[0] first in serial order) at each strobe time, flattened."""
    if len(pins) == 0:
        raise MeasureError("no data pins given")
    strobe_times = np.asarray(strobe_times, dtype=float)
    if strobe_times.size == 0:
        raise MeasureError("no strobe edge inside the record")
    words = np.array([sample(t, pin, strobe_times) > threshold for pin in pins])
    return words.T.reshape(-1).astype(np.int8)


# DECISION AND ALIGNMENT

@dataclass
class Decision:
    phase: float          # sampling offset within the UI, s
    shift: int            # received bit k compares with sent bit k + shift
    errors: int
    bits: int
    height: float         # inner eye height at this phase, V (negative when closed)


def _align(received, sent, max_shift):
    """Shift with the fewest errors, the latest on a tie: a periodic pattern also matches
    bits sent whole periods earlier, and the latest match is the one with the least delay."""
    n = received.size
    last = min(max_shift, sent.size - n)
    if last < 0:
        raise MeasureError("fewer sent bits than received bits")
    best = None
    for shift in range(last, -1, -1):
        errors = int(np.count_nonzero(received != sent[shift:shift + n]))
        if best is None or errors < best[1]:
            best = (shift, errors)
            if errors == 0:
                break
    return best


def decide(t, v, start, ui, nbits, sent, phase, sent_times=None):
    """Decide nbits from start + phase at one bit a UI, and align them with the sent bits.

    With sent_times, a bit can only be compared with bits sent before it was received.
    """
    times = start + phase + ui * np.arange(nbits)
    values = sample(t, v, times)
    received = (values > 0).astype(np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    max_shift = sent.size
    if sent_times is not None:
        sent_times = np.asarray(sent_times, dtype=float)
        if sent_times.shape != sent.shape:
            raise MeasureError("sent bits and their times differ in length")
        max_shift = int(np.searchsorted(sent_times, times[0], side="right")) - 1
        if max_shift < 0:
            raise MeasureError("no bit was sent before the window opened")
    shift, errors = _align(received, sent, max_shift)
    expected = sent[shift:shift + nbits].astype(bool)
    if expected.all() or not expected.any():
        raise MeasureError("the compared bits hold only one level")
    height = float(values[expected].min() - values[~expected].max())
    return Decision(phase, shift, errors, nbits, height)


@dataclass
class Eye:
    best: Decision
    width: float          # share of the UI with an open eye
    phases: np.ndarray
    heights: np.ndarray


def eye_scan(t, v, start, ui, nbits, sent, steps=64, sent_times=None):
    """Scan the sampling phase over one UI; the best phase has the tallest eye."""
    if steps < 4:
        raise ValueError("too few phase steps")
    phases = ui * np.arange(steps) / steps
    decisions = [decide(t, v, start, ui, nbits, sent, p, sent_times) for p in phases]
    heights = np.array([d.height for d in decisions])
    best = decisions[int(np.argmax(heights))]
    return Eye(best, _open_share(heights > 0), phases, heights)


def _open_share(is_open):
    """Longest cyclic run of open phases, as a share of all phases."""
    n = is_open.size
    if is_open.all():
        return 1.0
    run = longest = 0
    for flag in np.concatenate([is_open, is_open]):
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return min(longest, n) / n


# CLOCK AND DATA TIMING

def duty_mismatch(t, v, level, start=None, stop=None):
    """Mean high time less mean low time of a clock, s (positive when high is longer)."""
    t, v = _checked(t, v)
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if start is not None:
        rise, fall = rise[rise >= start], fall[fall >= start]
    if stop is not None:
        rise, fall = rise[rise <= stop], fall[fall <= stop]
    if rise.size < 2 or fall.size < 2:
        raise MeasureError("fewer than two clock periods")
    highs = [f - r for r in rise for f in fall[fall > r][:1] if f - r > 0]
    lows = [r - f for f in fall for r in rise[rise > f][:1] if r - f > 0]
    if not highs or not lows:
        raise MeasureError("clock edges do not alternate")
    return float(np.mean(highs) - np.mean(lows))


def ui_mismatch(t, v, ui, start, stop):
    """Even/odd UI mismatch of an NRZ waveform from its zero crossings, s.

    Crossings are folded on the UI to find the mean boundary, and each is numbered by its
    boundary. Crossings are averaged apart by edge (rise or fall) and by the run before them
    (one UI or longer), and the odd-less-even gaps of those four classes are averaged.
    Pulse-width distortion moves all rises against all falls, and data-dependent jitter moves
    a crossing after a one-UI run against one after a longer run; both cancel however a short
    pattern spreads its classes over the two parities.
    """
    t, v = _checked(t, v)
    every, rising = _transitions(t, v)
    inside = (every >= start) & (every <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few data transitions")
    centre = np.angle(np.mean(np.exp(2j * np.pi * (every[inside] - start) / ui))) / (2 * np.pi) * ui
    index = np.round((every - start - centre) / ui).astype(int)
    residual = every - start - centre - index * ui
    return float(abs(_parity_gap(rising, index, residual, inside)))


# A lane boundary must lie at least this far from the midway phase between the two parities.
PARITY_MARGIN = 15e-12


def clock_phase(times, clock_rises, period):
    """Time of each event after the latest clock rise before it, s."""
    times = np.asarray(times, dtype=float)
    rises = np.asarray(clock_rises, dtype=float)
    if rises.size < 2:
        raise MeasureError("fewer than two clock rises")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing / period - 1) > 0.05):
        raise MeasureError(f"the clock rises are not {period * 1e12:.1f} ps apart")
    if times.size and (times.min() < rises[0] or times.max() > rises[-1] + period):
        raise MeasureError("an event lies outside the clock record")
    latest = rises[np.searchsorted(rises, times, side="right") - 1]
    return times - latest


def signed_ui_mismatch(t, v, ui, start, stop, clock_rises, even_phase, margin=PARITY_MARGIN):
    """Even UI less odd UI of an NRZ waveform, s, with the parity of each boundary taken
    from its phase against the clock rises (the clock at half the bit rate). even_phase is
    the phase of a boundary that opens an even UI. Crossings are averaged by class as in
    ui_mismatch."""
    t, v = _checked(t, v)
    every, rising = _transitions(t, v)
    inside = (every >= start) & (every <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few data transitions")
    every, rising = every[inside], rising[inside]
    offset = (clock_phase(every, clock_rises, 2 * ui) - even_phase + ui) % (2 * ui) - ui
    steps = np.round(offset / ui).astype(int)
    residual = offset - steps * ui
    worst = np.max(np.abs(residual))
    if worst > ui / 2 - margin:
        raise MeasureError(f"a boundary lies {worst * 1e12:.1f} ps from the even-UI phase or a UI from it, "
                           f"too close to midway to give its parity")
    boundary = every - residual
    run = np.round(np.diff(boundary, prepend=boundary[0] - 2 * ui) / ui).astype(int)
    index = np.cumsum(run)
    index += steps[0] % 2 - index[0] % 2
    if np.any(index % 2 != steps % 2):
        raise MeasureError("the boundary count and the clock disagree on a parity")
    return float(_parity_gap(rising, index, residual, np.ones(every.size, bool)))


def _transitions(t, v):
    """Zero crossings in time order, and whether each rises."""
    rises, falls = crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")
    order = np.argsort(np.concatenate([rises, falls]))
    every = np.concatenate([rises, falls])[order]
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    return every, rising


def _parity_gap(rising, index, residual, inside):
    """Twice the mean odd-less-even gap over the four classes of crossing."""
    run = np.diff(index, prepend=index[0] - 2)
    gaps = []
    for edge, name in ((True, "rise"), (False, "fall")):
        for after_one in (True, False):
            chosen = inside & (rising == edge) & ((run == 1) == after_one)
            even = residual[chosen & (index % 2 == 0)]
            odd = residual[chosen & (index % 2 == 1)]
            if even.size < 2 or odd.size < 2:
                run_name = "a one-UI run" if after_one else "a longer run"
                raise MeasureError(f"{name} transitions after {run_name} at only one boundary parity")
            gaps.append(odd.mean() - even.mean())
    return 2 * np.mean(gaps)


def energy_per_bit(t, current, vdd, start, stop, bit_rate):
    """Mean power that a supply delivers over [start, stop], divided by the bit rate, J.

    current is the current out of the supply's positive terminal (ngspice reports it negated).
    """
    energy = supply_energy_per_bit(t, current, vdd, start, stop, bit_rate)
    if energy <= 0:
        raise MeasureError("the supply delivers no charge in the window")
    return energy


def supply_energy_per_bit(t, current, vdd, start, stop, bit_rate):
    """As energy_per_bit, but a supply that delivers no charge or takes some back reads zero
    or less, as the remainder of a split supply can."""
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("energy window outside the waveform")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the energy window")
    tt, ii = t[inside], current[inside]
    charge = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    return charge / (tt[-1] - tt[0]) * vdd / bit_rate


