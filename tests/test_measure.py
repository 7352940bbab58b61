import numpy as np
import pytest

from durbridge import measure
from durbridge.measure import MeasureError
from durbridge.prbs import prbs7
from waveforms import clock, nrz

UI = 62.5e-12


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


# CROSSINGS AND SAMPLING

def test_crossings_interpolate_and_split_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0])
    assert measure.crossings(t, v, 0.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.0, "fall") == pytest.approx([2.25])
    assert measure.crossings(t, v, 0.0) == pytest.approx([0.5, 2.25])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


# SENT BITS

def test_sent_bits_keep_pin_order():
    t = np.array([0.0, 1.0, 2.0])
    pins = [np.array([0.7, 0.7, 0.0]), np.array([0.0, 0.0, 0.7]), np.array([0.0, 0.7, 0.7])]
    assert measure.sent_bits(t, pins, [0.0, 2.0], 0.35).tolist() == [1, 0, 0, 0, 1, 1]


def test_sent_bits_without_strobe_fail():
    with pytest.raises(MeasureError):
        measure.sent_bits([0.0, 1.0], [np.zeros(2)], [], 0.35)


# DECISION, ALIGNMENT AND EYE

def _lane_like(latency_bits=5, amplitude=0.1, bits=300):
    sent = prbs7(bits)
    t, v = nrz(sent, UI, amplitude=amplitude, start=latency_bits * UI)
    start = (latency_bits + 10) * UI
    return sent, t, v, start


def _sent_times(sent):
    return UI * np.arange(sent.size)


def test_decide_finds_latency_and_no_errors():
    sent, t, v, start = _lane_like()
    d = measure.decide(t, v, start, UI, 127, sent, UI / 2, _sent_times(sent))
    assert d.shift == 10
    assert d.errors == 0
    assert d.height == pytest.approx(0.2, rel=0.02)


def test_periodic_pattern_aligns_with_the_latest_match():
    sent = prbs7(600)
    t, v = nrz(sent, UI, start=5 * UI)
    start = 300 * UI
    d = measure.decide(t, v, start, UI, 127, sent, UI / 2, _sent_times(sent))
    # bits sent 127 and 254 earlier match too; the least delay is the true one
    assert d.shift == 295 and d.errors == 0
    late = measure.decide(t, v, start, UI, 127, sent, UI / 2)
    assert late.shift == 295 + 127


def test_nothing_sent_before_the_window_fails():
    sent, t, v, start = _lane_like()
    with pytest.raises(MeasureError):
        measure.decide(t, v, start, UI, 127, sent, UI / 2, _sent_times(sent) + 1e-6)


def test_decide_counts_a_flipped_bit():
    sent, t, v, start = _lane_like()
    flipped = sent.copy()
    flipped[40] ^= 1
    t2, v2 = nrz(flipped, UI, amplitude=0.1, start=5 * UI)
    d = measure.decide(t2, v2, start, UI, 127, sent, UI / 2, _sent_times(sent))
    assert d.errors == 1
    assert d.height < 0


def test_inverted_polarity_is_all_errors():
    sent, t, v, start = _lane_like()
    d = measure.decide(t, -v, start, UI, 127, sent, UI / 2, _sent_times(sent))
    assert d.errors > 60


def test_eye_height_and_width_of_a_clean_eye():
    sent, t, v, start = _lane_like(amplitude=0.05)
    eye = measure.eye_scan(t, v, start, UI, 127, sent, steps=64)
    assert eye.best.errors == 0
    assert eye.best.height == pytest.approx(0.1, rel=0.02)
    # tanh edges of 8 ps leave the eye open except within a few ps of each boundary
    assert 0.8 < eye.width < 1.0


def test_eye_height_halves_with_amplitude():
    sent, t, v, start = _lane_like(amplitude=0.1)
    full = measure.eye_scan(t, v, start, UI, 127, sent).best.height
    half = measure.eye_scan(t, v / 2, start, UI, 127, sent).best.height
    assert half == pytest.approx(full / 2, rel=0.01)


def test_eye_width_shrinks_with_jitter():
    sent = prbs7(300)
    rng = np.random.default_rng(7)
    offsets = rng.uniform(-12e-12, 12e-12, sent.size)
    t, v = nrz(sent, UI, amplitude=0.1, start=5 * UI, offsets=offsets)
    clean = measure.eye_scan(*nrz(sent, UI, amplitude=0.1, start=5 * UI), 15 * UI, UI, 127, sent)
    jittered = measure.eye_scan(t, v, 15 * UI, UI, 127, sent)
    assert jittered.width < clean.width - 0.2


def test_open_share_is_cyclic():
    flags = np.array([1, 1, 0, 0, 0, 1, 1, 1], dtype=bool)
    assert measure._open_share(flags) == pytest.approx(5 / 8)


def test_single_level_comparison_fails():
    t = np.linspace(0, 100 * UI, 4000)
    v = np.full_like(t, 0.1)
    with pytest.raises(MeasureError):
        measure.decide(t, v, 10 * UI, UI, 20, np.ones(200, dtype=np.int8), UI / 2)


def test_too_few_sent_bits_fail():
    sent, t, v, start = _lane_like()
    with pytest.raises(MeasureError):
        measure.decide(t, v, start, UI, 127, sent[:100], UI / 2)


# CLOCK AND DATA TIMING

def test_duty_mismatch_sign_and_size():
    t, v = clock(125e-12, 65.5e-12, 20)
    assert measure.duty_mismatch(t, v, 0.35) == pytest.approx(6e-12, abs=0.05e-12)
    t, v = clock(125e-12, 59.5e-12, 20)
    assert measure.duty_mismatch(t, v, 0.35) == pytest.approx(-6e-12, abs=0.05e-12)


def test_duty_mismatch_of_inverted_clock_swaps_sign():
    t, v = clock(125e-12, 65.5e-12, 20)
    assert measure.duty_mismatch(t, 0.7 - v, 0.35) == pytest.approx(-6e-12, abs=0.05e-12)


def test_duty_mismatch_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.duty_mismatch(t, np.zeros_like(t), 0.35)


def alternating_offsets(size, even_ui):
    """Bit-start offsets of a stream whose even UIs last even_ui and odd UIs the rest of 2 UI."""
    odd_ui = 2 * UI - even_ui
    boundaries = np.cumsum([even_ui if k % 2 == 0 else odd_ui for k in range(size)])
    return np.concatenate([[0.0], boundaries[:-1]]) - UI * np.arange(size)


def with_run_jitter(sent, offsets, shift=2e-12):
    """A crossing after a one-UI run moves early by shift, one after a longer run late."""
    offsets = np.array(offsets, dtype=float)
    for k in range(2, sent.size):
        if sent[k] != sent[k - 1]:
            offsets[k] += -shift if sent[k - 1] != sent[k - 2] else shift
    return offsets


@pytest.mark.parametrize("even_ui", [65e-12, 60e-12])
def test_ui_mismatch_known_answer(even_ui):
    sent = prbs7(400)
    odd_ui = 2 * UI - even_ui
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, even_ui))
    got = measure.ui_mismatch(t, v, UI, 10 * UI, 390 * UI)
    assert got == pytest.approx(abs(even_ui - odd_ui), abs=0.1e-12)


def test_ui_mismatch_zero_for_even_timing():
    sent = prbs7(400)
    t, v = nrz(sent, UI)
    assert measure.ui_mismatch(t, v, UI, 10 * UI, 390 * UI) == pytest.approx(0, abs=0.05e-12)


def test_ui_mismatch_ignores_pulse_width_distortion():
    sent = prbs7(400)
    # rises 3 ps early and falls 3 ps late: wider ones, narrower zeros, equal UIs
    offsets = [(-3e-12 if sent[k] > sent[k - 1] else 3e-12) if k else 0.0 for k in range(sent.size)]
    t, v = nrz(sent, UI, offsets=offsets)
    assert measure.ui_mismatch(t, v, UI, 10 * UI, 390 * UI) == pytest.approx(0, abs=0.1e-12)


def test_ui_mismatch_needs_transitions():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        measure.ui_mismatch(t, np.ones_like(t), UI, 0, 10e-9)


# ENERGY

def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 10e-3)
    got = measure.energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 16e9)
    assert got == pytest.approx(10e-3 * 0.7 / 16e9, rel=1e-9)


def test_energy_averages_only_the_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 20e-3, 10e-3)
    late = measure.energy_per_bit(t, current, 0.7, 5.5e-9, 9e-9, 16e9)
    early = measure.energy_per_bit(t, current, 0.7, 0.5e-9, 4.5e-9, 16e9)
    assert early == pytest.approx(2 * late, rel=1e-6)


def test_energy_with_sign_of_the_branch_current_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, np.full_like(t, -10e-3), 0.7, 1e-9, 9e-9, 16e9)


def test_energy_window_outside_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, np.ones_like(t), 0.7, 5e-9, 12e-9, 16e9)


def test_ui_mismatch_ignores_data_dependent_jitter():
    # over a window whose run classes fall unevenly on the two parities
    sent = prbs7(160)
    t, v = nrz(sent, UI, offsets=with_run_jitter(sent, np.zeros(sent.size)))
    assert measure.ui_mismatch(t, v, UI, 20 * UI, 147 * UI) == pytest.approx(0, abs=0.1e-12)


@pytest.mark.parametrize("even_ui", [64e-12, 61e-12])
def test_ui_mismatch_with_data_dependent_jitter_keeps_the_mismatch(even_ui):
    sent = prbs7(160)
    t, v = nrz(sent, UI, offsets=with_run_jitter(sent, alternating_offsets(sent.size, even_ui)))
    got = measure.ui_mismatch(t, v, UI, 20 * UI, 147 * UI)
    assert got == pytest.approx(abs(2 * even_ui - 2 * UI), abs=0.15e-12)


def test_ui_mismatch_needs_every_class_on_both_parities():
    sent = np.array([0, 1] * 100, dtype=np.int8)   # only one-UI runs
    t, v = nrz(sent, UI)
    with pytest.raises(MeasureError):
        measure.ui_mismatch(t, v, UI, 10 * UI, 190 * UI)


# SIGNED UI MISMATCH

def bench_clock_rises(even_phase, count=210):
    """clk8p_src rises that put the boundary of every even bit even_phase after a rise."""
    return -even_phase + 2 * UI * np.arange(-1, count)


@pytest.mark.parametrize("mismatch", [1e-12, -1e-12, 5e-12, -5e-12])
def test_signed_ui_mismatch_known_answer(mismatch):
    sent = prbs7(400)
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, UI + mismatch / 2))
    got = measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, bench_clock_rises(20e-12), 20e-12)
    assert got == pytest.approx(mismatch, abs=0.05e-12)


@pytest.mark.parametrize("mismatch", [1e-12, -1e-12])
def test_signed_ui_mismatch_with_the_parity_swapped_flips_sign(mismatch):
    sent = prbs7(400)
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, UI + mismatch / 2))
    rises = bench_clock_rises(20e-12)
    got = measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, rises, 20e-12 + UI)
    assert got == pytest.approx(-mismatch, abs=0.05e-12)
    # the phase wraps around the clock period
    assert measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, rises, 20e-12 + 2 * UI) == \
        pytest.approx(mismatch, abs=0.05e-12)


def test_signed_ui_mismatch_keeps_its_sign_through_jitter_and_pulse_width():
    sent = prbs7(400)
    offsets = with_run_jitter(sent, alternating_offsets(sent.size, UI + 1e-12))
    offsets += np.where(np.diff(sent, prepend=sent[0]) < 0, 1.5e-12, 0.0)
    t, v = nrz(sent, UI, offsets=offsets)
    got = measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, bench_clock_rises(20e-12), 20e-12)
    assert got == pytest.approx(2e-12, abs=0.05e-12)
    assert measure.ui_mismatch(t, v, UI, 10 * UI, 390 * UI) == pytest.approx(2e-12, abs=0.05e-12)


@pytest.mark.parametrize("error", [10e-12, -10e-12])
def test_signed_ui_mismatch_takes_a_few_ps_between_pad_term_and_lane(error):
    sent = prbs7(400)
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, UI + 1e-12))
    got = measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, bench_clock_rises(20e-12), 20e-12 + error)
    assert got == pytest.approx(2e-12, abs=0.05e-12)


@pytest.mark.parametrize("error", [20e-12, -20e-12, UI / 2])
def test_signed_ui_mismatch_with_an_ambiguous_phase_fails(error):
    sent = prbs7(400)
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, UI + 1e-12))
    with pytest.raises(MeasureError, match="midway"):
        measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, bench_clock_rises(20e-12), 20e-12 + error)


@pytest.mark.parametrize("rises", [
    np.array([]),
    2 * UI * np.arange(3),                      # ends before the window
    UI * np.arange(-1, 420),                     # at the bit rate, not half of it
])
def test_signed_ui_mismatch_without_the_bench_clock_fails(rises):
    sent = prbs7(400)
    t, v = nrz(sent, UI, offsets=alternating_offsets(sent.size, UI + 1e-12))
    with pytest.raises(MeasureError):
        measure.signed_ui_mismatch(t, v, UI, 10 * UI, 390 * UI, rises, 20e-12)


def test_clock_phase_against_the_latest_rise():
    rises = 100e-12 + 2 * UI * np.arange(10)
    got = measure.clock_phase([130e-12, 100e-12 + 2 * UI + 120e-12], rises, 2 * UI)
    assert got == pytest.approx([30e-12, 120e-12])
    with pytest.raises(MeasureError):
        measure.clock_phase([50e-12], rises, 2 * UI)


def test_supply_energy_of_a_returning_supply_reads_below_zero():
    t = np.linspace(0, 10e-9, 101)
    taken = measure.supply_energy_per_bit(t, np.full_like(t, 2e-3), 0.7, 1e-9, 9e-9, 16e9)
    given = measure.supply_energy_per_bit(t, np.full_like(t, -1e-3), 0.7, 1e-9, 9e-9, 16e9)
    assert taken == pytest.approx(2e-3 * 0.7 / 16e9)
    assert given == pytest.approx(-taken / 2)
    with pytest.raises(MeasureError):
        measure.supply_energy_per_bit(t, np.ones_like(t), 0.7, 1e-9, 1.05e-9, 16e9)
