import itertools

import numpy as np
import pytest

from durbridge import model, pulses
from durbridge.model import Budget, ModelError, Pulses

UI = model.UI
PER_UI = 64
NONE = Budget(random_jitter=0, offset=0, noise=0, dcc_residual=0)


def knotted(cursors, before=4, after=40):
    """A pulse through the given cursor values (V, by cursor number), straight between them."""
    step = UI / PER_UI
    time = np.arange((before + after) * PER_UI + 1) * step
    numbers = np.arange(-before, after + 1)
    values = [cursors.get(int(k), 0.0) for k in numbers]
    return time, np.interp(time, (numbers + before) * UI, values)


def hand_pulses():
    time, main = knotted({-1: 0.02, 0: 0.2, 1: 0.05, 2: 0.01})
    return Pulses(time, main, np.zeros_like(main))


# PEAK DISTORTION BY HAND
# Cursors -1, 0, 1 and 2 are 20, 200, 50 and 10 mV. At the peak the worst eye is
# 200 - 20 - 50 - 10 = 120 mV. Sampling d UI late, the main cursor falls by 150d mV and
# the others grow by 20d (cursor -2), 180d (-1), -40d (1) and -10d (2), so the eye is
# 120 - 300d mV. Sampling d UI early, the main cursor falls by 180d and the others grow
# by -20d (-1), 150d (1), 40d (2) and 10d (3), so the eye is 120 - 360d mV. It is open
# from -120/360 to +120/300 UI, 0.733333 UI in all.

def test_hand_pulse_without_budget():
    row = model.choose(hand_pulses(), NONE).best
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
    row = model.choose(hand_pulses(), budget).best
    assert row.height == pytest.approx(93.3128e-3, abs=1e-6)
    assert row.width == pytest.approx(0.586245 - 0.016, abs=2e-6)


def test_random_jitter_uses_the_steeper_side_in_both_orders():
    # 1 ps rms at 1e-12 is 7.03448 ps (0.112552 UI) each way:
    # 120 - 327.273 x 0.112552 = 83.1649 mV, sampled late on the forward pulse
    # and early on its mirror image
    budget = Budget(random_jitter=1e-12, offset=0, noise=0, dcc_residual=0)
    forward = model.choose(hand_pulses(), budget).best
    time, main = knotted({-2: 0.01, -1: 0.05, 0: 0.2, 1: 0.02}, before=6, after=38)
    mirrored = model.choose(Pulses(time, main, np.zeros_like(main)), budget).best
    assert forward.height == pytest.approx(83.1649e-3, abs=1e-6)
    assert mirrored.height == pytest.approx(forward.height, abs=1e-6)
    assert forward.offset > 0 > mirrored.offset


def test_factor_of_two():
    single = hand_pulses()
    double = Pulses(single.time, 2 * single.main, 2 * single.post)
    one, two = model.choose(single, NONE).best, model.choose(double, NONE).best
    assert two.height == pytest.approx(2 * one.height, rel=1e-6)
    assert two.worst_case == pytest.approx(0.240, abs=2e-6)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    assert model.sequence_eye(double, 0, bits).best.height == pytest.approx(
        2 * model.sequence_eye(single, 0, bits).best.height, rel=1e-9)


# POST TAP

def channel_pulses(sign):
    """A main pulse with a long post-cursor, and one post unit of 1/32 of it with the given sign."""
    time, main = knotted({-1: 0.01, 0: 0.15, 1: 0.06, 2: 0.02})
    return Pulses(time, main, sign * main / 32)


def test_composed_pulse():
    # at code 10 the post unit's cursor 0 lands one UI late, on the main cursor 1:
    # 60 - 10 x 150/32 = 13.125 mV; its cursor -1 lands on the main cursor: 150 - 10 x 10/32
    p = channel_pulses(-1)
    composed = model.pulse_at(p, 10)
    peak = int(np.argmax(p.main))
    assert composed[peak + PER_UI] == pytest.approx(0.013125, abs=1e-9)
    assert composed[peak] == pytest.approx(0.146875, abs=1e-9)
    assert np.allclose(model.pulse_at(p, 0), p.main)


def test_post_sign_is_read_from_the_pulse():
    right = model.choose(channel_pulses(-1))
    wrong = model.choose(channel_pulses(+1))
    assert right.code >= 8
    assert wrong.code == 0
    assert wrong.best.height < right.best.height - 0.01
    assert wrong.best.width < right.best.width


def test_tie_goes_to_the_wider_eye_then_the_lower_code():
    choice = model.choose(hand_pulses(), NONE)
    assert choice.code == 0
    assert len(choice.rows) == 16


# PULSES AFTER EITHER BIT
# A driver whose level in a bit is f(bit, bit before), behind a linear channel h, gives the
# wave sum f(b[j], b[j-1]) h(t - jT). Setting a zero to one between a zero (or a one) and a
# zero moves that bit's level from f(0, 0) to f(1, 0) (or from f(0, 1) to f(1, 1)), and the
# next bit's from f(0, 0) to f(0, 1).

def delayed(pulse):
    return np.concatenate([np.zeros(PER_UI), pulse[:-PER_UI]])


def bridge_pulses(levels):
    time, h = knotted({-1: 0.1, 0: 1.0, 1: 0.4, 2: 0.15})
    second = (levels[0, 1] - levels[0, 0]) * delayed(h)
    after_zero = (levels[1, 0] - levels[0, 0]) * h + second
    after_one = (levels[1, 1] - levels[0, 1]) * h + second
    main = (levels[1, 0] - levels[0, 0] + levels[1, 1] - levels[0, 1]) / 2 * h
    post = (levels[0, 1] - levels[0, 0]) / model.FULL_CODE * h
    return time, h, Pulses(time, main, post, UI, after_zero, after_one)


def driver_levels(main, post, squeeze):
    """Main tap +-main and post tap -+post, the positive side compressed as x - squeeze x^3."""
    levels = np.zeros((2, 2))
    for bit, before in itertools.product((0, 1), repeat=2):
        x = main * (2 * bit - 1) - post * (2 * before - 1)
        levels[bit, before] = x - squeeze * x ** 3 if x > 0 else x
    return levels


def brute_force_height(pulses, offset):
    """Worst-case eye from every pattern of the seven bits that reach the sample."""
    taps = model.taps_at(pulses, model.FULL_CODE)
    peak = pulses.time[np.argmax(taps.after_zero)]
    cursors = range(-2, 5)
    zero, one = [np.interp(peak + offset + np.array(cursors) * UI, pulses.time, pulse)
                 for pulse in (taps.after_zero, taps.after_one)]
    ones, zeros = [], []
    for pattern in itertools.product((0, 1), repeat=len(cursors) + 1):
        bits = dict(zip([*cursors, 5], pattern))   # by cursor, cursor 5 is the bit before the oldest
        sample = sum(bits[k] * (one[i] if bits[k + 1] else zero[i]) for i, k in enumerate(cursors))
        (ones if bits[0] else zeros).append(sample)
    return min(ones) - max(zeros)


def test_linear_taps_compose_as_plain_superposition():
    plain = channel_pulses(-1)
    lone = model.pulse_at(plain, model.FULL_CODE)
    stream = Pulses(plain.time, plain.main, plain.post, UI, lone, lone.copy())
    budget = Budget()
    for code in (0, 5, 15):
        expected, got = (model.margins(model.taps_at(p, code), budget, code) for p in (plain, stream))
        assert got.height == pytest.approx(expected.height, abs=1e-9)
        assert got.width == pytest.approx(expected.width, abs=1e-7)
        assert np.allclose(got.heights, expected.heights, atol=1e-12)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    assert np.allclose(model.sequence_wave(stream, 9, bits)[1], model.sequence_wave(plain, 9, bits)[1], atol=1e-12)


def test_sequence_wave_of_a_compressing_bridge():
    levels = driver_levels(0.3, 0.1, 2.0)
    _, h, p = bridge_pulses(levels)
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0])
    _, wave, _ = model.sequence_wave(p, model.FULL_CODE, bits, before=[])
    previous = np.concatenate([[0], bits[:-1]])
    train = np.zeros(bits.size * PER_UI)
    train[::PER_UI] = [levels[b, q] - levels[0, 0] for b, q in zip(bits, previous)]
    expected = np.convolve(train, h)
    assert np.allclose(wave - wave[0], expected - expected[0], atol=1e-12)
    assert np.ptp(expected) > 0.3


@pytest.mark.parametrize("offset_ui", [-0.3, 0.0, 0.2])
def test_worst_case_of_a_compressing_bridge_by_brute_force(offset_ui):
    _, _, p = bridge_pulses(driver_levels(0.3, 0.1, 2.0))
    taps = model.taps_at(p, model.FULL_CODE)
    assert taps.after_one.max() > taps.after_zero.max() + 0.01
    got = model.worst_heights(taps, [offset_ui * UI])[0]
    assert got == pytest.approx(brute_force_height(p, offset_ui * UI), abs=1e-12)
    swapped = Pulses(p.time, p.main, p.post, UI, p.after_one, p.after_zero)
    assert model.worst_heights(model.taps_at(swapped, model.FULL_CODE), [offset_ui * UI])[0] == pytest.approx(
        brute_force_height(swapped, offset_ui * UI), abs=1e-12)


def test_compression_lowers_the_transition_bit():
    # the largest level, a one after a zero, loses 2 x 0.4^3 = 0.128 V to the compression,
    # and a one after a one loses 2 x 0.2^3 = 0.016 V
    _, _, small = bridge_pulses(driver_levels(0.3, 0.1, 0.0))
    _, _, squeezed = bridge_pulses(driver_levels(0.3, 0.1, 2.0))
    assert squeezed.after_zero.max() == pytest.approx(small.after_zero.max() - 0.128, abs=1e-9)
    assert squeezed.after_one.max() == pytest.approx(small.after_one.max() - 0.016, abs=1e-9)
    assert squeezed.after_one.max() > squeezed.after_zero.max()
    small_row, squeezed_row = (model.choose(p, NONE).rows[model.FULL_CODE] for p in (small, squeezed))
    assert squeezed_row.worst_case < small_row.worst_case - 0.05


def test_stream_pulses_between_codes_are_interpolated():
    _, _, p = bridge_pulses(driver_levels(0.3, 0.1, 2.0))
    taps = model.taps_at(p, 6)
    assert np.allclose(taps.after_zero, p.main + 0.4 * (p.after_zero - p.main), atol=1e-15)
    assert np.allclose(model.taps_at(p, 0).after_one, p.main, atol=1e-15)


# BIT SEQUENCES
# Cursors 0 and 1 are 200 and 60 mV. At the peak a one reads at least 200 mV above the
# all-zero level and a zero at most 60 mV, so the eye is 140 mV. Sampling d UI late it is
# (200 - 140d) - (60 - 60d + 200d) = 140 - 280d mV, open to the end of the scan. Sampling
# d UI early a one reads 200 - 200d and a zero up to 60 + 140d from the bit before and
# 60d from the one before that, so the eye is 140 - 400d mV and shuts at 0.35 UI early.
# Of the 64 phases from half a UI early, the first ten (to -0.359 UI) are shut.

def test_sequence_eye_by_hand():
    time, main = knotted({0: 0.2, 1: 0.06})
    p = Pulses(time, main, np.zeros_like(main))
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    eye = model.sequence_eye(p, 0, bits)
    assert eye.best.height == pytest.approx(0.140, abs=1e-9)
    assert eye.best.errors == 0
    assert eye.best.phase == pytest.approx(UI / 2)
    assert eye.width == pytest.approx(54 / 64)


def test_sequence_levels_sit_about_zero():
    time, main = knotted({0: 0.2, 1: 0.05})
    p = Pulses(time, main, np.zeros_like(main))
    t, wave, start = model.sequence_wave(p, 0, [1, 0, 0, 1, 1, 0, 1, 0])
    samples = np.interp(start + UI / 2 + UI * np.arange(8), t, wave)
    # all-zero level -125 mV; ones after a zero read +75, after a one +125; the first bit
    # follows the last
    assert samples == pytest.approx([0.075, -0.075, -0.125, 0.075, 0.125, -0.075, 0.075, -0.075], abs=1e-9)


def test_sequence_eye_follows_the_bits_before():
    time, main = knotted({0: 0.2, 1: 0.05})
    p = Pulses(time, main, np.zeros_like(main))
    _, after_ones, start = model.sequence_wave(p, 0, [0, 1], before=[1, 1])
    t, after_zeros, _ = model.sequence_wave(p, 0, [0, 1], before=[0, 0])
    index = int(round((start + UI / 2) / p.step))
    assert after_ones[index] - after_zeros[index] == pytest.approx(0.05, abs=1e-9)


# PULSE FILE

def test_pulse_file_round_trip(tmp_path):
    p = channel_pulses(-1)
    model.write_pulses(tmp_path / "pulses.txt", p)
    back = model.read_pulses(tmp_path / "pulses.txt")
    assert np.allclose(back.main, p.main, atol=1e-12)
    assert np.allclose(back.post, p.post, atol=1e-12)
    assert back.per_ui == PER_UI
    assert back.after_zero is None

    _, _, stream = bridge_pulses(driver_levels(0.3, 0.1, 2.0))
    model.write_pulses(tmp_path / "pulses.txt", stream)
    back = model.read_pulses(tmp_path / "pulses.txt")
    assert np.allclose(back.after_zero, stream.after_zero, atol=1e-12)
    assert np.allclose(back.after_one, stream.after_one, atol=1e-12)


def test_stream_pulse_after_one_bit_only():
    _, _, p = bridge_pulses(driver_levels(0.3, 0.1, 2.0))
    with pytest.raises(ModelError, match="one bit value only"):
        model.choose(Pulses(p.time, p.main, p.post, UI, p.after_zero, None))
    with pytest.raises(ModelError, match="unequal length"):
        model.choose(Pulses(p.time, p.main, p.post, UI, p.after_zero, p.after_one[:-5]))
    short = p.after_one.copy()
    short[-10:] = 0.5
    with pytest.raises(ModelError, match="settled"):
        model.choose(Pulses(p.time, p.main, p.post, UI, p.after_zero, short))


def test_missing_pulse_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_pulse_file_with_nan(tmp_path):
    p = channel_pulses(-1)
    p.post[300] = np.nan
    model.write_pulses(tmp_path / "pulses.txt", p)
    with pytest.raises(ModelError, match="not finite"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_short_pulse_file(tmp_path):
    time, main = knotted({0: 0.2, 1: 0.05}, before=4, after=10)
    model.write_pulses(tmp_path / "pulses.txt", Pulses(time, main, -main / 32))
    with pytest.raises(ModelError, match="UI after"):
        model.read_pulses(tmp_path / "pulses.txt")


def test_garbled_pulse_files(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("time main post\n0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises(ModelError):
        model.read_pulses(path)
    path.write_text("0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(ModelError, match="begin"):
        model.read_pulses(path)
    path.write_text("")
    with pytest.raises(ModelError):
        model.read_pulses(path)


def test_unsettled_or_upside_down_pulses():
    time, main = knotted({0: 0.2, 1: 0.05})
    with pytest.raises(ModelError, match="settled"):
        model.choose(Pulses(time, main + 0.01 * (time > time[-1] - UI), 0 * main))
    with pytest.raises(ModelError, match="positive peak"):
        model.choose(Pulses(time, -main, 0 * main))
    with pytest.raises(ModelError, match="uniform"):
        model.choose(Pulses(time[::-1], main, 0 * main))


def test_bad_bits():
    p = channel_pulses(-1)
    with pytest.raises(ModelError):
        model.sequence_eye(p, 8, [0, 1, 2, 1])
    with pytest.raises(ModelError):
        model.sequence_eye(p, 8, [])


# PULSE BENCH DECK

def source_points(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [float(w.rstrip("p")) * 1e-12 for w in words[::2]], words[1::2]


def test_data_source_is_one_ui_wide():
    lines = pulses.source("dmain", (1,))
    times, levels = source_points(lines[0])
    rise = (times[1] + times[2]) / 2
    fall = (times[3] + times[4]) / 2
    assert rise == pytest.approx(pulses.LAUNCH)
    assert fall - rise == pytest.approx(UI)
    assert times[2] - times[1] == pytest.approx(pulses.EDGE)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert lines[1].split()[-1] == "50"
    assert pulses.source("dpost")[0] == "vdpost dpost_source 0 0"


def test_stream_source_changes_only_between_unequal_bits():
    times, levels = source_points(pulses.source("dmain", (0, 1, 1, 0, 1))[0])
    middles = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    assert middles == pytest.approx([pulses.LAUNCH + k * UI for k in (1, 3, 4, 5)])
    assert levels[2::2] == ["{vdd}", "0", "{vdd}", "0"]


def test_stream_runs():
    stream, after_zero, after_one = pulses.STREAM_RUNS
    plain = np.array(stream.dmain)
    for run, before in ((after_zero, 0), (after_one, 1)):
        index = pulses.SET_BITS[run.name.rsplit("_p", 1)[0]]
        changed = np.nonzero(np.array(run.dmain) != plain)[0]
        assert list(changed) == [index]
        assert index >= pulses.PREAMBLE_UI
        assert (plain[index - 1], plain[index], plain[index + 1]) == (before, 0, 0)
        assert run.dpost == (0, *run.dmain[:-1])
        assert run.stop >= pulses.LAUNCH + index * UI + pulses.RECORD
        assert len(run.dmain) * UI >= run.stop - pulses.LAUNCH
        assert run.post_code == pulses.POST_CODE
    assert stream.stop == max(after_zero.stop, after_one.stop)
    with pytest.raises(ValueError):
        pulses.set_bit((1,) * 200, 0)


def test_deck_takes_codes_as_given():
    run = pulses.Run("post_p15", 15, dpost=(1,))
    text = pulses.deck(run, "header.spice", "", "", ["vcode_post0 post0 0 {vdd}"])
    assert "vcode_post0 post0 0 {vdd}" in text
    assert "alter" not in text
    assert "pwl(" in text.split("vdpost")[1].splitlines()[0]
    assert f"tran {pulses.TIME_STEP:.3e} {pulses.STOP:.4e} 0 {pulses.TIME_STEP:.3e}" in text


def write_run(path, time, rxp, rxn):
    np.savetxt(path, np.column_stack([time, rxp, rxn]), header="time v(rxp) v(rxn)", comments="")


def test_differential_reads_and_fails(tmp_path):
    time = np.arange(0, pulses.STOP + 1e-12, 1e-12)
    path = tmp_path / "run.dat"
    write_run(path, time, 0.1 + 0 * time, -0.1 + 0 * time)
    wave = pulses.differential(path)
    rx = wave.record()
    assert rx.size == len(np.arange(0, pulses.STOP - pulses.LAUNCH, pulses.STEP))
    assert np.allclose(rx, 0.2)
    assert wave.start_level == pytest.approx(0.2)
    assert np.allclose(pulses.pulse(wave), 0.0)
    with pytest.raises(pulses.spice.SimulationError, match="ends before"):
        wave.record(pulses.LAUNCH + 10 * UI)
    short = time < pulses.STOP / 2
    write_run(path, time[short], time[short], time[short])
    with pytest.raises(pulses.spice.SimulationError):
        pulses.differential(path).record()


def test_stream_eyes_of_a_linear_stream():
    _, _, p = bridge_pulses(driver_levels(0.3, 0.1, 0.0))
    bits = np.array(pulses.STREAM_RUNS[0].dmain)
    time, wave, _ = model.sequence_wave(p, pulses.POST_CODE, bits[pulses.PREAMBLE_UI:], bits[:pulses.PREAMBLE_UI])
    time = time + pulses.LAUNCH
    kept = time <= pulses.STREAM_RUNS[0].stop
    stream = pulses.Wave(time[kept], wave[kept], float(wave[0]))
    measured = pulses.Measured(p, p.post, 0.0, 0.0, stream)
    bench, composed = measured.stream_eyes()
    assert bench == pytest.approx(composed, abs=1e-6)
    assert bench > 0.2
    bumped = pulses.Wave(stream.time, stream.rx + 0.05 * np.sin(stream.time / UI * 0.3), stream.start_level)
    assert pulses.Measured(p, p.post, 0.0, 0.0, bumped).stream_eyes()[0] < bench - 0.01
    with pytest.raises(ModelError, match="no stream"):
        pulses.Measured(p, p.post, 0.0, 0.0).stream_eyes()


def test_run_that_moves_before_its_first_edge(tmp_path):
    time = np.arange(0, pulses.STOP + 1e-12, 1e-12)
    write_run(tmp_path / "run.dat", time, 0.1 + 2.0 * time / pulses.STOP, 0 * time)
    with pytest.raises(pulses.spice.SimulationError, match="before its first edge"):
        pulses.differential(tmp_path / "run.dat")


def test_pulse_and_set_bit_against_their_references(tmp_path):
    # a 40 mV step at the launch, per unit of 4, and a set bit that adds 30 mV from its own launch
    time = np.arange(0, pulses.SET_BITS["after_zero"] * UI + pulses.STOP + 2e-12, 1e-12)
    write_run(tmp_path / "main.dat", time, 0.05 + 0.04 * (time > pulses.LAUNCH), 0 * time)
    assert np.allclose(pulses.pulse(pulses.differential(tmp_path / "main.dat"), 4)[2:], 0.01)
    launch = pulses.LAUNCH + pulses.SET_BITS["after_zero"] * UI
    base = -0.1 + 0.02 * np.sin((time - pulses.LAUNCH) / UI) * (time > pulses.LAUNCH)
    write_run(tmp_path / "stream.dat", time, base, 0 * time)
    write_run(tmp_path / "set.dat", time, base + 0.03 * (time >= launch), 0 * time)
    waves = {f"stream_p{pulses.POST_CODE}": pulses.differential(tmp_path / "stream.dat"),
             f"after_zero_p{pulses.POST_CODE}": pulses.differential(tmp_path / "set.dat")}
    change = pulses.set_pulse(waves, "after_zero")
    assert np.allclose(change[1:], 0.03, atol=1e-9)
    assert 0 < change[0] < 0.03


# CURSORS FROM WHOLE STREAMS
# An asymmetric driver whose bits add cursors -1, 0 and 1 of 30, 200 and 50 mV after a zero
# and 20, 140 and -20 mV after a one. At the peak the lowest one is 140 - 20 = 120 mV (a one
# after two ones), and the highest zero is 30 + 50 = 80 mV (a zero after a lone one, before
# a one), so the eye is 40 mV. With the two pulses swapped the lowest one is a one after a
# zero, 140 mV, and the highest zero 20 + 50 = 70 mV, an eye of 70 mV.

AFTER_ZERO = {-1: 0.03, 0: 0.20, 1: 0.05}
AFTER_ONE = {-1: 0.02, 0: 0.14, 1: -0.02}


def stream_pulses(after_zero, after_one):
    time, zero = knotted(after_zero)
    _, one = knotted(after_one)
    return Pulses(time, zero, np.zeros_like(zero), UI, zero, one)


def composed(p, bits):
    """The exact wave of a driver that adds after_zero or after_one for every one."""
    bits = np.asarray(bits)
    previous = np.concatenate([[0], bits[:-1]])
    wave = 0.0
    for weights, pulse in ((bits * (1 - previous), p.after_zero), (bits * previous, p.after_one)):
        train = np.zeros(bits.size * PER_UI)
        train[::PER_UI] = weights
        wave = wave + np.convolve(train, pulse)
    return model.Stream(bits, wave)


def driver_streams(p):
    plain = np.array(pulses.STREAM_RUNS[0].dmain)
    return [composed(p, plain), composed(p, plain[:90]), composed(p, 1 - plain[:120])]


def with_cursor(p, name, cursor, value):
    """p with one cursor of after_zero or after_one set, as a set bit in one pattern gives it."""
    wrong = getattr(p, name).copy()
    index = int(np.argmax(p.after_zero)) + cursor * PER_UI
    wrong[index - PER_UI + 1:index + PER_UI] += (value - wrong[index]) * (1 - np.abs(np.arange(-PER_UI + 1, PER_UI)) / PER_UI)
    return Pulses(p.time, p.main, p.post, UI, *((wrong, p.after_one) if name == "after_zero" else (p.after_zero, wrong)))


def peak_height(p):
    return model.worst_heights(model.taps_at(p, model.FULL_CODE), [0.0])[0]


@pytest.mark.parametrize("order, height", [((AFTER_ZERO, AFTER_ONE), 0.040), ((AFTER_ONE, AFTER_ZERO), 0.070)])
def test_refit_recovers_an_asymmetric_driver_in_both_orders(order, height):
    true = stream_pulses(*order)
    assert peak_height(true) == pytest.approx(height, abs=1e-12)
    assert brute_force_height(true, 0.0) == pytest.approx(height, abs=1e-12)
    wrong = with_cursor(with_cursor(true, "after_zero", 0, 2 * order[0][0]), "after_one", 1, -order[1][1])
    assert abs(peak_height(wrong) - height) > 0.01
    fitted = model.refit(wrong, driver_streams(true))
    assert np.allclose(fitted.after_zero, true.after_zero, atol=1e-9)
    assert np.allclose(fitted.after_one, true.after_one, atol=1e-9)
    assert peak_height(fitted) == pytest.approx(height, abs=1e-9)


def test_refit_keeps_the_tail_beyond_its_cursors():
    true = stream_pulses(AFTER_ZERO, AFTER_ONE)
    tail = with_cursor(true, "after_one", 6, 0.004)
    fitted = model.refit(tail, driver_streams(true))
    index = int(np.argmax(true.after_zero)) + 6 * PER_UI
    assert fitted.after_one[index] == pytest.approx(0.004, abs=1e-12)
    assert np.allclose(fitted.main, tail.main) and np.allclose(fitted.post, tail.post)


def test_refit_refuses_what_it_cannot_use():
    true = stream_pulses(AFTER_ZERO, AFTER_ONE)
    streams = driver_streams(true)
    with pytest.raises(ModelError, match="no stream"):
        model.refit(true, [])
    with pytest.raises(ModelError, match="only stream pulses"):
        model.refit(Pulses(true.time, true.main, true.post), streams)
    with pytest.raises(ModelError, match="finite"):
        model.refit(true, [model.Stream(streams[0].bits, np.where(np.arange(streams[0].wave.size) == 500, np.nan,
                                                                    streams[0].wave))])
    with pytest.raises(ModelError, match="0 or 1"):
        model.refit(true, [model.Stream(np.array([0, 1, 2, 1]), np.zeros(4 * PER_UI))])
    with pytest.raises(ModelError, match="too few patterns"):
        model.refit(true, [composed(true, np.zeros(150, dtype=int))])
    with pytest.raises(ModelError, match="outside the pulse record"):
        model.refit(true, streams, cursors=range(-8, 2))


def test_whole_run_less_its_operating_point(tmp_path):
    time = np.arange(0, 3e-9, 1e-12)
    write_run(tmp_path / "run.dat", time, -0.1 + 0.05 * (time > pulses.LAUNCH + UI), 0 * time)
    whole = pulses.differential(tmp_path / "run.dat").whole()
    assert whole.size == len(np.arange(0, time[-1] - pulses.LAUNCH, pulses.STEP))
    assert np.allclose(whole[:PER_UI], 0.0) and np.allclose(whole[PER_UI + 1:], 0.05)
