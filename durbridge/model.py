import math
import re
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from durbridge import measure

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PRE_CODES = range(8)
POST_CODES = range(20)
TARGET_BER = 1e-12
PEAK_FILE = ROOT / "spice/ffe_budget.sp"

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
HEADER = "time main pre post"
PATTERN_HEADER = "time main pre post one_00 one_01 one_10 one_11 zero_11"
CODES_LINE = re.compile(r"^codes pre=(\d+) post=(\d+) tail=(\d+)$")

Codes = namedtuple("Codes", "pre post tail")


class ModelError(ValueError):
    """Pulse data that the model can't use: missing, garbled, not finite or too short."""


# PEAK CURRENT

@dataclass(frozen=True)
class Peak:
    current: float     # largest driver current, A
    units: int         # units of the main tap
    top: int           # reset tail code, the largest that the FFE writes
    main: dict         # main-tap current by tail code, A

    def tail(self, pre, post):
        """The largest tail code up to the top whose (units + pre + post) units stay within the peak."""
        fitting = [code for code in self.main if code <= self.top
                   and (self.units + pre + post) / self.units * self.main[code] <= self.current * (1 + 1e-9)]
        if not fitting:
            raise ModelError(f"no tail code keeps pre {pre} and post {post} within the peak current")
        return max(fitting)

    def scale(self, tail):
        """Unit current of a tail code over that of the top code."""
        if tail not in self.main:
            raise ModelError(f"tail code {tail} is not in the peak current file")
        return self.main[tail] / self.main[self.top]

    def codes(self, pre, post):
        return Codes(int(pre), int(post), self.tail(pre, post))


SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "": 1.0}


def read_peak(path=PEAK_FILE):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing peak current file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        found = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(m|u|n|)", line.strip())
        if words[0].lower() != ".param" or not found:
            raise ModelError(f"{path}:{number} is not a '.param name=value' line")
        values[found.group(1)] = float(found.group(2)) * SUFFIX[found.group(3)]
    main = {int(name.rsplit("_", 1)[1]): value for name, value in values.items()
            if name.startswith("tail_main_current_")}
    missing = [name for name in ("ffe_peak_current", "ffe_main_units", "ffe_top_tail") if name not in values]
    if missing or not main:
        raise ModelError(f"{path} lacks {', '.join(missing) or 'the tail codes'}")
    peak = Peak(values["ffe_peak_current"], int(values["ffe_main_units"]), int(values["ffe_top_tail"]), main)
    if peak.top not in main or any(value <= 0 for value in main.values()):
        raise ModelError(f"{path} gives no positive main current for every tail code")
    return peak


# PULSES

@dataclass
class Pulses:
    """Differential pulse responses at the receiver on a uniform grid, each on the time base
    of the bit that makes it, at the top tail code.

    main is a lone one with both taps off. pre and post are what one unit of that tap adds
    to the lone one. ones holds a one's pulse at the stream codes, taken in data streams,
    by the bit before it and the bit after it (ones[before][after]), and between what a
    zero between two ones adds there. Without them the taps superpose.
    """
    time: np.ndarray
    main: np.ndarray
    pre: np.ndarray
    post: np.ndarray
    ui: float = UI
    ones: np.ndarray = None
    codes: Codes = None
    between: np.ndarray = None

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @property
    def per_ui(self):
        return int(round(self.ui / self.step))


def _settled(pulse, per_ui, name):
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ModelError(f"the {name} pulse has no positive peak")
    if peak < BEFORE_PEAK_UI * per_ui or pulse.size - 1 - peak < AFTER_PEAK_UI * per_ui:
        raise ModelError(f"the record must hold {BEFORE_PEAK_UI} UI before the {name} peak and "
                         f"{AFTER_PEAK_UI} UI after it")
    if np.max(np.abs(pulse[-per_ui:])) > TAIL_SHARE * pulse[peak]:
        raise ModelError(f"the record ends before the {name} pulse has settled")


def check(pulses):
    """The pulses, or ModelError when they can't be used."""
    time = np.asarray(pulses.time, dtype=float)
    columns = [np.asarray(pulse, dtype=float) for pulse in (pulses.main, pulses.pre, pulses.post)]
    if time.ndim != 1 or time.size < 2 or any(pulse.shape != time.shape for pulse in columns):
        raise ModelError("pulse columns are missing or of unequal length")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(pulse)) for pulse in columns)):
        raise ModelError("a pulse holds values that are not finite")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("the pulse grid is not uniform and increasing")
    per_ui = pulses.ui / step
    if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 4:
        raise ModelError(f"the pulse step {step:.4g} s does not divide the UI into 4 or more points")
    per_ui = int(round(per_ui))
    _settled(columns[0], per_ui, "main")
    ones, codes = pulses.ones, pulses.codes
    if (ones is None) != (codes is None):
        raise ModelError("pattern pulses come with the codes that they were taken at, and only with them")
    if ones is not None:
        ones = np.asarray(ones, dtype=float)
        if ones.shape != (2, 2, time.size):
            raise ModelError("pulse columns are missing or of unequal length")
        if not np.all(np.isfinite(ones)):
            raise ModelError("a pulse holds values that are not finite")
        for before, after in np.ndindex(2, 2):
            _settled(ones[before, after], per_ui, f"{before}1{after} pattern")
        codes = Codes(*(int(code) for code in codes))
    between = None if ones is None else np.zeros_like(time) if pulses.between is None else \
        np.asarray(pulses.between, dtype=float)
    if between is not None and (between.shape != time.shape or not np.all(np.isfinite(between))):
        raise ModelError("the pulse of a zero between ones is missing, of unequal length or not finite")
    return Pulses(time, *columns, pulses.ui, ones, codes, between)


def write_pulses(path, pulses):
    columns = [pulses.time, pulses.main, pulses.pre, pulses.post]
    header = HEADER
    if pulses.ones is not None:
        columns += [pulses.ones[before, after] for before, after in np.ndindex(2, 2)]
        columns.append(pulses.between if pulses.between is not None else np.zeros_like(pulses.time))
        pre, post, tail = pulses.codes
        header = f"{PATTERN_HEADER}\ncodes pre={pre} post={post} tail={tail}"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def read_pulses(path, ui=UI):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing pulse file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() not in (HEADER.split(), PATTERN_HEADER.split()):
        raise ModelError(f"{path} does not begin with the line '{HEADER}' or '{PATTERN_HEADER}'")
    width = len(lines[0].split())
    codes, body = None, lines[1:]
    if width > 4:
        found = CODES_LINE.match(body[0].strip()) if body else None
        if not found:
            raise ModelError(f"{path} does not give the pattern pulses' codes on its second line")
        codes, body = Codes(*(int(value) for value in found.groups())), body[1:]
    try:
        table = np.loadtxt(body, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != width:
        raise ModelError(f"{path} holds {table.shape} values, not rows of {width}")
    ones = table.T[4:8].reshape(2, 2, -1) if width > 4 else None
    between = table.T[8] if width > 4 else None
    return check(Pulses(*table.T[:4], ui, ones, codes, between))


# COMPOSITION
# A one's pulse at codes (Q, P, tail c) is
#   h_ab = s(c) (main + Q pre + P post) + s(c)/s(c*) (ones_ab - s(c*) (main + Q* pre + P* post))
# where a and b are the bits before and after it, (Q*, P*, c*) the stream codes and s the
# unit current against the top tail code. A zero between two ones adds s(c)/s(c*) z_11.
# The pattern terms are what the streams show beyond superposition; away from the stream
# codes the taps superpose with the unit pulses. Without stream pulses every h_ab is the
# superposed pulse and z_11 is zero.

@dataclass
class Taps:
    """A one's pulse by the bit before and after it (ones[before][after]) at one set of
    codes, and what a zero between two ones adds."""
    time: np.ndarray
    ones: np.ndarray
    ui: float
    between: np.ndarray = None

    def __post_init__(self):
        if self.between is None:
            self.between = np.zeros_like(self.time)

    @property
    def lone(self):
        return self.ones[0, 0]


def superposed(pulses, pre, post):
    return pulses.main + pre * pulses.pre + post * pulses.post


def taps_at(pulses, codes, peak=None):
    peak = read_peak() if peak is None else peak
    pre, post, tail = codes
    if tail is None:
        tail = peak.tail(pre, post)
    scale = peak.scale(tail)
    plain = scale * superposed(pulses, pre, post)
    if pulses.ones is None:
        return Taps(pulses.time, np.broadcast_to(plain, (2, 2, plain.size)).copy(), pulses.ui)
    stream = pulses.codes
    at_stream = peak.scale(stream.tail)
    terms = pulses.ones - at_stream * superposed(pulses, stream.pre, stream.post)
    between = np.zeros_like(plain) if pulses.between is None else pulses.between
    return Taps(pulses.time, plain + scale / at_stream * terms, pulses.ui, scale / at_stream * between)


def pulse_at(pulses, codes, peak=None):
    """A lone one between zeros at the codes."""
    return taps_at(pulses, codes, peak).lone


# CURSORS FROM WHOLE STREAMS
# The pattern pulses start as the superposed pulse at the stream codes, and their cursors
# near the peak are fitted by least squares to a transistor stream at those codes, where
# every pattern counts; the tail beyond them is kept. A stream fixes only the sum of a one's
# dependence on the bit after it and the next one's dependence on the bit before it, so the
# first is taken as zero (h_01 = h_00) and carried by h_10. Every composed wave is the same
# for either share. The zero between two ones is fitted with them: at Q = 3 and P = 17 it
# sits at -52 units, as compressed as a lone one.

REFIT_CURSORS = range(-2, 4)   # from the lone one's peak
FITTED = ((1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1))  # (bit, before, after); h_01 stays equal to h_00


@dataclass
class Stream:
    """A transistor stream on the pulse grid at the stream codes: bits a UI apart from the
    first bit's launch, with every bit before them low, and the differential less its level
    with every bit low."""
    bits: np.ndarray
    wave: np.ndarray


def _patterns(bits):
    """Weights of every fitted pulse at each bit: one where the bit and those around it make
    its pattern, h_01 counted as h_00."""
    before = np.concatenate([[0], bits[:-1]])
    after = np.concatenate([bits[1:], [0]])
    return [(bits == bit) * (before == a) * ((after == b) | (bit == 1) & (a == 0)) for bit, a, b in FITTED]


def _design(bits, span, rows):
    index = np.arange(rows)[:, None] - np.arange(span)[None, :]
    inside = (index >= 0) & (index < bits.size)
    return [np.where(inside, weight[np.clip(index, 0, bits.size - 1)], 0).astype(float)
            for weight in _patterns(bits)]


def refit(pulses, streams, cursors=REFIT_CURSORS, skip=0):
    """The pattern pulses with their cursors near the peak replaced by the least-squares fit
    to the streams after their first skip UI; raises ModelError when the streams can't fix them."""
    pulses = check(pulses)
    if pulses.ones is None:
        raise ModelError("only pattern pulses can be fitted to streams")
    if not streams:
        raise ModelError("no stream to fit the pulses to")
    per_ui = pulses.per_ui
    span = math.ceil(pulses.time.size / per_ui)
    centre = int(np.argmax(pulses.ones[0, 0])) // per_ui
    chosen = np.array([centre + cursor for cursor in cursors])
    if chosen.min() < 0 or chosen.max() >= span:
        raise ModelError("the fitted cursors reach outside the pulse record")
    kept = np.setdiff1d(np.arange(span), chosen)
    padded = [np.concatenate([pulses.ones[a, b] if bit else pulses.between, np.zeros(span * per_ui - pulses.time.size)])
              for bit, a, b in FITTED]
    streams = [Stream(_bits(stream.bits), np.asarray(stream.wave, dtype=float)) for stream in streams]
    if any(stream.wave.ndim != 1 or not np.all(np.isfinite(stream.wave)) for stream in streams):
        raise ModelError("a stream's wave is not a finite list of values")

    designs = [_design(stream.bits, span, math.ceil(stream.wave.size / per_ui)) for stream in streams]
    fitted = [pulse.copy() for pulse in padded]
    for phase in range(per_ui):
        known, unknown, wanted = [], [], []
        for stream, design in zip(streams, designs):
            samples = stream.wave[phase::per_ui][skip:]
            design = [weights[skip:skip + samples.size] for weights in design]
            wanted.append(samples)
            known.append(sum(weights[:, kept] @ pulse[kept * per_ui + phase] for weights, pulse in zip(design, padded)))
            unknown.append(np.hstack([weights[:, chosen] for weights in design]))
        matrix = np.vstack(unknown)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ModelError("the streams hold too few patterns to fix the cursors near the peak")
        solution = np.linalg.lstsq(matrix, np.concatenate(wanted) - np.concatenate(known), rcond=None)[0]
        for number, pulse in enumerate(fitted):
            pulse[chosen * per_ui + phase] = solution[number * chosen.size:(number + 1) * chosen.size]
    size = pulses.time.size
    lone, after_one, flanked, between = (pulse[:size] for pulse in fitted)
    ones = np.array([[lone, lone], [after_one, flanked]])
    return check(Pulses(pulses.time, pulses.main, pulses.pre, pulses.post, pulses.ui, ones, pulses.codes, between))


# PEAK DISTORTION

def worst_heights(taps, offsets):
    """Worst-case inner eye height at sampling instants offset from the lone one's peak.

    A bit's share of a sample depends on that bit and the bits either side of it, so the
    lowest one and the highest zero over all patterns are found by one pass over the bits,
    oldest first, keeping the extreme sum so far for each value of the latest two bits.
    When every pattern's pulse is the same, this is the main cursor less the magnitude of
    every other cursor. Outside the record the pulses are taken as zero.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    time, ui = taps.time, taps.ui
    peak = time[np.argmax(taps.lone)]
    first = math.floor((time[0] - peak) / ui) - 2
    last = math.ceil((time[-1] - peak) / ui) + 2
    cursors = np.arange(last, first - 1, -1)
    instants = peak + offsets[:, None] + cursors[None, :] * ui
    shares = np.array([[np.interp(instants, time, taps.ones[a, b], left=0.0, right=0.0) for b in (0, 1)]
                       for a in (0, 1)])
    between = np.interp(instants, time, taps.between, left=0.0, right=0.0)

    def extreme(value, pick, barred):
        # sums[a][b]: bits a then b are the latest two, their own shares not yet added
        sums = np.zeros((2, 2, offsets.size))
        for index, cursor in enumerate(cursors):
            share = shares[:, :, :, index]
            zero = pick(sums[0, 0], sums[1, 0])
            zero_then = [zero, pick(sums[0, 0], sums[1, 0] + between[:, index])]
            one_then = [pick(sums[0, 1] + share[0, after], sums[1, 1] + share[1, after]) for after in (0, 1)]
            sums = np.array([zero_then, one_then])
            if cursor == 0:
                sums[value ^ 1] = barred   # the bit at cursor 0 is now the earlier of the two
        return pick(pick(sums[0, 0], sums[0, 1]), pick(sums[1, 0], sums[1, 1]))

    return extreme(1, np.minimum, np.inf) - extreme(0, np.maximum, -np.inf)


@dataclass
class Margin:
    codes: Codes
    offsets: np.ndarray    # sampling instant from the lone one's peak, s
    heights: np.ndarray    # worst-case eye height there without the budget, V
    height: float          # eye height at the target BER with the budget, V
    offset: float          # sampling instant of that height, s
    width: float           # share of the UI open at the target BER with the budget, negative when shut

    @property
    def worst_case(self):
        return float(self.heights.max())


def margins(taps, budget, codes=Codes(0, 0, None), steps=64):
    """Eye height and open width at the target BER for one set of codes' pulses."""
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

    return Margin(codes, offsets, heights, height, offset, _open_width(taps, offsets, heights, budget))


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


# CHOICE

@dataclass
class Choice:
    best: Margin
    rows: dict = field(default_factory=dict)   # a Margin for every (pre, post) searched

    @property
    def codes(self):
        return self.best.codes

    @property
    def pre(self):
        return self.codes.pre

    @property
    def post(self):
        return self.codes.post

    @property
    def tail(self):
        return self.codes.tail

    def _range_end(self, top, below):
        if top not in self.rows or below not in self.rows:
            raise ModelError(f"codes {top} and {below} were not searched")
        return (self.rows[top].height - self.rows[below].height) * 1e3

    @property
    def post_range_end_mv(self):
        """Eye at 1e-12 at the top post code less that one code below, at the chosen pre code."""
        top = max(post for pre, post in self.rows)
        return self._range_end((self.pre, top), (self.pre, top - 1))

    @property
    def pre_range_end_mv(self):
        """Eye at 1e-12 at the top pre code less that one code below, at the chosen post code."""
        top = max(pre for pre, post in self.rows)
        return self._range_end((top, self.post), (top - 1, self.post))


def choose(pulses, budget=Budget(), pres=PRE_CODES, posts=POST_CODES, peak=None):
    """The pair of tap codes, each at its tail code, with the tallest eye at the target BER;
    on a tie the wider eye, then the fewer units."""
    pulses = check(pulses)
    peak = peak or read_peak()
    rows = {}
    for pre in pres:
        for post in posts:
            codes = peak.codes(pre, post)
            rows[(pre, post)] = margins(taps_at(pulses, codes, peak), budget, codes)
    best = max(rows.values(), key=lambda row: (round(row.height, 9), round(row.width, 6),
                                               -(row.codes.pre + row.codes.post), -row.codes.post))
    return Choice(best, rows)


# EYE MAP
# The rows are the search's own margins, so the chosen pair's row reads exactly as the bench
# prints its eye.

EYE_MAP_FILE = "eye_map.csv"
EYE_MAP_COMMENT = "# generated by durbridge/model.py"
EYE_MAP_COLUMNS = ("pre", "post", "tail", "eye_1e12_mv", "timing_margin_ui")
EyeMapRow = namedtuple("EyeMapRow", EYE_MAP_COLUMNS)


def write_eye_map(path, choice):
    """Every (pre, post) pair that the search scored, at the tail code that it scored it at."""
    lines = [EYE_MAP_COMMENT, ",".join(EYE_MAP_COLUMNS)]
    for (pre, post), row in sorted(choice.rows.items()):
        if (row.codes.pre, row.codes.post) != (pre, post):
            raise ModelError(f"the search filed codes {tuple(row.codes)} under pre {pre} and post {post}")
        lines.append(f"{pre},{post},{row.codes.tail},{row.height * 1e3:.6g},{row.width:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_eye_map(path):
    """The rows of an eye map by (pre, post); raises ModelError on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing eye map {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != EYE_MAP_COMMENT:
        raise ModelError(f"{path} does not begin with the line '{EYE_MAP_COMMENT}'")
    header = [name.strip() for name in lines[1].split(",")] if len(lines) > 1 else []
    missing = [name for name in EYE_MAP_COLUMNS if name not in header]
    if missing or len(header) != len(EYE_MAP_COLUMNS):
        raise ModelError(f"{path}:2 lacks the column {', '.join(missing)}" if missing else
                         f"{path}:2 is not the header '{','.join(EYE_MAP_COLUMNS)}'")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header):
            raise ModelError(f"{path}:{number} does not hold {len(header)} values")
        fields = dict(zip(header, words))
        try:
            codes = [int(fields[name]) for name in EYE_MAP_COLUMNS[:3]]
            values = [float(fields[name]) for name in EYE_MAP_COLUMNS[3:]]
        except ValueError:
            raise ModelError(f"{path}:{number} holds a value that is not a number: {line!r}") from None
        if min(codes) < 0 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number} holds a negative code or a value that is not finite")
        if tuple(codes[:2]) in rows:
            raise ModelError(f"{path}:{number} repeats pre {codes[0]} and post {codes[1]}")
        rows[tuple(codes[:2])] = EyeMapRow(*codes, *values)
    if not rows:
        raise ModelError(f"{path} holds no rows")
    return rows


# BIT SEQUENCES

def sequence_wave(pulses, codes, bits, before=None, after=None, peak=None):
    """Received differential waveform of bits after the bits 'before' and ahead of 'after'.

    Without 'before' the pattern is taken as repeating, so it is preceded by its own end and
    followed by its own start; otherwise the bits around the stream are zeros. The level with
    every bit low is half the all-ones DC swing below zero, as for a balanced driver. Returns
    the time, the waveform and the start of the judged bits' window (half a UI before the
    first judged bit's pulse peak).
    """
    pulses = check(pulses)
    bits = _bits(bits)
    taps = taps_at(pulses, codes, peak)
    per_ui = pulses.per_ui
    span = math.ceil(taps.time.size / per_ui)
    if before is None:
        before = np.tile(bits, span // bits.size + 1)[-span:]
        after = bits[:1] if after is None else after
    before = _bits(before, allow_empty=True)
    after = _bits([] if after is None else after, allow_empty=True)
    stream = np.concatenate([before, bits])
    previous = np.concatenate([[0], stream[:-1]])
    following = np.concatenate([stream[1:], after[:1], [0]])[:stream.size]

    def train(weights):
        spaced = np.zeros(stream.size * per_ui)
        spaced[::per_ui] = weights
        return spaced

    level = -0.5 * taps.ones[1, 1].sum() / per_ui
    wave = level + sum(np.convolve(train(stream * (previous == a) * (following == b)), taps.ones[a, b])
                       for a, b in np.ndindex(2, 2))
    wave = wave + np.convolve(train((1 - stream) * previous * following), taps.between)
    time = pulses.time[0] + np.arange(wave.size) * pulses.step
    start = before.size * pulses.ui + pulses.time[np.argmax(taps.lone)] - pulses.ui / 2
    return time, wave, start


def sequence_eye(pulses, codes, bits, before=None, after=None, steps=64, peak=None):
    """Eye of a bit sequence at the codes, measured as the lane measures its transistor eye."""
    time, wave, start = sequence_wave(pulses, codes, bits, before, after, peak)
    bits = _bits(bits)
    return measure.eye_scan(time, wave, start, pulses.ui, bits.size, bits, steps=steps)


def _bits(bits, allow_empty=False):
    bits = np.asarray(bits)
    if bits.ndim != 1 or (bits.size == 0 and not allow_empty):
        raise ModelError("bits must be a flat, non-empty sequence")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    return bits.astype(np.int8)
