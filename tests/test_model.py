import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

from durbridge import model, pulses
from durbridge.model import Budget, Codes, ModelError, Pulses

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import transmitter  # noqa: E402

UI = model.UI
PER_UI = 64
NONE = Budget(random_jitter=0, offset=0, noise=0, dcc_residual=0)
TOP = Codes(0, 0, 4)
PEAK = model.read_peak()


def knotted(cursors, before=4, after=40):
    """A pulse through the given cursor values (V, by cursor number), straight between them."""
    step = UI / PER_UI
    time = np.arange((before + after) * PER_UI + 1) * step
    numbers = np.arange(-before, after + 1)
    values = [cursors.get(int(k), 0.0) for k in numbers]
    return time, np.interp(time, (numbers + before) * UI, values)


def shifted(pulse, ui):
    """pulse moved late by ui UI (early when negative), zero where it has no value."""
    moved = np.zeros_like(pulse)
    step = ui * PER_UI
    if step >= 0:
        moved[step:] = pulse[:pulse.size - step]
    else:
        moved[:step] = pulse[-step:]
    return moved


def plain(main, pre=None, post=None, time=None):
    zero = np.zeros_like(main)
    return Pulses(time, main, zero if pre is None else pre, zero if post is None else post)


def hand_pulses():
    time, main = knotted({-1: 0.02, 0: 0.2, 1: 0.05, 2: 0.01})
    return plain(main, time=time)


def taps(p, codes=TOP):
    return model.taps_at(p, codes, PEAK)


# PEAK CURRENT

def test_tail_codes_from_the_peak_current_file():
    expected = {total: 4 if total <= 15 else 3 if total <= 22 else 2 for total in range(27)}
    for pre, post in itertools.product(model.PRE_CODES, model.POST_CODES):
        assert PEAK.tail(pre, post) == expected[pre + post]
    assert PEAK.top == 4
    assert PEAK.main[4] == pytest.approx(4.0e-3)
    assert PEAK.scale(3) == pytest.approx(55 / 64)
    assert PEAK.scale(2) == pytest.approx(46 / 64)


def test_peak_current_file_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_peak(tmp_path / "budget.sp")
    path = tmp_path / "budget.sp"
    path.write_text("* budget\n.param ffe_peak_current=5.9m\n.param tail_main_current_4=4m\n")
    with pytest.raises(ModelError, match="lacks"):
        model.read_peak(path)
    path.write_text(".param ffe_peak_current=five\n")
    with pytest.raises(ModelError, match="not a"):
        model.read_peak(path)
    path.write_text(".param ffe_peak_current=1m\n.param ffe_main_units=32\n.param ffe_top_tail=4\n"
                    ".param tail_main_current_4=4m\n")
    with pytest.raises(ModelError, match="no tail code"):
        model.read_peak(path).tail(0, 0)


# PEAK DISTORTION BY HAND
# Cursors -1, 0, 1 and 2 are 20, 200, 50 and 10 mV. At the peak the worst eye is
# 200 - 20 - 50 - 10 = 120 mV. Sampling d UI late, the main cursor falls by 150d mV and
# the others grow by 20d (cursor -2), 180d (-1), -40d (1) and -10d (2), so the eye is
# 120 - 300d mV. Sampling d UI early, the main cursor falls by 180d and the others grow
# by -20d (-1), 150d (1), 40d (2) and 10d (3), so the eye is 120 - 360d mV. It is open
# from -120/360 to +120/300 UI, 0.733333 UI in all.

def test_hand_pulse_without_budget():
    row = model.margins(taps(hand_pulses()), NONE, TOP)
    assert row.height == pytest.approx(0.120, abs=1e-6)
    assert row.worst_case == pytest.approx(0.120, abs=1e-6)
    assert row.offset == pytest.approx(0.0, abs=0.01e-12)
    assert row.width == pytest.approx(0.4 + 1 / 3, abs=1e-5)


def test_hand_pulse_with_voltage_budget():
    # 2 (5 mV + 7.03448 x 1 mV) = 24.0690 mV comes off, and the eye is open from
    # -95.931/360 to +95.931/300 UI, 0.586245 UI. The duty residual of 2 ps moves the
    # sampling instant by 0.5 ps (0.008 UI) each way, which takes 0.016 UI off the width.
    # The best instant moves late until both ends of the window read alike, which costs
    # 2 x 360 x 300 / (360 + 300) x 0.008 = 2.6182 mV: 120 - 2.6182 - 24.0690 = 93.3128 mV.
    budget = Budget(random_jitter=0, offset=5e-3, noise=1e-3, dcc_residual=2e-12)
    assert budget.q == pytest.approx(7.03448, abs=1e-5)
    assert budget.voltage == pytest.approx(24.0690e-3, abs=1e-7)
    row = model.margins(taps(hand_pulses()), budget, TOP)
    assert row.height == pytest.approx(93.3128e-3, abs=1e-6)
    assert row.width == pytest.approx(0.586245 - 0.016, abs=2e-6)


def test_random_jitter_uses_the_steeper_side_in_both_orders():
    # 1 ps rms at 1e-12 is 7.03448 ps (0.112552 UI) each way:
    # 120 - 327.273 x 0.112552 = 83.1649 mV, sampled late on the forward pulse
    # and early on its mirror image
    budget = Budget(random_jitter=1e-12, offset=0, noise=0, dcc_residual=0)
    forward = model.margins(taps(hand_pulses()), budget, TOP)
    time, main = knotted({-2: 0.01, -1: 0.05, 0: 0.2, 1: 0.02}, before=6, after=38)
    mirrored = model.margins(taps(plain(main, time=time)), budget, TOP)
    assert forward.height == pytest.approx(83.1649e-3, abs=1e-6)
    assert mirrored.height == pytest.approx(forward.height, abs=1e-6)
    assert forward.offset > 0 > mirrored.offset


def test_factor_of_two():
    single = hand_pulses()
    double = plain(2 * single.main, time=single.time)
    one, two = (model.margins(taps(p), NONE, TOP) for p in (single, double))
    assert two.height == pytest.approx(2 * one.height, rel=1e-6)
    assert two.worst_case == pytest.approx(0.240, abs=2e-6)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    assert model.sequence_eye(double, TOP, bits, peak=PEAK).best.height == pytest.approx(
        2 * model.sequence_eye(single, TOP, bits, peak=PEAK).best.height, rel=1e-9)


def test_tie_goes_to_the_wider_eye_then_the_fewer_units():
    choice = model.choose(hand_pulses(), NONE, peak=PEAK)
    assert choice.codes == TOP
    assert len(choice.rows) == 8 * 20


# THREE TAPS BY SUPERPOSITION
# Each unit is 1/32 of the main pulse, inverted, one UI early (pre) or late (post). With
# main cursors -1, 0, 1 of 40, 200 and 80 mV, Q = 4 and P = 8 give cursors -2 to 2 of
# -5, 40 - 25 = 15, 200 - 10 - 10 = 180, 80 - 50 = 30 and -20 mV, an eye of
# 180 - 5 - 15 - 30 - 20 = 110 mV at the peak.

def unit_taps(cursors=None, pre_sign=-1, post_sign=-1):
    time, main = knotted(cursors or {-1: 0.04, 0: 0.2, 1: 0.08})
    return Pulses(time, main, pre_sign * shifted(main, -1) / 32, post_sign * shifted(main, 1) / 32)


def test_known_eye_of_three_superposed_taps():
    p = unit_taps()
    lone = model.pulse_at(p, Codes(4, 8, 4), PEAK)
    peak = int(np.argmax(p.main))
    assert lone[peak + np.arange(-2, 3) * PER_UI] == pytest.approx([-0.005, 0.015, 0.18, 0.03, -0.02], abs=1e-12)
    assert model.worst_heights(taps(p, Codes(4, 8, 4)), [0.0])[0] == pytest.approx(0.110, abs=1e-12)
    # at tail code 3 every pulse scales with the unit current, 55/64
    assert model.worst_heights(taps(p, Codes(4, 8, 3)), [0.0])[0] == pytest.approx(0.110 * 55 / 64, abs=1e-12)


def test_superposed_taps_at_their_tail_codes():
    p = unit_taps()
    choice = model.choose(p, NONE, peak=PEAK)
    for (pre, post), row in choice.rows.items():
        assert row.codes == (pre, post, PEAK.tail(pre, post))
    # Q + P = 16 takes tail code 3, whose pulses are 55/64 of tail code 4's
    tails = choice.rows[(1, 14)].codes.tail, choice.rows[(2, 14)].codes.tail, choice.rows[(7, 19)].codes.tail
    assert tails == (4, 3, 2)
    direct = model.margins(taps(p, Codes(2, 14, 4)), NONE)
    assert choice.rows[(2, 14)].worst_case == pytest.approx(55 / 64 * direct.worst_case, rel=1e-9)


@pytest.mark.parametrize("tap", ["pre", "post"])
def test_tap_signs_are_read_from_the_pulses(tap):
    # a channel with its larger cursor on the tap's side: the tap opens the eye with the
    # circuit's sign and is left off with the wrong one
    cursors = {-1: 0.06, 0: 0.2, 1: 0.02} if tap == "pre" else {-1: 0.02, 0: 0.2, 1: 0.06}
    right = model.choose(unit_taps(cursors), peak=PEAK)
    signs = {"pre_sign": 1} if tap == "pre" else {"post_sign": 1}
    wrong = model.choose(unit_taps(cursors, **signs), peak=PEAK)
    assert getattr(right, tap) >= 4
    assert getattr(wrong, tap) == 0
    assert wrong.best.height < right.best.height - 0.01


def test_best_pair_in_both_orders():
    # a channel whose pre-cursor is the larger picks more pre units than post units, and its
    # mirror image the other way round
    forward = model.choose(unit_taps({-1: 0.06, 0: 0.2, 1: 0.03}), NONE, peak=PEAK)
    backward = model.choose(unit_taps({-1: 0.03, 0: 0.2, 1: 0.06}), NONE, peak=PEAK)
    assert forward.pre > forward.post * 32 / 19 / 4
    assert backward.post > backward.pre
    assert forward.best.height == max(row.height for row in forward.rows.values())
    assert backward.best.height == max(row.height for row in backward.rows.values())


def test_range_ends_read_the_top_codes():
    # a long post-cursor wants more post units than 19, so with no limit on the peak current
    # the top code still gains
    p = unit_taps({-1: 0.01, 0: 0.2, 1: 0.13})
    choice = model.choose(p, NONE, peak=model.Peak(1.0, 32, 4, PEAK.main))
    assert choice.post == 19
    assert choice.post_range_end_mv == pytest.approx(
        (choice.rows[(choice.pre, 19)].height - choice.rows[(choice.pre, 18)].height) * 1e3)
    assert choice.post_range_end_mv > 1
    assert choice.pre_range_end_mv == pytest.approx(
        (choice.rows[(7, choice.post)].height - choice.rows[(6, choice.post)].height) * 1e3)
    assert choice.pre_range_end_mv < 0
    narrow = model.choose(p, NONE, pres=[0], posts=range(5), peak=PEAK)
    with pytest.raises(ModelError, match="not searched"):
        narrow.pre_range_end_mv


# A ONE BY ITS NEIGHBOURS
# A driver whose one adds h_ab for bits a before and b after it, behind a linear channel.
# The lone one (010) is the most compressed, a one before a one (011) less, and a one between
# ones least, with a share that neither neighbour alone gives (h_11 - h_10 - h_01 + h_00).
# A zero between ones (101) is compressed as well, by z_11.

def neighbour_driver(swap=False):
    time, h = knotted({0: 1.0, 1: 0.4, 2: 0.15})
    ones = np.array([[0.20 * h, 0.23 * h + 0.01 * shifted(h, 1)],
                     [0.21 * h - 0.01 * shifted(h, 1), 0.27 * h]])
    if swap:
        ones = ones.transpose(1, 0, 2).copy()
    stream = Codes(3, 18, 3)
    zero = np.zeros_like(h)
    return Pulses(time, ones[0, 0] / PEAK.scale(3), zero, zero, UI, ones, stream, 0.02 * h)


def composed(ones, bits, between):
    """The driver's wave, one bit at a time."""
    bits = np.asarray(bits)
    wave = np.zeros((bits.size + 1) * PER_UI + ones.shape[-1])
    for index, bit in enumerate(bits):
        before = bits[index - 1] if index else 0
        after = bits[index + 1] if index + 1 < bits.size else 0
        if bit:
            wave[index * PER_UI:index * PER_UI + ones.shape[-1]] += ones[before, after]
        elif before and after:
            wave[index * PER_UI:index * PER_UI + ones.shape[-1]] += between
    return wave


def brute_force_height(ones, time, offset, between, cursors=range(-3, 6)):
    """Worst-case eye from every pattern of the bits that reach the sample and their neighbours."""
    peak = time[np.argmax(ones[0, 0])]
    cursors = list(cursors)
    instants = peak + offset + np.array(cursors) * UI
    shares = np.array([[np.interp(instants, time, ones[a, b]) for b in (0, 1)] for a in (0, 1)])
    zeros = np.interp(instants, time, between)
    lowest_one, highest_zero = np.inf, -np.inf
    for pattern in itertools.product((0, 1), repeat=len(cursors) + 2):
        bits = dict(zip(range(min(cursors) - 1, max(cursors) + 2), pattern))
        sample = sum(shares[bits[k + 1], bits[k - 1], i] if bits[k] else bits[k + 1] * bits[k - 1] * zeros[i]
                     for i, k in enumerate(cursors))
        if bits[0]:
            lowest_one = min(lowest_one, sample)
        else:
            highest_zero = max(highest_zero, sample)
    return lowest_one - highest_zero


def test_sequence_wave_composes_each_one_by_both_neighbours():
    p = neighbour_driver()
    for bits in ([0, 1, 0, 0], [0, 1, 1, 0], [0, 1, 1, 1, 0, 1, 0], [1, 1, 0, 1, 1, 1, 0, 0, 1]):
        _, wave, _ = model.sequence_wave(p, p.codes, bits, before=[], peak=PEAK)
        expected = composed(p.ones, bits, p.between)
        size = min(wave.size, expected.size)
        assert np.allclose(wave[:size] - wave[0], expected[:size], atol=1e-12)
    # 011 is not 010 and a lone one a UI later: the first one is less compressed
    _, two, _ = model.sequence_wave(p, p.codes, [0, 1, 1, 0], before=[], peak=PEAK)
    _, first, _ = model.sequence_wave(p, p.codes, [0, 1, 0, 0], before=[], peak=PEAK)
    _, second, _ = model.sequence_wave(p, p.codes, [0, 0, 1, 0], before=[], peak=PEAK)
    peak = int(np.argmax(p.ones[0, 0])) + PER_UI
    assert two[peak] - first[peak] - second[peak] + first[0] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("offset_ui", [-0.3, 0.0, 0.2])
def test_worst_case_by_both_neighbours_against_brute_force(swap, offset_ui):
    p = neighbour_driver(swap)
    got = model.worst_heights(model.taps_at(p, p.codes, PEAK), [offset_ui * UI])[0]
    assert got == pytest.approx(brute_force_height(p.ones, p.time, offset_ui * UI, p.between), abs=1e-12)
    assert p.between.max() > 0.01


def test_worst_case_of_plain_superposition_is_the_main_cursor_less_the_rest():
    time, main = knotted({-2: -0.01, -1: 0.03, 0: 0.2, 1: -0.04, 2: 0.02})
    got = model.worst_heights(taps(plain(main, time=time)), [0.0])[0]
    assert got == pytest.approx(0.2 - 0.01 - 0.03 - 0.04 - 0.02, abs=1e-12)


# PATTERN PULSES FROM A STREAM

def gauged(p):
    """The driver with a one's dependence on the bit after it moved to the next one's pulse
    (h_01 = h_00), which gives the same wave for every pattern."""
    ones = p.ones
    moved = ones[0, 1] - ones[0, 0]
    early = shifted(moved, -1)
    gauge = np.array([[ones[0, 0], ones[0, 0]], [ones[1, 0] + early, ones[1, 1] + early - moved]])
    return Pulses(p.time, p.main, p.pre, p.post, UI, gauge, p.codes, p.between)


def superposed_start(p):
    """p with every pattern pulse replaced by the lone one and no term for a zero between ones,
    as the bench starts its fit."""
    return Pulses(p.time, p.main, p.pre, p.post, UI, np.broadcast_to(p.ones[0, 0], p.ones.shape).copy(), p.codes)


@pytest.mark.parametrize("swap", [False, True])
def test_stream_fit_gives_the_waves_of_a_driver_that_sees_the_next_bit(swap):
    true = neighbour_driver(swap)
    bits = np.array(pulses.STREAM_BITS)
    fitted = model.refit(superposed_start(true), [model.Stream(bits, composed(true.ones, bits, true.between))])
    assert np.allclose(fitted.ones, gauged(true).ones, atol=1e-9)
    assert np.allclose(fitted.between, true.between, atol=1e-9)
    rng = np.random.default_rng(5)
    for pattern in ([0, 1, 0], [0, 1, 1, 0], [0, 1, 1, 1, 0], rng.integers(0, 2, 60)):
        _, wave, _ = model.sequence_wave(fitted, true.codes, pattern, before=[], peak=PEAK)
        _, expected, _ = model.sequence_wave(true, true.codes, pattern, before=[], peak=PEAK)
        assert np.allclose(wave, expected, atol=1e-9)
    for offset in (-0.25, 0.0, 0.3):
        assert model.worst_heights(model.taps_at(fitted, true.codes, PEAK), [offset * UI])[0] == pytest.approx(
            brute_force_height(true.ones, true.time, offset * UI, true.between), abs=1e-9)

    # pulses that know only the bit before miss what a one between ones adds
    ones = fitted.ones
    blind = np.array([[ones[0, 0], ones[0, 0]], [ones[1, 0], ones[1, 0]]])
    _, wave, _ = model.sequence_wave(Pulses(true.time, true.main, true.pre, true.post, UI, blind, true.codes,
                                            fitted.between),
                                     true.codes, [0, 1, 1, 1, 0], before=[], peak=PEAK)
    _, expected, _ = model.sequence_wave(true, true.codes, [0, 1, 1, 1, 0], before=[], peak=PEAK)
    assert np.max(np.abs(wave - expected)) > 0.005


def test_pattern_terms_at_and_away_from_the_stream_codes():
    true = neighbour_driver()
    unit = unit_taps()
    p = Pulses(true.time, unit.main, unit.pre, unit.post, UI, true.ones, true.codes)
    at_stream = model.taps_at(p, true.codes, PEAK)
    assert np.allclose(at_stream.ones, true.ones, atol=1e-15)
    away = model.taps_at(p, Codes(1, 5, 4), PEAK)
    terms = true.ones - PEAK.scale(3) * model.superposed(p, 3, 18)
    expected = model.superposed(p, 1, 5) + terms / PEAK.scale(3)
    assert np.allclose(away.ones, expected, atol=1e-15)
    plain_taps = model.taps_at(Pulses(p.time, p.main, p.pre, p.post), Codes(1, 5, 4), PEAK)
    assert np.allclose(plain_taps.ones, model.superposed(p, 1, 5), atol=1e-15)


# CURSORS FROM WHOLE STREAMS

def driver_streams(p):
    bits = np.array(pulses.STREAM_BITS)
    return [model.Stream(b, composed(p.ones, b, p.between)) for b in (bits, bits[:90])]


def with_cursor(p, before, after, cursor, value):
    """p with one cursor of a pattern pulse set, as a set bit in one pattern gives it."""
    ones = p.ones.copy()
    index = int(np.argmax(p.ones[0, 0])) + cursor * PER_UI
    ramp = 1 - np.abs(np.arange(-PER_UI + 1, PER_UI)) / PER_UI
    ones[before, after, index - PER_UI + 1:index + PER_UI] += (value - ones[before, after, index]) * ramp
    if (before, after) == (0, 0):
        ones[0, 1] = ones[0, 0]
    return Pulses(p.time, p.main, p.pre, p.post, UI, ones, p.codes, p.between)


@pytest.mark.parametrize("swap", [False, True])
def test_refit_recovers_the_driver_in_both_orders(swap):
    true = gauged(neighbour_driver(swap))
    wrong = with_cursor(with_cursor(true, 0, 0, 0, 0.5 * true.ones[0, 0].max()), 1, 1, 1, -0.05)
    height = model.worst_heights(model.taps_at(true, true.codes, PEAK), [0.0])[0]
    assert abs(model.worst_heights(model.taps_at(wrong, true.codes, PEAK), [0.0])[0] - height) > 0.01
    fitted = model.refit(wrong, driver_streams(true))
    assert np.allclose(fitted.ones, true.ones, atol=1e-9)
    assert model.worst_heights(model.taps_at(fitted, true.codes, PEAK), [0.0])[0] == pytest.approx(height, abs=1e-9)


def test_refit_keeps_the_tail_beyond_its_cursors():
    true = gauged(neighbour_driver())
    tail = with_cursor(true, 1, 0, 6, 0.004)
    fitted = model.refit(tail, driver_streams(true))
    index = int(np.argmax(true.ones[0, 0])) + 6 * PER_UI
    assert fitted.ones[1, 0, index] == pytest.approx(0.004, abs=1e-12)
    assert np.allclose(fitted.main, tail.main) and np.allclose(fitted.post, tail.post)


def test_refit_refuses_what_it_cannot_use():
    true = gauged(neighbour_driver())
    streams = driver_streams(true)
    with pytest.raises(ModelError, match="no stream"):
        model.refit(true, [])
    with pytest.raises(ModelError, match="only pattern pulses"):
        model.refit(Pulses(true.time, true.main, true.pre, true.post), streams)
    with pytest.raises(ModelError, match="finite"):
        model.refit(true, [model.Stream(streams[0].bits, np.where(np.arange(streams[0].wave.size) == 500, np.nan,
                                                                    streams[0].wave))])
    with pytest.raises(ModelError, match="0 or 1"):
        model.refit(true, [model.Stream(np.array([0, 1, 2, 1]), np.zeros(4 * PER_UI))])
    with pytest.raises(ModelError, match="too few patterns"):
        model.refit(true, [model.Stream(np.tile([0, 1], 75), composed(true.ones, np.tile([0, 1], 75), true.between))])
    with pytest.raises(ModelError, match="outside the pulse record"):
        model.refit(true, streams, cursors=range(-8, 2))


# BIT SEQUENCES
# Cursors 0 and 1 are 200 and 60 mV. At the peak a one reads at least 200 mV above the
# all-zero level and a zero at most 60 mV, so the eye is 140 mV. Sampling d UI late it is
# (200 - 140d) - (60 - 60d + 200d) = 140 - 280d mV, open to the end of the scan. Sampling
# d UI early a one reads 200 - 200d and a zero up to 60 + 140d from the bit before and
# 60d from the one before that, so the eye is 140 - 400d mV and shuts at 0.35 UI early.
# Of the 64 phases from half a UI early, the first ten (to -0.359 UI) are shut.

def test_sequence_eye_by_hand():
    time, main = knotted({0: 0.2, 1: 0.06})
    eye = model.sequence_eye(plain(main, time=time), TOP, [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], peak=PEAK)
    assert eye.best.height == pytest.approx(0.140, abs=1e-9)
    assert eye.best.errors == 0
    assert eye.best.phase == pytest.approx(UI / 2)
    assert eye.width == pytest.approx(54 / 64)


def test_sequence_levels_sit_about_zero():
    time, main = knotted({0: 0.2, 1: 0.05})
    t, wave, start = model.sequence_wave(plain(main, time=time), TOP, [1, 0, 0, 1, 1, 0, 1, 0], peak=PEAK)
    samples = np.interp(start + UI / 2 + UI * np.arange(8), t, wave)
    # all-zero level -125 mV; ones after a zero read +75, after a one +125; the first bit
    # follows the last
    assert samples == pytest.approx([0.075, -0.075, -0.125, 0.075, 0.125, -0.075, 0.075, -0.075], abs=1e-9)


def test_sequence_eye_follows_the_bits_before():
    time, main = knotted({0: 0.2, 1: 0.05})
    p = plain(main, time=time)
    _, after_ones, start = model.sequence_wave(p, TOP, [0, 1], before=[1, 1], peak=PEAK)
    _, after_zeros, _ = model.sequence_wave(p, TOP, [0, 1], before=[0, 0], peak=PEAK)
    index = int(round((start + UI / 2) / p.step))
    assert after_ones[index] - after_zeros[index] == pytest.approx(0.05, abs=1e-9)


def test_bad_bits():
    p = unit_taps()
    with pytest.raises(ModelError):
        model.sequence_eye(p, TOP, [0, 1, 2, 1], peak=PEAK)
    with pytest.raises(ModelError):
        model.sequence_eye(p, TOP, [], peak=PEAK)


# EYE MAP
# Main cursors 0 and 1 of 200 and 40 mV, with unit taps as above, searched over Q = 0, 1 and
# P = 0 to 2 under a peak current of 4.3 mA, so that Q + P = 3 takes tail code 3 (55/64).
# At Q = 0 the eye peaks at the cursor: 160 + 5P mV, and 0.9 UI wide at P = 0
# (160 - 320d late, 160 - 400d early). A pre unit makes cursor -1 read -6.25 mV, so the eye
# at Q = 1 gains 80, 70 and 60 mV/UI (P = 0, 1, 2) from 152.5, 157.5 and 162.5 mV until
# cursor -1 crosses zero, 6.25/205 UI late.

def small_search():
    peak = model.Peak(4.3e-3, 32, 4, PEAK.main)
    return model.choose(unit_taps({0: 0.2, 1: 0.04}), NONE, pres=[0, 1], posts=range(3), peak=peak)


def map_lines(path):
    return [line.split(",") for line in path.read_text().splitlines()]


def test_eye_map_holds_every_scored_pair_at_its_tail(tmp_path):
    choice = small_search()
    path = tmp_path / model.EYE_MAP_FILE
    model.write_eye_map(path, choice)
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# generated by durbridge/model.py", "pre,post,tail,eye_1e12_mv,timing_margin_ui"]

    crossing = 6.25 / 205
    expected = {(0, 0, 4): 160.0, (0, 1, 4): 165.0, (0, 2, 4): 170.0, (1, 0, 4): 152.5 + 80 * crossing,
                (1, 1, 4): 157.5 + 70 * crossing, (1, 2, 3): 55 / 64 * (162.5 + 60 * crossing)}
    rows = map_lines(path)[2:]
    assert [tuple(int(word) for word in row[:3]) for row in rows] == list(expected)
    for row, eye in zip(rows, expected.values()):
        assert float(row[3]) == pytest.approx(eye, abs=1e-3)
    assert float(rows[0][4]) == pytest.approx(0.9, abs=1e-4)

    back = model.read_eye_map(path)
    assert set(back) == set(choice.rows)
    for pair, row in choice.rows.items():
        assert back[pair].tail == row.codes.tail
        assert back[pair].timing_margin_ui == pytest.approx(row.width, rel=1e-5)


def test_chosen_row_reads_as_the_printed_eye(tmp_path):
    choice = small_search()
    assert choice.codes == (0, 2, 4)
    model.write_eye_map(tmp_path / model.EYE_MAP_FILE, choice)
    printed = dict(line.split(" = ") for line in transmitter.figure_lines(transmitter.choice_figures(choice)))
    chosen = [row for row in map_lines(tmp_path / model.EYE_MAP_FILE)[2:]
              if row[:3] == [printed["pre_code"], printed["post_code"], printed["tail_code"]]]
    assert len(chosen) == 1
    assert chosen[0][3] == printed["eye_height_1e12_mv"] == "170"
    assert chosen[0][4] == printed["timing_margin_ui"]


def test_eye_map_keeps_the_search_not_the_local_choice(tmp_path):
    # the stream rule may keep a pair that is not the tallest; the map still holds every row
    choice = pulses.local_choice(small_search(), Codes(1, 0, 4))
    assert choice.codes == (0, 1, 4)
    model.write_eye_map(tmp_path / model.EYE_MAP_FILE, choice)
    back = model.read_eye_map(tmp_path / model.EYE_MAP_FILE)
    printed = transmitter.choice_figures(choice)["eye_height_1e12_mv"]
    assert back[(0, 1)].eye_1e12_mv == printed == pytest.approx(165.0)
    assert len(back) == 6 and back[(0, 2)].eye_1e12_mv == pytest.approx(170.0)


def test_eye_map_missing_or_garbled(tmp_path):
    path = tmp_path / model.EYE_MAP_FILE
    with pytest.raises(ModelError, match="missing eye map"):
        model.read_eye_map(path)
    model.write_eye_map(path, small_search())
    text = path.read_text()
    cases = {
        "does not begin": text.replace("# generated by durbridge/model.py\n", ""),
        "lacks the column tail": text.replace("pre,post,tail,", "pre,post,"),
        "not a number": text.replace("0,1,4,165,", "0,1,4,16S,"),
        "does not hold 5 values": text.replace("0,1,4,165,", "0,1,165,"),
        "not finite": text.replace("0,1,4,165,", "0,1,4,nan,"),
        "repeats pre 0 and post 1": text + "0,1,4,165,0.9\n",
        "holds no rows": "\n".join(text.splitlines()[:2]) + "\n",
    }
    for message, garbled in cases.items():
        path.write_text(garbled)
        with pytest.raises(ModelError, match=message):
            model.read_eye_map(path)


# PULSE FILE

def test_pulse_file_round_trip(tmp_path):
    p = unit_taps()
    model.write_pulses(tmp_path / "pulses.txt", p)
    back = model.read_pulses(tmp_path / "pulses.txt")
    for name in ("main", "pre", "post"):
        assert np.allclose(getattr(back, name), getattr(p, name), atol=1e-12)
    assert back.per_ui == PER_UI
    assert back.ones is None and back.codes is None

    stream = neighbour_driver()
    model.write_pulses(tmp_path / "pulses.txt", stream)
    back = model.read_pulses(tmp_path / "pulses.txt")
    assert np.allclose(back.ones, stream.ones, atol=1e-12)
    assert np.allclose(back.between, stream.between, atol=1e-12)
    assert back.codes == (3, 18, 3)


def test_missing_pulse_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_pulse_file_with_nan(tmp_path):
    p = unit_taps()
    p.post[300] = np.nan
    model.write_pulses(tmp_path / "pulses.txt", p)
    with pytest.raises(ModelError, match="not finite"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_short_pulse_file(tmp_path):
    time, main = knotted({0: 0.2, 1: 0.05}, before=4, after=10)
    model.write_pulses(tmp_path / "pulses.txt", plain(main, time=time))
    with pytest.raises(ModelError, match="UI after"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_garbled_pulse_files(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("time main pre post\n0 0.1 0.2 0.3\n1e-12 0.1 0.2\n")
    with pytest.raises(ModelError):
        model.read_pulses(path)
    path.write_text("0 0.1 0.2 0.3\n1e-12 0.1 0.2 0.3\n")
    with pytest.raises(ModelError, match="begin"):
        model.read_pulses(path)
    path.write_text("time main post\n0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(ModelError, match="begin"):
        model.read_pulses(path)
    path.write_text(f"{model.PATTERN_HEADER}\n" + "0 1 2 3 4 5 6 7 8\n" * 3)
    with pytest.raises(ModelError, match="codes"):
        model.read_pulses(path)
    path.write_text("")
    with pytest.raises(ModelError):
        model.read_pulses(path)


def test_pattern_pulses_missing_or_unsettled():
    p = neighbour_driver()
    with pytest.raises(ModelError, match="codes"):
        model.choose(Pulses(p.time, p.main, p.pre, p.post, UI, p.ones, None), peak=PEAK)
    with pytest.raises(ModelError, match="unequal length"):
        model.choose(Pulses(p.time, p.main, p.pre, p.post, UI, p.ones[:, :, :-5], p.codes), peak=PEAK)
    unsettled = p.ones.copy()
    unsettled[1, 1, -10:] = 0.01
    with pytest.raises(ModelError, match="settled"):
        model.choose(Pulses(p.time, p.main, p.pre, p.post, UI, unsettled, p.codes), peak=PEAK)


def test_unsettled_or_upside_down_pulses():
    time, main = knotted({0: 0.2, 1: 0.05})
    with pytest.raises(ModelError, match="settled"):
        model.choose(plain(main + 0.01 * (time > time[-1] - UI), time=time), peak=PEAK)
    with pytest.raises(ModelError, match="positive peak"):
        model.choose(plain(-main, time=time), peak=PEAK)
    with pytest.raises(ModelError, match="uniform"):
        model.choose(plain(main, time=time[::-1]), peak=PEAK)


# PULSE BENCH DECK

def source_points(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [float(w.rstrip("p")) * 1e-12 for w in words[::2]], words[1::2]


def test_data_source_holds_each_pair_for_two_ui():
    lines = pulses.source("even", (1,))
    times, levels = source_points(lines[0])
    rise = (times[1] + times[2]) / 2
    fall = (times[3] + times[4]) / 2
    assert rise == pytest.approx(pulses.LAUNCH)
    assert fall - rise == pytest.approx(2 * UI)
    assert times[2] - times[1] == pytest.approx(pulses.EDGE)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert lines[1].split()[-1] == "50"
    assert pulses.source("odd", ())[0] == "vodd odd_source 0 0"


def test_bits_split_into_even_and_odd():
    assert pulses.even_odd((1,)) == ((1,), (0,))
    assert pulses.even_odd((0, 1, 1, 0, 1)) == ((0, 1, 1), (1, 0, 0))
    times, levels = source_points(pulses.source("even", (0, 1, 1, 0, 1))[0])
    middles = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    assert middles == pytest.approx([pulses.LAUNCH + k * 2 * UI for k in (1, 3, 4, 5)])
    assert list(pulses.data_times((1, 1))) == pytest.approx([pulses.LAUNCH, pulses.LAUNCH + 2 * UI])


def test_stream_run():
    codes = Codes(3, 18, 3)
    run = pulses.stream_run(codes)
    assert run.name == "stream" and run.bits == pulses.STREAM_BITS and run.codes == codes
    assert len(run.bits) == pulses.PREAMBLE_UI + 127 + pulses.AFTER_UI
    assert run.stop == pytest.approx(pulses.LAUNCH + len(run.bits) * UI)


BACK = """.subckt serializer_back even odd ck8 ck8b dpre dmain dpost vdd vss
Xodd odd ck8 ck8b odd_late vdd vss latch_pair
Xpre even odd ck8 ck8b dpre vdd vss latch_mux_hs
Cw1 odd_late 0 1f
.ends
"""
CELLS = """.subckt latch_mux_hs a b ck ckb out vdd vss
NB2 xb ckb bp vdd pmos_lvt l=20n nfin=2
.ends
.subckt latch_pair d ck ckb q vdd vss
NL2 xs ckb lp vdd pmos_lvt l=20n nfin=2
.ends
"""


def test_closed_latches_held_for_the_operating_point():
    assert pulses.latch_states(BACK, CELLS, 0.7) == ".ic v(xback.xodd.xs)=0 v(xback.xpre.xb)=0.7"
    with pytest.raises(pulses.spice.SimulationError, match="no node xb"):
        pulses.latch_states(BACK, CELLS.replace(" xb ", " xq "), 0.7)
    with pytest.raises(pulses.spice.SimulationError, match="no serializer_back"):
        pulses.latch_states("", CELLS, 0.7)


def test_deck_takes_codes_as_given():
    run = pulses.Run("post", Codes(0, 15, 4))
    text = pulses.deck(run, "header.spice", CELLS, BACK, ["vcode_post0 post0 0 {vdd}"], 0.7, "sparse")
    assert "vcode_post0 post0 0 {vdd}" in text
    assert "alter" not in text
    assert "pwl(" in text.split("veven")[1].splitlines()[0]
    assert text.split("vodd")[1].splitlines()[0].endswith(" 0")
    assert ".ic v(xback.xodd.xs)=0 v(xback.xpre.xb)=0.7" in text
    assert ".options sparse" in text and pulses.OWN_ORDER in text
    assert "xback even odd ck8 ck8b dpre dmain dpost vdd vss serializer_back" in text
    assert f"tran {pulses.TIME_STEP:.3e} {run.stop:.4e} 0 {pulses.TIME_STEP:.3e}" in text


def ck8_wave(time, vdd, phase):
    """A rail-to-rail 8 GHz clock rising at phase and every 2 UI after it."""
    return vdd * (((time - phase) % (2 * UI)) < UI)


def write_run(path, time, rxp, rxn, ck8=None):
    ck8 = ck8_wave(time, 0.7, pulses.LAUNCH - UI) if ck8 is None else ck8
    np.savetxt(path, np.column_stack([time, rxp, rxn, ck8]), header="time v(rxp) v(rxn) v(ck8)", comments="")


def test_differential_reads_and_fails(tmp_path):
    stop = pulses.LAUNCH + pulses.RECORD + 2e-12
    time = np.arange(0, stop, 1e-12)
    path = tmp_path / "run.dat"
    write_run(path, time, 0.1 + 0 * time, -0.1 + 0 * time)
    wave, clearance = pulses.differential(path, (1,), 0.7)
    assert clearance == pytest.approx(UI, abs=1.5e-12)
    rx = wave.record()
    assert rx.size == len(np.arange(0, pulses.RECORD, pulses.STEP))
    assert np.allclose(rx, 0.2)
    assert wave.start_level == pytest.approx(0.2)
    assert np.allclose(pulses.pulse(wave), 0.0)
    with pytest.raises(pulses.spice.SimulationError, match="ends before"):
        wave.record(pulses.LAUNCH + 10 * UI)
    short = time < stop / 2
    write_run(path, time[short], time[short], time[short])
    with pytest.raises(pulses.spice.SimulationError):
        pulses.differential(path, (1,), 0.7)[0].record()
    with pytest.raises(pulses.spice.SimulationError):
        pulses.differential(tmp_path / "none.dat", (1,), 0.7)


def test_data_too_near_a_ck8_rise_fails(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    for phase, near in ((pulses.LAUNCH + 10e-12, True), (pulses.LAUNCH - 30e-12, False),
                        (pulses.LAUNCH - 10e-12, True), (pulses.LAUNCH + 30e-12, False)):
        write_run(tmp_path / "run.dat", time, 0 * time, 0 * time, ck8_wave(time, 0.7, phase))
        if near:
            with pytest.raises(pulses.spice.SimulationError, match="from a ck8 rise"):
                pulses.differential(tmp_path / "run.dat", (1, 0, 1), 0.7)
        else:
            assert pulses.differential(tmp_path / "run.dat", (1, 0, 1), 0.7)[1] == pytest.approx(30e-12, abs=1.5e-12)


def test_run_that_moves_before_the_first_bit_arrives(tmp_path):
    time = np.arange(0, 3e-9, 1e-12)
    write_run(tmp_path / "run.dat", time, 0.1 + 0.01 * (time > (pulses.LAUNCH + pulses.QUIET) - 0.1e-9), 0 * time)
    with pytest.raises(pulses.spice.SimulationError, match="before the first bit"):
        pulses.differential(tmp_path / "run.dat", (1,), 0.7)


def test_unit_pulses_against_the_lone_one(tmp_path):
    # a lone one of 40 mV, 7 pre units that add -14 mV and 15 post units that add -30 mV
    stop = pulses.LAUNCH + pulses.RECORD + 2e-12
    time = np.arange(0, stop, 1e-12)
    waves = {}
    for name, height in (("main", 0.04), ("pre", 0.026), ("post", 0.01)):
        bump = (time > (pulses.LAUNCH + pulses.QUIET) + 0.1e-9) & (time < (pulses.LAUNCH + pulses.QUIET) + 0.6e-9)
        write_run(tmp_path / f"{name}.dat", time, 0.05 + height * bump, 0 * time)
        waves[name] = pulses.differential(tmp_path / f"{name}.dat", (1,), 0.7)[0]
    lone = pulses.lone_pulses(waves)
    late = np.abs(lone.time - ((pulses.LAUNCH + pulses.QUIET) + 0.35e-9 - pulses.LAUNCH)) < 0.2e-9
    assert np.allclose(lone.main[late], 0.04) and np.allclose(lone.pre[late], -0.002)
    assert np.allclose(lone.post[late], -0.002)



def test_pattern_pulses_from_a_transistor_like_stream():
    short = neighbour_driver()
    size = len(np.arange(0, pulses.RECORD, pulses.STEP))
    grown = [np.concatenate([pulse, np.zeros(size - pulse.size)]) for pulse in
             (short.main, short.pre, short.post, *short.ones.reshape(4, -1), short.between)]
    true = Pulses(np.arange(size) * pulses.STEP, *grown[:3], UI, np.array(grown[3:7]).reshape(2, 2, -1), short.codes,
                  grown[7])
    run = pulses.stream_run(true.codes)
    wave = composed(true.ones, run.bits, true.between)
    # the stream settles from its operating point during the preamble, which the fit leaves out
    wave[:pulses.PREAMBLE_UI * PER_UI] += 0.01 * np.exp(-np.arange(pulses.PREAMBLE_UI * PER_UI) / 2000)
    time = np.concatenate([[0.0], pulses.LAUNCH + np.arange(wave.size) * pulses.STEP])
    waves = {"stream": pulses.Wave(time, np.concatenate([[0.0], wave]) - 0.1, -0.1)}
    lone = Pulses(true.time, true.main, true.pre, true.post, UI)
    fitted = pulses.pattern_pulses(lone, waves, true.codes)
    assert fitted.codes == true.codes
    assert np.allclose(fitted.ones, gauged(true).ones, atol=1e-9)
    assert np.allclose(fitted.between, true.between, atol=1e-9)


def test_stream_eyes_of_a_driver_that_sees_both_neighbours():
    p = neighbour_driver()
    bits = np.array(pulses.STREAM_BITS)
    time, wave, _ = model.sequence_wave(p, p.codes, bits[pulses.PREAMBLE_UI:], bits[:pulses.PREAMBLE_UI], peak=PEAK)
    time = time + pulses.LAUNCH
    stream = pulses.Wave(time, wave, float(wave[0]))
    measured = pulses.Measured(p, p.codes, 0.0, 0.0, UI, stream)
    bench, composed_eye = measured.stream_eyes()
    assert bench == pytest.approx(composed_eye, abs=1e-6)
    assert bench > 0.04
    bumped = pulses.Wave(stream.time, stream.rx + 0.05 * np.sin(stream.time / UI * 0.3), stream.start_level)
    assert pulses.Measured(p, p.codes, 0.0, 0.0, UI, bumped).stream_eyes()[0] < bench - 0.01
    with pytest.raises(ModelError, match="no stream"):
        pulses.Measured(p, p.codes, 0.0, 0.0, UI).stream_eyes()


def test_whole_run_less_its_level(tmp_path):
    time = np.arange(0, 3e-9, 1e-12)
    write_run(tmp_path / "run.dat", time, -0.1 + 0.05 * (time > (pulses.LAUNCH + pulses.QUIET) + UI), 0 * time)
    whole = pulses.differential(tmp_path / "run.dat", (1,), 0.7)[0].whole()
    assert whole.size == len(np.arange(0, time[-1] - pulses.LAUNCH, pulses.STEP))
    assert np.allclose(whole[:PER_UI], 0.0) and np.allclose(whole[-PER_UI:], 0.05)


def test_stream_codes_are_kept_near_the_choice():
    assert pulses.near(Codes(3, 18, 3), Codes(4, 17, 3))
    assert not pulses.near(Codes(3, 18, 3), Codes(3, 16, 3))
    assert not pulses.near(Codes(1, 10, 4), Codes(3, 10, 4))


@pytest.mark.parametrize("delay", [74e-12, 112e-12, 130e-12, 10e-12])
def test_launch_from_the_phase_of_ck8(delay):
    time = np.arange(0, pulses.CLOCK_RUN, 0.25e-12)
    clock = ck8_wave(time, 0.7, pulses.CLOCK_START + delay)
    phase = pulses.ck8_phase(time, clock, 0.7)
    assert phase == pytest.approx(delay % (2 * UI), abs=0.5e-12)
    launch = pulses.launch_at(phase)
    # every change of even and odd lies half way between two rises
    rises = pulses.eyes.crossings(time, clock, 0.35, "rise")
    gaps = np.abs(pulses.data_times((1, 0, 1, 1), launch)[:, None] - rises[None, :]).min(axis=1)
    assert gaps == pytest.approx(UI, abs=0.5e-12)
    assert pulses.launch_at(74e-12) == pulses.LAUNCH
    moved = pulses.stream_run(Codes(0, 0, 4)).at(launch)
    assert moved.stop == pytest.approx(launch + len(moved.bits) * UI)
    with pytest.raises(pulses.spice.SimulationError, match="does not run"):
        pulses.ck8_phase(time, 0 * time, 0.7)


def test_local_choice_keeps_the_best_among_the_stream_codes_neighbours():
    choice = model.choose(unit_taps(), NONE, peak=PEAK)
    far = Codes(0, 2, 4)
    assert not pulses.near(choice.codes, far)
    local = pulses.local_choice(choice, far)
    assert pulses.near(local.codes, far)
    assert local.best.height == max(row.height for (pre, post), row in choice.rows.items()
                                    if abs(pre - 0) <= 1 and abs(post - 2) <= 1)
    assert local.rows is choice.rows and local.best.height < choice.best.height
