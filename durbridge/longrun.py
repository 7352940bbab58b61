import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import stats

from durbridge import model, progress
from durbridge.model import Budget, ModelError

PRBS31_TAPS = (31, 28)     # x^31 + x^28 + 1, as rtl/txlogic.sv sets prbs_generator
BITS = 2**20
SEED = 31
CHUNK = 2**15              # bits per matrix product
PATTERNS = ((0, 0), (0, 1), (1, 0), (1, 1))   # a one's bits before and after; then a zero between ones

# BATHTUB GRID
SPAN_UI = 1.25             # phases swept, centred on the lone one's peak
COARSE_STEPS = 32          # per UI
FINE_STEPS = 24            # across each edge's fitted stretch

# TAIL FIT
# Each side is fitted on the Q scale over the points with a bit error ratio of FIT_BER or
# less that rest on MIN_ERRORS or more, and extrapolated to the target as a straight line
# (dual-Dirac). Fewer than MIN_POINTS such points fail the run.
FIT_BER = 1e-3
MIN_ERRORS = 10
MIN_POINTS = 3


class LongRunError(ModelError):
    """A long run that can't give its figures: bad input, or too few errors to fit a tail."""


# PRBS31

def prbs(taps, length):
    """The logic's PRBS from its all-ones seed, seed bits first, as prbs_generator sends it."""
    order, tap = taps
    if length < 0:
        raise LongRunError("a PRBS needs a length of 0 or more")
    stream = np.empty(max(length, order), dtype=np.int8)
    stream[:order] = 1
    block = tap    # every bit of a block depends only on bits before the block
    for start in range(order, stream.size, block):
        stop = min(start + block, stream.size)
        stream[start:stop] = stream[start - order:stop - order] ^ stream[start - tap:stop - tap]
    return stream[:length]


def prbs31(length):
    return prbs(PRBS31_TAPS, length)


# SAMPLED RUN

@dataclass
class Samples:
    bits: np.ndarray      # judged bits
    noiseless: np.ndarray  # wave on the column grid, one row per judged bit, V
    columns: np.ndarray   # column phases from the lone one's peak, s
    jitter: np.ndarray    # sampling error of each bit, s
    noise: np.ndarray     # receiver noise on each bit, V
    offset: float
    first_bit: int        # index of the first judged bit in the PRBS31 stream

    def __post_init__(self):
        self._step = self.columns[1] - self.columns[0]
        self._shift = (self.jitter / self._step).astype(np.float32)
        self._rows = np.arange(self.bits.size, dtype=np.intp) * self.columns.size
        self._flat = self.noiseless.reshape(-1)
        self._sign = np.where(self.bits == 1, 1, -1).astype(np.float32)

    def at(self, phase):
        """Received level of every judged bit sampled at a phase from the lone one's peak."""
        start = np.float32((phase - self.columns[0]) / self._step)
        if start + self._shift.min() < 0 or start + self._shift.max() >= self.columns.size - 1:
            raise LongRunError(f"phase {phase * 1e12:.3f} ps falls outside the sampled columns")
        position = self._shift + start
        index = position.astype(np.intp)
        share = position - index
        index += self._rows
        low = self._flat[index]
        return low + share * (self._flat[index + 1] - low) + self.noise

    def errors(self, phase):
        # The offset is taken against both rails, as the budget's voltage term takes it.
        return int(np.count_nonzero(self.at(phase) * self._sign < self.offset))


def sample(pulses, codes, budget=Budget(), bits=BITS, seed=SEED, phases=None):
    """PRBS31 at one set of codes, composed per sampling phase from the pulses.

    Random jitter moves the sampling instant and noise adds to the sampled level, one seeded
    draw of each per bit, shared by every phase. The DCC residual makes even bits long and
    odd bits short by half of it each.
    """
    pulses = model.check(pulses)
    if bits < 1:
        raise LongRunError("a long run needs one bit or more")
    taps = model.taps_at(pulses, codes)
    ui, step = pulses.ui, pulses.step
    peak = taps.time[np.argmax(taps.lone)]
    half_residual = budget.dcc_residual / 2

    generator = np.random.default_rng(seed)
    jitter = generator.standard_normal(bits) * budget.random_jitter
    noise = (generator.standard_normal(bits) * budget.noise).astype(np.float32)

    # columns wide enough for the phases and every jitter draw
    if phases is None:
        phases = bathtub_phases(ui)
    reach = float(np.abs(jitter).max())
    first = math.floor((np.min(phases) - reach) / step) - 1
    last = math.ceil((np.max(phases) + reach) / step) + 1
    columns = np.arange(first, last + 1) * step

    # cursors that reach any column
    lowest = math.floor((taps.time[0] - peak - columns[-1]) / ui) - 1
    highest = math.ceil((taps.time[-1] - peak - columns[0] + half_residual) / ui) + 1
    cursors = np.arange(highest, lowest - 1, -1)

    # A sample of an even bit sees a source of the cursor's own parity, an odd bit the other.
    def cursor_matrix(sample_parity):
        shift = half_residual * ((cursors + sample_parity) % 2)
        instants = peak + cursors[:, None] * ui - shift[:, None] + columns[None, :]
        pulses = [taps.ones[before, after] for before, after in PATTERNS] + [taps.between]
        return np.concatenate([np.interp(instants, taps.time, pulse, left=0.0, right=0.0)
                               for pulse in pulses]).astype(np.float32)

    matrices = [cursor_matrix(0), cursor_matrix(1)]

    # stream with lead-in and trailing bits around the judged ones
    lead, trail = int(highest), max(int(-lowest), 0)
    stream = prbs31(lead + bits + trail + 1)
    previous = np.concatenate([[0], stream[:-2]])
    following = stream[1:]
    stream = stream[:-1]
    weights = [(stream * (previous == before) * (following == after)).astype(np.float32)
               for before, after in PATTERNS] + [((1 - stream) * previous * following).astype(np.float32)]
    windows = [sliding_window_view(weight, cursors.size) for weight in weights]
    level = np.float32(-0.5 * taps.ones[1, 1].sum() / pulses.per_ui)

    noiseless = np.empty((bits, columns.size), dtype=np.float32)
    for start in range(0, bits, CHUNK):
        stop = min(start + CHUNK, bits)
        lagged = np.concatenate([window[start:stop] for window in windows], axis=1)
        for parity in (0, 1):
            row = (parity - start - lead) % 2
            noiseless[start + row:stop:2] = lagged[row::2] @ matrices[parity] + level

    return Samples(stream[lead:lead + bits].copy(), noiseless, columns, jitter, noise, budget.offset, lead)


def bathtub_phases(ui, steps=COARSE_STEPS, span=SPAN_UI):
    count = int(round(span * steps))
    return (np.arange(count + 1) - count / 2) * ui / steps


# BATHTUB

@dataclass
class Side:
    phases: np.ndarray    # points fitted, s
    errors: np.ndarray
    slope: float          # Q per second, positive toward the eye
    intercept: float
    edge: float           # phase where the fit reaches the target, s

    @property
    def sigma(self):
        return 1 / abs(self.slope)


@dataclass
class Bathtub:
    codes: model.Codes
    bits: int
    transition_density: float
    phases: np.ndarray    # from the lone one's peak, s, sorted
    errors: np.ndarray
    left: Side
    right: Side
    ui: float
    target: float

    @property
    def ber(self):
        return self.errors / self.bits

    @property
    def margin(self):
        """Share of the UI open at the target ratio, negative when shut."""
        return (self.right.edge - self.left.edge) / self.ui

    @property
    def centre(self):
        return (self.left.edge + self.right.edge) / 2


def fit_side(phases, errors, bits, density, target, toward):
    """Q-scale line through one side's tail, toward = +1 on the left side and -1 on the right."""
    ratios = errors / bits
    usable = (errors >= MIN_ERRORS) & (ratios <= FIT_BER)
    if np.count_nonzero(usable) < MIN_POINTS:
        raise LongRunError(f"{np.count_nonzero(usable)} bathtub points with {MIN_ERRORS} or more errors "
                           f"and a ratio of {FIT_BER:g} or less on the "
                           f"{'left' if toward > 0 else 'right'} side, {MIN_POINTS} needed")
    x, q = phases[usable], stats.norm.isf(ratios[usable] / density)
    # Each point is weighted by the square root of its count, as its Poisson spread calls for.
    slope, intercept = np.polyfit(x, q, 1, w=np.sqrt(errors[usable]))
    if slope * toward <= 0:
        raise LongRunError("a bathtub tail does not fall toward the eye")
    edge = (stats.norm.isf(target / density) - intercept) / slope
    return Side(x, errors[usable], float(slope), float(intercept), float(edge))


def bathtub(pulses, codes, budget=Budget(), bits=BITS, seed=SEED, samples=None):
    """Bathtub of PRBS31 at a set of codes, with each side extrapolated to the target ratio."""
    ui = pulses.ui
    coarse = bathtub_phases(ui)
    if samples is None:
        samples = sample(pulses, codes, budget, bits, seed, coarse)
    counts = {float(phase): samples.errors(phase) for phase in coarse}

    # refine each edge where the tail leaves the fit window
    best = _open_middle(coarse, np.array([counts[float(p)] for p in coarse]))
    for toward, outward in ((1, coarse[:best + 1][::-1]), (-1, coarse[best:])):
        inner = outward[0]
        outer = outward[-1]
        for phase in outward:
            errors = counts[float(phase)]
            if errors == 0:
                inner = phase
            if errors / bits > FIT_BER:
                outer = phase
                break
        for phase in np.linspace(inner, outer, FINE_STEPS + 2)[1:-1]:
            counts[float(phase)] = samples.errors(phase)

    phases = np.array(sorted(counts))
    errors = np.array([counts[float(p)] for p in phases])
    judged = samples.bits
    density = float(np.count_nonzero(np.diff(judged))) / max(judged.size - 1, 1)
    if density <= 0:
        raise LongRunError("the judged bits hold no transition")
    middle = phases[_open_middle(phases, errors)]
    left = fit_side(phases[phases <= middle], errors[phases <= middle], bits, density, budget.ber, 1)
    right = fit_side(phases[phases >= middle], errors[phases >= middle], bits, density, budget.ber, -1)
    return Bathtub(codes, bits, density, phases, errors, left, right, ui, budget.ber)


def _open_middle(phases, errors):
    """Index of the middle of the run of fewest errors."""
    fewest = np.flatnonzero(errors == errors.min())
    runs = np.split(fewest, np.flatnonzero(np.diff(fewest) > 1) + 1)
    widest = max(runs, key=len)
    return int(widest[len(widest) // 2])


# VERTICAL EYE

@dataclass
class Height:
    phase: float
    height: float          # at the target ratio, offset taken off both rails, V
    ones: int
    zeros: int
    fitted: int            # tail samples fitted on the rail with fewer


def eye_height(samples, phase, target, offset):
    """Eye height at a phase from Q-scale fits of the inner tails of the ones and the zeros."""
    level = samples.at(phase)
    ones, zeros = level[samples.bits == 1], -level[samples.bits == 0]
    if min(ones.size, zeros.size) * FIT_BER < MIN_POINTS * MIN_ERRORS:
        raise LongRunError("too few bits for the tails of the vertical eye")
    inner, fitted = [], []
    for rail in (ones, zeros):
        ordered = np.sort(rail)
        share = rail.size / samples.bits.size
        ranks = np.arange(MIN_ERRORS, int(FIT_BER * rail.size) + 1)
        q = stats.norm.isf(ranks / rail.size)
        slope, intercept = np.polyfit(q, ordered[ranks - 1], 1)
        if slope >= 0:
            raise LongRunError("a vertical eye tail does not fall away from the rail")
        inner.append(intercept + slope * stats.norm.isf(target / share))
        fitted.append(ranks.size)
    return Height(float(phase), float(inner[0] + inner[1] - 2 * offset), int(ones.size), int(zeros.size),
                  int(min(fitted)))


# RESULT

@dataclass
class LongRun:
    tub: Bathtub
    height: Height
    cpu_seconds: float

    def figures(self):
        tub = self.tub
        return {
            "prbs31_bits": tub.bits,
            "prbs31_bits_log2": math.log2(tub.bits),
            "longrun_timing_margin_ui": tub.margin,
            "longrun_eye_height_1e12_mv": self.height.height * 1e3,
            "longrun_sampling_offset_ps": tub.centre * 1e12,
            "longrun_left_edge_ps": tub.left.edge * 1e12,
            "longrun_right_edge_ps": tub.right.edge * 1e12,
            "longrun_left_sigma_ps": tub.left.sigma * 1e12,
            "longrun_right_sigma_ps": tub.right.sigma * 1e12,
            "longrun_left_fit_points": tub.left.phases.size,
            "longrun_left_fit_errors": int(tub.left.errors.sum()),
            "longrun_right_fit_points": tub.right.phases.size,
            "longrun_right_fit_errors": int(tub.right.errors.sum()),
            "longrun_height_fit_samples": self.height.fitted,
            "longrun_transition_density": tub.transition_density,
            "longrun_bathtub_phases": tub.phases.size,
            "longrun_cpu_s": self.cpu_seconds,
        }


def run(pulses, codes, budget=Budget(), bits=BITS, seed=SEED):
    started = time.process_time()
    samples = sample(pulses, codes, budget, bits, seed)
    tub = bathtub(pulses, codes, budget, bits, seed, samples)
    height = eye_height(samples, tub.centre, budget.ber, budget.offset)
    return LongRun(tub, height, time.process_time() - started)


# COMPARISON

COMPARED = ("pre_code", "post_code", "tail_code", "timing_margin_ui", "longrun_timing_margin_ui", "eye_height_1e12_mv",
            "longrun_eye_height_1e12_mv", "prbs31_bits_log2", "longrun_left_fit_errors", "longrun_right_fit_errors")


def read_figures(folder):
    """The name = value lines of a model run's command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise LongRunError(f"missing {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or progress.is_progress(line):
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise LongRunError(f"{path}:{number} is not a 'name = value' line") from None
        if not math.isfinite(figures[name.strip()]):
            raise LongRunError(f"{path}:{number} holds a value that is not finite")
    return figures


def comparison_rows(folders):
    """One row per model run folder, named by its corner: the margins by either method."""
    rows = []
    for folder in folders:
        figures = read_figures(folder)
        missing = [name for name in COMPARED if name not in figures]
        if missing:
            raise LongRunError(f"{Path(folder) / 'command.log'} lacks {', '.join(missing)}")
        row = {"corner": Path(folder).name, **{name: figures[name] for name in COMPARED}}
        # The log prints 6 digits, too few for 2**20, so the bit count is taken from its log2.
        row["prbs31_bits"] = 2 ** round(row.pop("prbs31_bits_log2"))
        row["margin_difference_ui"] = row["longrun_timing_margin_ui"] - row["timing_margin_ui"]
        rows.append(row)
    if not rows:
        raise LongRunError("no model run folder given")
    return rows


def comparison_table(rows):
    """The rows as a reStructuredText list table."""
    heads = ["Corner", "Pre code", "Post code", "Tail code", "Margin, peak distortion (UI)", "Margin, PRBS31 (UI)",
             "Eye at 1e-12, peak distortion (mV)", "Eye at 1e-12, PRBS31 (mV)", "Bits",
             "Errors fitted (left, right)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    body = [[row["corner"], f"{row['pre_code']:.0f}", f"{row['post_code']:.0f}", f"{row['tail_code']:.0f}", f"{row['timing_margin_ui']:.3f}",
             f"{row['longrun_timing_margin_ui']:.3f}", f"{row['eye_height_1e12_mv']:.1f}",
             f"{row['longrun_eye_height_1e12_mv']:.1f}", f"{row['prbs31_bits']}",
             f"{row['longrun_left_fit_errors']:.0f}, {row['longrun_right_fit_errors']:.0f}"] for row in rows]
    for cells in [heads, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    import argparse

    parser = argparse.ArgumentParser(description="margins by peak distortion and by the PRBS31 run")
    parser.add_argument("folders", nargs="+", help="model run folders, one per corner")
    args = parser.parse_args()
    print(comparison_table(comparison_rows(args.folders)), end="")


if __name__ == "__main__":
    main()
